"""Ideal code of the incremental converter, shared by the model, scripts, benches and datasheet."""

IREF_NA = 200.0
MIN_OSR = 4
MAX_SETTING = 256


class SettingError(ValueError):
    pass


def check_setting(gain, osr):
    if not (1 <= gain <= MAX_SETTING) or gain != int(gain):
        raise SettingError(f"gain {gain} is outside 1 to {MAX_SETTING}")
    if osr != int(osr) or osr > MAX_SETTING:
        raise SettingError(f"OSR {osr} is outside {MIN_OSR} to {MAX_SETTING}")
    if osr < MIN_OSR:
        raise SettingError(f"OSR {osr} gives no code; the channel needs {MIN_OSR} or more")


def ideal_code(gain, osr, iin_na, iref_na=IREF_NA):
    """(OSR-1)/2 * (1 + G*Iin/Iref): OSR-1 decisions over G*(OSR-1) integrating cycles."""
    check_setting(gain, osr)
    return (osr - 1) / 2 * (1 + gain * iin_na / iref_na)


def lsb_na(gain, osr, iref_na=IREF_NA):
    check_setting(gain, osr)
    return 2 * iref_na / (gain * (osr - 1))


def full_scale_na(gain, iref_na=IREF_NA):
    return iref_na / gain
