"""Reads the conversion records that a bench writes and prints the row figures.

A record is one line: NAME GAIN OSR IIN_NA CODE, where NAME is a word and CODE the
count that the control put out for that conversion.
"""
import argparse
import math
import re
import sys

from tabrel.codes import SettingError, check_setting, ideal_code

NAME = re.compile(r"[A-Za-z]\w*")


class RecordError(ValueError):
    pass


def _integer(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"line {line}: {what} '{text}' is not a number") from None
    if not math.isfinite(value) or value != int(value):
        raise RecordError(f"line {line}: {what} '{text}' is not a whole number")
    return int(value)


def parse(text):
    records = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 5 or not NAME.fullmatch(words[0]):
            raise RecordError(f"line {number}: '{line}' is not NAME GAIN OSR IIN_NA CODE")
        name = words[0]
        gain = _integer(words[1], "gain", number)
        osr = _integer(words[2], "OSR", number)
        try:
            iin = float(words[3])
        except ValueError:
            raise RecordError(f"line {number}: input '{words[3]}' is not a number") from None
        if not math.isfinite(iin):
            raise RecordError(f"line {number}: input '{words[3]}' is not finite")
        code = _integer(words[4], "code", number)
        try:
            check_setting(gain, osr)
        except SettingError as error:
            raise RecordError(f"line {number}: {error}") from None
        if not 0 <= code <= osr - 1:
            raise RecordError(f"line {number}: code {code} is outside 0 to {osr - 1}")
        if name in records:
            raise RecordError(f"line {number}: {name} is recorded twice")
        records[name] = (gain, osr, iin, code)
    if not records:
        raise RecordError("no conversion was recorded")
    return records


def errors(records):
    return {name: code - ideal_code(gain, osr, iin) for name, (gain, osr, iin, code) in records.items()}


def worst(values):
    """The value of largest magnitude, with its sign; the first one wins a tie."""
    if not values:
        raise RecordError("nothing to pick from")
    best = None
    for value in values:
        if best is None or abs(value) > abs(best):
            best = value
    return best


def offset_and_gain(records, zero, minus, plus):
    """Offset in codes at zero input, and the error of the code span from minus to plus in percent."""
    missing = [name for name in (zero, minus, plus) if name not in records]
    if missing:
        raise RecordError(f"no record named {', '.join(missing)}")
    offset = errors({zero: records[zero]})[zero]
    span = records[plus][3] - records[minus][3]
    ideal = ideal_code(*records[plus][:3]) - ideal_code(*records[minus][:3])
    if ideal == 0:
        raise RecordError(f"{minus} and {plus} have the same ideal code, so they span no gain")
    return offset, (span / ideal - 1) * 100


def read(path):
    try:
        with open(path) as handle:
            return parse(handle.read())
    except OSError as error:
        raise RecordError(f"can't read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.readcodes")
    parser.add_argument("records")
    parser.add_argument("--difference", nargs=2, metavar=("FIRST", "SECOND"),
                        help="print difference_codes, the code of FIRST less that of SECOND")
    parser.add_argument("--offset-gain", nargs=3, metavar=("ZERO", "MINUS", "PLUS"),
                        help="print the offset at ZERO and the gain error from MINUS to PLUS")
    parser.add_argument("--label", default="", help="word put into the offset and gain figure names")
    args = parser.parse_args(argv)
    try:
        records = read(args.records)
        for name, (gain, osr, iin, code) in records.items():
            print(f"code_{name} = {code}")
            print(f"ideal_{name} = {ideal_code(gain, osr, iin):.4f}")
        if args.offset_gain:
            offset, gain = offset_and_gain(records, *args.offset_gain)
            label = f"_{args.label}" if args.label else ""
            print(f"offset{label}_codes = {offset:.4f}")
            print(f"gain_error{label}_pct = {gain:.4f}")
        elif args.difference:
            missing = [name for name in args.difference if name not in records]
            if missing:
                raise RecordError(f"no record named {', '.join(missing)}")
            first, second = (records[name][3] for name in args.difference)
            print(f"difference_codes = {first - second}")
        else:
            print(f"error_codes = {worst(errors(records).values()):.4f}")
    except RecordError as error:
        print(f"readcodes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
