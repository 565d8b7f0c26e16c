"""Runs of the channel model, and the model bench: the model against the transistors at one corner."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tabrel.characterise import BLOCKS, characterise
from tabrel.codes import ideal_code
from tabrel.readcodes import RecordError
from tabrel.spice import BenchError
from tabrel.trim import run_inputs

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


def bench(root, header, netlist, folder, pdk_root):
    parameters, _, _ = characterise(root, header, netlist, pdk_root, folder, tuple(BLOCKS))
    model_runs = {name: convert(parameters, AGREEMENT_GAIN, AGREEMENT_OSR, current)
                  for name, current in AGREEMENT_INPUTS_NA.items()}
    record = convert(parameters, RECORD_GAIN, RECORD_OSR, 0.0)
    transistors, retries = run_inputs(root / "bench/model/agreement.sp", root, header, netlist, folder, pdk_root,
                                      AGREEMENT_INPUTS_NA)
    worst, differences = agreement({name: run["code"] for name, run in model_runs.items()},
                                   {name: int(figures["code_measured"]) for name, figures in transistors.items()})
    lines = [f"error_codes = {worst:d}"]
    for name in AGREEMENT_INPUTS_NA:
        lines += [f"code_model_{name} = {model_runs[name]['code']}",
                  f"code_transistors_{name} = {int(transistors[name]['code_measured'])}",
                  f"fine_model_{name} = {model_runs[name]['fine']:.4f}",
                  f"ideal_{name} = {ideal_code(AGREEMENT_GAIN, AGREEMENT_OSR, AGREEMENT_INPUTS_NA[name]):.4f}"]
    lines += [f"g256_zero_code = {record['code']}",
              f"g256_zero_offset_codes = {record['fine'] - ideal_code(RECORD_GAIN, RECORD_OSR, 0.0):.4f}",
              f"retried_conversions = {retries}"]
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
