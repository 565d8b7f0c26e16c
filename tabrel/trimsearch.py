"""Binary trim search: offset with the PMOS array at zero input, gain with the NMOS array at 150 nA,
then offset again, on fractional codes at G=1, OSR=256."""
import argparse
import math
import re
import sys
from pathlib import Path

from tabrel.codes import ideal_code

GAIN, OSR = 1, 256
GAIN_INPUT_NA = 150.0
LOWEST, HIGHEST, MIDDLE = 0, 63, 32
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SearchError(ValueError):
    pass


class Missing(LookupError):
    """A code whose error the search asks for and that is not yet known."""


def bisect(signed):
    """Each interval of the bisection, from the whole range to two neighbouring codes; signed(code)
    is the error with the sign that rises with the code."""
    low, high = LOWEST, HIGHEST
    yield low, high
    while high - low > 1:
        middle = (low + high) // 2
        if signed(middle) < 0:
            low = middle
        else:
            high = middle
        yield low, high


def search(error, rising):
    """The code whose error is nearest zero, for an error that rises with the code (rising) or
    falls with it. Bisection finds the sign change; the two codes around it and their outer
    neighbours are then compared, so that a non-monotonic step near the answer is seen. Returns
    the code, its error and whether a neighbour broke the expected order."""
    seen = {}

    def value(code):
        if code not in seen:
            seen[code] = error(code)
            if not math.isfinite(seen[code]):
                raise SearchError(f"the error at code {code} is not a number: {seen[code]}")
        return seen[code]

    def signed(code):
        return value(code) if rising else -value(code)

    low, high = LOWEST, HIGHEST
    if signed(low) > 0:
        raise SearchError(f"the error at code {low} is {value(low):+.4g} already; the trim cannot reach zero")
    if signed(high) < 0:
        raise SearchError(f"the error at code {high} is {value(high):+.4g} still; the trim cannot reach zero")
    for low, high in bisect(signed):
        pass

    # neighbours
    around = [code for code in (low - 1, low, high, high + 1) if LOWEST <= code <= HIGHEST]
    for code in around:
        value(code)
    broken = any(signed(later) < signed(earlier) for earlier, later in zip(around, around[1:]))
    best = min(around, key=lambda code: (abs(value(code)), code))
    return best, value(best), broken


def ahead(low, high, depth):
    """Every code that the bisection, standing at low and high, can ask for in its next depth
    steps, whichever way each step goes."""
    if depth == 0 or high - low <= 1:
        return []
    middle = (low + high) // 2
    return [middle, *ahead(low, middle, depth - 1), *ahead(middle, high, depth - 1)]


def search_in_rounds(errors, rising, depth=3):
    """search() with the errors found a round at a time: errors(codes) gives {code: error} for
    every code of the list, converted at once. A round holds every code that the bisection can
    ask for in its next depth steps from where it stands, and, once the interval is that narrow,
    the codes just outside it, which the closing comparison may take; the first round also holds
    both ends of the range. search() itself then runs on the errors known, and a code that it
    asks for and that is not known starts the next round, so the code, its error and the order
    check are the serial search's. Returns search()'s answer and the codes of each round."""
    known, rounds = {}, []

    def lookup(code):
        if code not in known:
            raise Missing(code)
        return known[code]

    def signed(code):
        return lookup(code) if rising else -lookup(code)

    plan = [LOWEST, HIGHEST, *ahead(LOWEST, HIGHEST, depth)]
    while True:
        batch = sorted({code for code in plan if LOWEST <= code <= HIGHEST} - known.keys())
        if not batch:
            raise SearchError("the search asks for a code that no round can give")
        values = errors(batch)
        if sorted(values) != batch:
            raise SearchError(f"a round of codes {batch} gave errors for {sorted(values)}")
        known.update(values)
        rounds.append(batch)
        try:
            return search(lookup, rising), rounds
        except Missing:
            pass
        # where the bisection stands with the errors known
        low, high = LOWEST, HIGHEST
        try:
            for low, high in bisect(signed):
                pass
        except Missing:
            pass
        plan = ahead(low, high, depth)
        if high - low <= 2 ** depth:
            plan += [low - 1, high + 1]


