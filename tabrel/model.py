"""Runs of the channel model, and the model bench: the model against the transistors at one corner."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tabrel.characterise import BLOCKS, characterise, deck_lines
from tabrel.codes import ideal_code
from tabrel.readcodes import RecordError
from tabrel.spice import PROBES, BenchError, convert as run_deck, cosim_links, log_values, number, shunt_probes

IMAGES = {"verilator": "build/model/verilator/tabrel_model", "icarus": "build/model/bench.vvp"}
CONVERSION = re.compile(r"^conversion (\d+) code (\d+) fine (\S+) ovr ([01]) input_na (\S+)$", re.M)
AGREEMENT_INPUTS_NA = {"minus150": -150.0, "minus75": -75.0, "zero": 0.0, "plus75": 75.0, "plus150": 150.0}
AGREEMENT_GAIN, AGREEMENT_OSR = 1, 64
RECORD_GAIN, RECORD_OSR = 256, 256
TIME_LIMIT_S = 600


def plusargs(parameters):
    args = []
    for name, value in sorted(parameters.items()):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"model parameter {name} is not a number: {value!r}")
        args.append(f"+{name}={value:d}" if isinstance(value, int) else f"+{name}={value:.9g}")
    return args


def run(parameters, settings, simulator="verilator", root=Path.cwd()):
    """Conversions of the model, as dictionaries of code, fine code, ovr and input, in order."""
    image = Path(root) / IMAGES[simulator]
    if not image.exists():
        raise BenchError(f"the model image {image} is not built (make model)")
    command = [str(image)] if simulator == "verilator" else ["vvp", "-n", str(image)]
    result = subprocess.run(command + plusargs({**parameters, **settings}), capture_output=True, text=True,
                            timeout=TIME_LIMIT_S)
    conversions = parse(result.stdout)
    expected = settings.get("conversions", 2)
    if result.returncode != 0 or len(conversions) != expected:
        tail = (result.stdout + result.stderr).strip().split("\n")[-1:]
        raise BenchError(f"the model gave {len(conversions)} of {expected} conversions: {tail}")
    return conversions


def parse(text):
    conversions = []
    for index, code, fine, ovr, input_na in CONVERSION.findall(text):
        if int(index) != len(conversions):
            raise BenchError(f"the model printed conversion {index} out of order")
        conversions.append({"code": int(code), "fine": float(fine), "ovr": int(ovr), "input_na": float(input_na)})
    return conversions


def convert(parameters, gain, osr, input_na, simulator="verilator", **settings):
    """The conversion that counts, after the short one that every bench runs first."""
    return run(parameters, {"gain": gain, "osr": osr, "iin": input_na, **settings}, simulator)[-1]


def agreement(model_codes, transistor_codes):
    """Model less transistors at each input; the figure is the difference of largest size."""
    differences = {name: model_codes[name] - transistor_codes[name] for name in transistor_codes}
    worst = max(differences.values(), key=abs)
    return worst, differences


def back_to_back(parameters, simulator="verilator"):
    """The model's conversions in the agreement deck's sequence: the short one at the first input,
    then one at each input, back to back."""
    inputs = list(AGREEMENT_INPUTS_NA.values())
    settings = {"gain": AGREEMENT_GAIN, "osr": AGREEMENT_OSR, "conversions": len(inputs) + 1, "iin": inputs[0],
                **{f"iin{index + 1}": current for index, current in enumerate(inputs)}}
    runs = run(parameters, settings, simulator)[1:]
    return dict(zip(AGREEMENT_INPUTS_NA, runs))


def transistor_codes(text):
    """The five codes of the agreement deck's log, in the order of the inputs."""
    values = log_values(text, "agreement")
    codes = {}
    for index, name in enumerate(AGREEMENT_INPUTS_NA, 1):
        code = number(values, f"code_{index}", "agreement")
        if code != int(code) or not 0 <= code < AGREEMENT_OSR:
            raise BenchError(f"agreement: code_{index} {code} is no code of OSR={AGREEMENT_OSR}")
        codes[name] = int(code)
    return codes, number(values, "iplus_na", "agreement"), number(values, "iminus_na", "agreement")


def run_agreement(root, header, netlist, folder, pdk_root):
    netlist_text = Path(netlist).read_text()
    place = Path(folder) / "agreement"
    place.mkdir(parents=True, exist_ok=True)
    text = "\n".join(deck_lines(Path(root) / "bench/model/agreement.sp", root, header, netlist, pdk_root))
    for polarity, probe in shunt_probes(netlist_text).items():
        text = text.replace(PROBES[polarity][0], probe)
    log, _ = run_deck(place, cosim_links(text, place).split("\n"), None)
    return transistor_codes(log)


def bench(root, header, netlist, folder, pdk_root):
    parameters, _, blocks = characterise(root, header, netlist, pdk_root, folder, tuple(BLOCKS))
    model_runs = back_to_back(parameters)
    record = convert(parameters, RECORD_GAIN, RECORD_OSR, 0.0)
    transistors, iplus_na, iminus_na = run_agreement(root, header, netlist, folder, pdk_root)
    worst, _ = agreement({name: run["code"] for name, run in model_runs.items()}, transistors)
    lines = [f"error_codes = {worst:d}"]
    for name in AGREEMENT_INPUTS_NA:
        lines += [f"code_model_{name} = {model_runs[name]['code']}",
                  f"code_transistors_{name} = {transistors[name]}",
                  f"fine_model_{name} = {model_runs[name]['fine']:.4f}",
                  f"ideal_{name} = {ideal_code(AGREEMENT_GAIN, AGREEMENT_OSR, AGREEMENT_INPUTS_NA[name]):.4f}"]
    lines += [f"g256_zero_code = {record['code']}",
              f"g256_zero_offset_codes = {record['fine'] - ideal_code(RECORD_GAIN, RECORD_OSR, 0.0):.4f}",
              f"iplus_na = {iplus_na:.4f}",
              f"iminus_na = {iminus_na:.4f}",
              f"iplus_model_na = {parameters['iplus_mid'] * 1e9:.4f}",
              f"iminus_model_na = {parameters['iminus_mid'] * 1e9:.4f}"]
    lines += [f"{name} = {value:.4f}" for name, value in blocks["leakage"].items()]
    lines += [f"parameter_{name} = {value:.6g}" for name, value in sorted(parameters.items())]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.model")
    parser.parse_args(argv)
    try:
        needed = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")}
        if missing := [name for name, value in needed.items() if not value]:
            raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
        lines = bench(Path.cwd(), needed["SIGNOFF_HEADER"], needed["SIGNOFF_NETLIST"], needed["SIGNOFF_DIR"],
                      needed["PDK_ROOT"])
    except (BenchError, RecordError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
