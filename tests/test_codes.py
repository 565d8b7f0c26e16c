import pytest

from tabrel.codes import SettingError, ideal_code, lsb_na


# KNOWN ANSWERS
@pytest.mark.parametrize("gain, osr, iin, code", [
    (1, 64, 150, 55.125),
    (1, 64, -150, 7.875),
    (1, 64, 0, 31.5),
    (4, 64, 37.5, 55.125),
    (1, 256, 0, 127.5),
    (1, 256, 150, 223.125),
    (1, 4, 200, 3.0),
    (1, 4, -200, 0.0),
    (16, 16, -2.5, 7.5 * 0.8),
])
def test_ideal_code(gain, osr, iin, code):
    assert ideal_code(gain, osr, iin) == pytest.approx(code, abs=1e-9)


def test_sign_and_gain_are_not_swapped():
    assert ideal_code(1, 64, 100) > ideal_code(1, 64, -100)
    assert ideal_code(2, 64, 50) == pytest.approx(ideal_code(1, 64, 100))
    assert ideal_code(2, 64, 50) != pytest.approx(ideal_code(1, 64, 50))


def test_lsb():
    assert lsb_na(1, 256) == pytest.approx(1.5686, abs=1e-4)
    assert lsb_na(1, 64) == pytest.approx(6.3492, abs=1e-4)
    assert lsb_na(4, 64) == pytest.approx(6.3492 / 4, abs=1e-4)


# SETTINGS WITHOUT A CODE
@pytest.mark.parametrize("gain, osr", [(1, 3), (2, 2), (1, 1), (0, 64), (257, 64), (1, 257), (1.5, 64)])
def test_refused_settings(gain, osr):
    with pytest.raises(SettingError):
        ideal_code(gain, osr, 0)