def phases(convert, find):
    """The three searches. convert(points) gives the fractional code at G=1, OSR=256 of each
    (trim_p, trim_n, input_na) of the list; find(errors, rising) is a search over codes whose
    errors(codes) gives {code: error}. Returns the codes and a record of each search."""
    zero, plus = ideal_code(GAIN, OSR, 0.0), ideal_code(GAIN, OSR, GAIN_INPUT_NA)
    record = []

    def offset(trim_n):
        def errors(codes):
            values = convert([(code, trim_n, 0.0) for code in codes])
            return {code: value - zero for code, value in zip(codes, values)}
        return errors

    def gain(trim_p):
        def errors(codes):
            values = convert([(trim_p, code, GAIN_INPUT_NA) for code in codes])
            return {code: value - plus for code, value in zip(codes, values)}
        return errors

    # A larger +Iref needs more -Iref pulses to balance, so the offset rises with trim_p. A
    # larger -Iref balances a positive input with fewer pulses, so the code at 150 nA falls
    # with trim_n. The code at 150 nA is set while the offset is nulled, so that it holds the
    # whole gain error; the offset that the NMOS step leaves is nulled once more.
    trim_p, residue, broken = find(offset(MIDDLE), True)
    record.append(("offset", trim_p, residue, broken))
    trim_n, residue, broken = find(gain(trim_p), False)
    record.append(("gain", trim_n, residue, broken))
    trim_p, residue, broken = find(offset(trim_n), True)
    record.append(("offset", trim_p, residue, broken))
    return trim_p, trim_n, record


def trim(fine_code):
    """The three searches, one conversion at a time. fine_code(trim_p, trim_n, input_na) is a
    fractional code at G=1, OSR=256. Returns the codes and a record of each search."""
    return phases(lambda points: [fine_code(*point) for point in points],
                  lambda errors, rising: search(lambda code: errors([code])[code], rising))


def trim_in_rounds(fine_codes, depth=3):
    """The three searches of trim(), each in rounds of search_in_rounds(); fine_codes(points)
    gives the fractional code of each (trim_p, trim_n, input_na) of the list, converted at once.
    Returns the codes, the record and, for each search, the codes of each round."""
    rounds = []

    def find(errors, rising):
        answer, searched = search_in_rounds(errors, rising, depth)
        rounds.append(searched)
        return answer

    trim_p, trim_n, record = phases(fine_codes, find)
    return trim_p, trim_n, record, rounds


def read_parameters(path):
    """Model parameters as "name = value" lines; anything else, a repeated name, a value that is
    no finite number or a trim code outside 0 to 63 is refused."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SearchError(f"{path}: {error.strerror}") from None
    parameters = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise SearchError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:60]}")
        name, value = match[1], match[2]
        if name in parameters:
            raise SearchError(f"{path}:{number}: {name} is given twice")
        try:
            parameters[name] = int(value) if re.fullmatch(r"[+-]?\d+", value) else float(value)
        except ValueError:
            raise SearchError(f"{path}:{number}: {name} = {value} is not a number") from None
        if not math.isfinite(parameters[name]):
            raise SearchError(f"{path}:{number}: {name} = {value} is not a finite number")
    for name in ("iplus_mid", "iminus_mid"):
        if name not in parameters:
            raise SearchError(f"{path}: {name} is missing")
        if not 100e-9 < parameters[name] < 400e-9:
            raise SearchError(f"{path}: {name} = {parameters[name]} A is outside 100 to 400 nA")
    for name in ("trim_p", "trim_n"):
        if name in parameters:
            raise SearchError(f"{path}: {name} is what the search finds and may not be given")
    return parameters


def on_model(parameters, simulator="verilator"):
    """A fine_code for trim() that converts on the channel model."""
    from tabrel import model

    def fine_code(trim_p, trim_n, input_na):
        return model.convert({**parameters, "trim_p": trim_p, "trim_n": trim_n}, GAIN, OSR, input_na,
                             simulator)["fine"]

    return fine_code


def describe(trim_p, trim_n, record):
    lines = [f"trim_p = {trim_p}", f"trim_n = {trim_n}"]
    for step, (kind, code, residue, broken) in enumerate(record, 1):
        lines.append(f"search_{step}_{kind}_code = {code}")
        lines.append(f"search_{step}_{kind}_residue = {residue:.4f}")
        lines.append(f"search_{step}_nonmonotonic = {int(broken)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.trimsearch",
                                     description="trim codes of the channel model from its parameters")
    parser.add_argument("parameters", help="file of model parameters, one 'name = value' a line")
    parser.add_argument("--simulator", choices=("verilator", "icarus"), default="verilator")
    args = parser.parse_args(argv)
    from tabrel.spice import BenchError
    try:
        trim_p, trim_n, record = trim(on_model(read_parameters(args.parameters), args.simulator))
    except (SearchError, BenchError) as error:
        print(f"trimsearch: {error}", file=sys.stderr)
        return 1
    print("\n".join(describe(trim_p, trim_n, record)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
