# Pair symmetry check

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .. import description, rules
from ..description import DescriptionError

CHECK = "pawtile:pair-symmetry"
FAILED = "pair symmetry check failed"
FEMTO = 1e-15


@dataclass(frozen=True)
class Limit:
    total: float  # fF, between the two totals
    term: float  # fF, between the couplings to one signal or clock net and to its image


LIMITS = {
    "latch_node": Limit(total=0.05, term=0.01),
    "latch_input": Limit(total=0.1, term=0.01),
    "gate": Limit(total=0.5, term=0.25),
}

# Junction figures, each the sum of a parameter on the terminals of a net. Magic names drain and source of a
# symmetric device arbitrarily, so a net's ad and as are added into one area, and pd and ps into one perimeter.
JUNCTIONS = (("area", (("ad", "drain"), ("as", "source"))), ("perimeter", (("pd", "drain"), ("ps", "source"))))
PARAMETERS = [name for _, parts in JUNCTIONS for name, _ in parts]

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?)(\d*)(?:\.(\d*))?(?:e([+-]?\d+))?(meg|[tgkmunpfa]?)", re.IGNORECASE)


class SymmetryError(Exception):
    """An input that keeps the check from judging a pair."""


# Numbers

@dataclass(frozen=True)
class Quantity:
    value: float  # SI
    unit: float  # SI value of one unit of the last printed digit, 0 for a printed zero


def quantity(text):
    """The value of a SPICE number such as 0.34p, 2.2348e-16 or 1meg, and the unit of its last digit."""
    match = NUMBER.fullmatch(text)
    if not match or not (match[2] or match[3]):
        raise ValueError(f"{text!r} is not a number")
    sign, whole, fraction, exponent, suffix = match[1], match[2], match[3] or "", int(match[4] or 0), match[5].lower()
    scale = SCALES[suffix]
    value = float(f"{sign}{whole or 0}.{fraction or 0}e{exponent}") * scale
    unit = 10.0 ** (exponent - len(fraction)) * scale if value else 0.0
    return Quantity(value, unit)


def tolerance(limit):
    return limit * 1e-9


def over(difference, limit):
    return difference > limit + tolerance(limit)


def places(difference, limit, least=3):
    """Decimals that show a difference apart from its limit, three at least."""
    count = least
    while count < 9 and f"{difference:.{count}f}" == f"{limit:.{count}f}" and abs(difference - limit) > tolerance(limit):
        count += 1
    return count


# Extracted netlists

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: dict  # name: Quantity


@dataclass
class Netlist:
    name: str = ""
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)  # (first net, second net, farads)
    substrates: set = field(default_factory=set)
    closed: bool = False

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found |= {device.drain, device.gate, device.source, device.body}
        for first, second, _ in self.capacitors:
            found |= {first, second}
        return found | self.substrates


def statements(path, text):
    """(line number, fields) of every statement, continuation lines joined to the line that they continue."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise SymmetryError(f"{path.name} line {number}: a continuation line continues nothing")
            found[-1][1].extend(stripped[1:].split())
            continue
        found.append((number, stripped.split()))
    return found


def number(path, line, text, what):
    try:
        return quantity(text)
    except ValueError:
        raise SymmetryError(f"{path.name} line {line}: the {what} {text!r} is not a number") from None


def read_device(path, line, fields):
    positional, parameters = fields[1:6], fields[6:]
    if len(positional) < 5 or any("=" in one for one in positional) or any("=" not in one for one in parameters):
        raise SymmetryError(f"{path.name} line {line}: a device line needs four nets, a model and name=value parameters, "
                            f"got {' '.join(fields)!r}")
    drain, gate, source, body, model = positional
    if model not in rules.MODELS:
        raise SymmetryError(f"{path.name} line {line}: {model} is not one of the models {', '.join(rules.MODELS)}")
    values = {}
    for parameter in parameters:
        name, _, text = parameter.partition("=")
        if name.lower() in values:
            raise SymmetryError(f"{path.name} line {line}: {name} is given twice")
        values[name.lower()] = number(path, line, text, name)
    if missing := [name for name in PARAMETERS if name not in values]:
        raise SymmetryError(f"{path.name} line {line}: the device {fields[0]} lacks {', '.join(missing)}")
    return Device(fields[0], drain, gate, source, body, model, values)


def read_two_terminal(path, line, fields, what):
    if len(fields) != 4:
        raise SymmetryError(f"{path.name} line {line}: a {what} line needs a name, two nets and a value, got {' '.join(fields)!r}")
    value = number(path, line, fields[3], f"{what} value")
    if value.value < 0:
        raise SymmetryError(f"{path.name} line {line}: the {what} {fields[0]} has a negative value")
    return fields[1], fields[2], value.value


def parse_netlist(path, text, top):
    path = Path(path)
    netlist = Netlist()
    for line, fields in statements(path, text):
        keyword = fields[0].lower()

        # Read the subcircuit's frame
        if keyword == ".subckt":
            if netlist.name:
                raise SymmetryError(f"{path.name} line {line}: a second .subckt")
            if len(fields) < 2 or any("=" in one for one in fields[2:]):
                raise SymmetryError(f"{path.name} line {line}: a .subckt line needs a name and its ports")
            netlist.name, netlist.ports = fields[1], fields[2:]
            continue
        if keyword == ".ends":
            if not netlist.name or netlist.closed or fields[1:] not in ([], [netlist.name]):
                raise SymmetryError(f"{path.name} line {line}: {' '.join(fields)} closes no open subcircuit")
            netlist.closed = True
            continue
        if keyword == ".end" and len(fields) == 1 and netlist.closed:
            continue
        if not netlist.name or netlist.closed:
            raise SymmetryError(f"{path.name} line {line}: {' '.join(fields)!r} lies outside the subcircuit")

        # Read devices, capacitors and the substrate ties
        if keyword.startswith("x"):
            netlist.devices.append(read_device(path, line, fields))
        elif keyword.startswith("c"):
            netlist.capacitors.append(read_two_terminal(path, line, fields, "capacitor"))
        elif keyword.startswith("r"):
            first, second, _ = read_two_terminal(path, line, fields, "resistor")
            # Take only resistors to ground, because a resistor between two nets would split a net
            # that the sums below treat as one node.
            if "0" not in (first, second):
                raise SymmetryError(f"{path.name} line {line}: the resistor {fields[0]} joins {first} and {second}, "
                                    f"and the check only reads resistors to ground")
            if keyword == "rsubstrate":
                netlist.substrates.add(first if second == "0" else second)
        else:
            raise SymmetryError(f"{path.name} line {line}: {' '.join(fields)!r} is not understood")

    if not netlist.name:
        raise SymmetryError(f"{path.name} holds no .subckt")
    if not netlist.closed:
        raise SymmetryError(f"{path.name}: the subcircuit {netlist.name} has no .ends")
    if netlist.name != top:
        raise SymmetryError(f"{path.name} holds the subcircuit {netlist.name}, not {top}")
    return netlist


def read_netlist(path, top):
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"{path.name} is missing from {path.parent}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SymmetryError(f"{path.name} cannot be read: {error}") from None
    return parse_netlist(path, text, top)


# Sums

@dataclass
class Sums:
    totals: dict  # net: farads
    couplings: dict  # net: {other net: farads}
    junctions: dict  # (net, parameter): (SI sum, largest last-digit unit)


def sums(netlist):
    totals, couplings = defaultdict(float), defaultdict(lambda: defaultdict(float))
    for first, second, farads in netlist.capacitors:
        for net in {first, second}:
            totals[net] += farads
        if first != second:
            couplings[first][second] += farads
            couplings[second][first] += farads

    junctions = defaultdict(lambda: (0.0, 0.0))
    for device in netlist.devices:
        for figure, parts in JUNCTIONS:
            for parameter, terminal in parts:
                net, value = getattr(device, terminal), device.parameters[parameter]
                total, unit = junctions[net, figure]
                junctions[net, figure] = (total + value.value, max(unit, value.unit))
    return Sums(totals, couplings, junctions)


# Pair results

@dataclass
class Term:
    net: str
    image: str
    first: float  # F
    second: float

    @property
    def difference(self):
        return abs(self.first - self.second)


@dataclass
class Junction:
    parameter: str
    first: float  # m2 or m
    second: float
    unit: float

    @property
    def difference(self):
        return abs(self.first - self.second)

    @property
    def ratio(self):
        if not self.unit:
            return 0.0 if self.difference == 0 else math.inf
        return self.difference / self.unit

    @property
    def passed(self):
        return not over(self.difference, self.unit)

    def show(self, value):
        """value in um2 or um, to the decimals of the last-digit unit."""
        scale = 1e12 if self.parameter.startswith("a") else 1e6
        if not self.unit:
            return f"{value * scale:g}"
        return f"{value * scale:.{max(0, round(-math.log10(self.unit * scale)))}f}"

    @property
    def units(self):
        return "um2" if self.parameter.startswith("a") else "um"


@dataclass
class PairResult:
    cell: str
    first: str
    second: str
    kind: str
    totals: tuple = (0.0, 0.0)  # F
    terms: list = field(default_factory=list)
    junctions: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.cell}:{self.first}/{self.second}"

    @property
    def limit(self):
        return LIMITS[self.kind]

    @property
    def total_difference(self):
        return abs(self.totals[0] - self.totals[1]) / FEMTO

    @property
    def worst_term(self):
        return max(self.terms, key=lambda term: term.difference, default=None)

    @property
    def worst_junction(self):
        return max(self.junctions, key=lambda junction: (junction.ratio, junction.unit), default=None)

    @property
    def failing_terms(self):
        return [term for term in self.terms if over(term.difference / FEMTO, self.limit.term)]

    @property
    def problems(self):
        found = []
        if over(self.total_difference, self.limit.total):
            digits = places(self.total_difference, self.limit.total)
            found.append(f"the totals differ by {self.total_difference:.{digits}f} fF ({self.totals[0] / FEMTO:.{digits}f} fF on "
                         f"{self.first}, {self.totals[1] / FEMTO:.{digits}f} fF on {self.second}), over the {self.limit.total} fF limit")
        if failing := self.failing_terms:
            worst = max(failing, key=lambda term: term.difference)
            found.append(f"{len(failing)} coupling term{'' if len(failing) == 1 else 's'} over the {self.limit.term} fF limit, "
                         f"the worst {self.show_term(worst)}")
        for junction in self.junctions:
            if not junction.passed:
                units = junction.units
                found.append(f"the {junction.parameter} sums differ by {junction.show(junction.difference)} {units} "
                             f"({junction.show(junction.first)} {units} on {self.first}, {junction.show(junction.second)} {units} "
                             f"on {self.second}), over the last-digit unit of {junction.show(junction.unit)} {units}")
        return found

    @property
    def passed(self):
        return not self.problems

    @property
    def reason(self):
        return "; ".join(self.problems)

    def show_term(self, term):
        difference = term.difference / FEMTO
        digits = places(difference, self.limit.term)
        return (f"{self.first} to {term.net} {term.first / FEMTO:.{digits}f} fF against {self.second} to {term.image} "
                f"{term.second / FEMTO:.{digits}f} fF, {difference:.{digits}f} fF apart")

    def line(self):
        digits = places(self.total_difference, self.limit.total)
        parts = [f"total {self.totals[0] / FEMTO:.{digits}f} and {self.totals[1] / FEMTO:.{digits}f} fF, "
                 f"{self.total_difference:.{digits}f} fF apart (limit {self.limit.total} fF)"]
        term = self.worst_term
        parts.append(f"worst term {self.show_term(term)} (limit {self.limit.term} fF)" if term else "no coupling term")
        junction = self.worst_junction
        if junction.unit:
            units = junction.units
            parts.append(f"worst junction {junction.parameter} {junction.show(junction.first)} and {junction.show(junction.second)} {units}, "
                         f"{junction.show(junction.difference)} {units} apart (limit {junction.show(junction.unit)} {units})")
        else:
            parts.append("no diffusion on either net")
        verdict = "pass" if self.passed else "fail"
        return f"{self.name} ({self.kind}): {'; '.join(parts)}: {verdict}"


def compare(cell, pair, images, supplies, netlist, found=None):
    """The result of one pair {"first", "second", "kind"} in a parsed netlist."""
    first, second, kind = pair["first"], pair["second"], pair["kind"]
    found = found or sums(netlist)
    nets = netlist.nets
    for net in (first, second):
        if net not in nets:
            raise SymmetryError(f"the extracted netlist of {cell} has no net {net}")

    # Compare the totals, the capacitor between the pair counted on both sides
    result = PairResult(cell, first, second, kind, (found.totals.get(first, 0.0), found.totals.get(second, 0.0)))

    # Compare each coupling to a third net with the image's coupling, leaving supplies to the totals
    supplies = set(supplies) | netlist.substrates | ({"0"} & nets)
    couplings_first, couplings_second = found.couplings.get(first, {}), found.couplings.get(second, {})
    thirds = (set(couplings_first) | {images.get(net, net) for net in couplings_second}) - {first, second}
    for net in sorted(thirds):
        image = images.get(net, net)
        if net in supplies or image in supplies:
            continue
        result.terms.append(Term(net, image, couplings_first.get(net, 0.0), couplings_second.get(image, 0.0)))

    # Compare the junction area and perimeter sums
    for parameter, _ in JUNCTIONS:
        (sum_first, unit_first), (sum_second, unit_second) = found.junctions[first, parameter], found.junctions[second, parameter]
        result.junctions.append(Junction(parameter, sum_first, sum_second, max(unit_first, unit_second)))
    return result


def validate(data):
    """Refuse pairs and map entries that the check cannot judge in the description data."""
    top, ports = data["top"], set(data["ports"])
    for pair in data["pairs"]:
        first, second, kind = pair["first"], pair["second"], pair["kind"]
        if kind not in LIMITS:
            raise SymmetryError(f"{top}: the pair {first}/{second} is of the unknown kind {kind!r}, not one of {', '.join(LIMITS)}")
        for net in (first, second):
            if net not in ports:
                raise SymmetryError(f"{top}: the pair {first}/{second} names the unknown net {net}, which is no port of {top}")
        if first == second:
            raise SymmetryError(f"{top}: the pair {first}/{second} pairs a net with itself")
        if data["map"].get(first) != second:
            raise SymmetryError(f"{top}: the net map does not swap {first} and {second}")
    if unknown := sorted({*data["map"], *data["map"].values()} - ports):
        raise SymmetryError(f"{top}: the net map names the unknown net {unknown[0]}, which is no port of {top}")


def check_cell(data, netlist_folder, progress=None):
    """Results for every pair of one description, from TOP.spice in netlist_folder."""
    validate(data)
    top = data["top"]
    netlist = read_netlist(Path(netlist_folder) / f"{top}.spice", top)
    found = sums(netlist)
    results = [compare(top, pair, data["map"], data["supplies"], netlist, found) for pair in data["pairs"]]
    for result in results:
        if progress:
            progress(result.line())
    return results


# Pending rows

@dataclass(frozen=True)
class Row:
    key: str
    cell: str
    pair: str
    reason: str

    def covers(self, result):
        return matches(self.cell, result.cell) and matches(self.pair, f"{result.first}/{result.second}")


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def read_pending(path):
    """The rows of this check in the pending list at path."""
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"the pending list {path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, reason = (line.split(None, 1) + [""])[:2]
        if key != CHECK and not key.startswith(f"{CHECK}:"):
            continue
        cell, _, pair = key[len(CHECK) + 1:].partition(":")
        if pair and "/" not in pair and pair != "*":
            raise SymmetryError(f"{path.name} line {number}: {key} must name its pair as FIRST/SECOND")
        if len(reason.split()) < 3:
            raise SymmetryError(f"{path.name} line {number}: {key} needs its reason, in three words or more")
        rows.append(Row(key, cell or "*", pair or "*", reason.strip()))
    return rows


# Whole run

@dataclass
class Run:
    results: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    rows: list = field(default_factory=list)


def check(gds_folder, netlist_folder, pending, progress=None):
    """Results, errors and pending rows for every description in gds_folder that declares a pair."""
    run = Run()
    try:
        run.rows = read_pending(pending)
        entries = description.folder_entries(gds_folder)
    except (SymmetryError, DescriptionError) as error:
        run.errors.append(str(error))
        return run
    if not Path(netlist_folder).is_dir():
        run.errors.append(f"the netlist folder {netlist_folder} does not exist")
        return run

    declared = False
    for data, _ in entries:
        if not data["pairs"]:
            if progress:
                progress(f"{data['top']}: declares no pair, not checked")
            continue
        declared = True
        try:
            run.results += check_cell(data, netlist_folder, progress)
        except SymmetryError as error:
            run.errors.append(str(error))
    if not declared:
        run.errors.append(f"no description in {gds_folder} declares a pair, so nothing was checked")
    return run


def worst_lines(results):
    """The worst total, coupling term and junction, each against its own limit."""
    lines = []
    result = max(results, key=lambda one: one.total_difference / one.limit.total)
    digits = places(result.total_difference, result.limit.total)
    lines.append(f"worst total: {result.name}, {result.total_difference:.{digits}f} fF apart (limit {result.limit.total} fF)")
    termed = [one for one in results if one.terms]
    if termed:
        result = max(termed, key=lambda one: one.worst_term.difference / FEMTO / one.limit.term)
        lines.append(f"worst term: {result.name}, {result.show_term(result.worst_term)} (limit {result.limit.term} fF)")
    result = max(results, key=lambda one: (one.worst_junction.ratio, one.worst_junction.unit))
    junction = result.worst_junction
    if junction.unit:
        lines.append(f"worst junction: {result.name}, {junction.parameter} {junction.show(junction.difference)} {junction.units} apart "
                     f"(limit {junction.show(junction.unit)} {junction.units})")
    return lines


def verdict(run, pending):
    """The closing lines and the exit code of a run."""
    failing = [result for result in run.results if not result.passed]
    covering = {result.name: [row for row in run.rows if row.covers(result)] for result in failing}
    lines, problems = [], []

    # List the failures that a pending row covers, then those that fail the check
    for result in failing:
        if covering[result.name]:
            lines.append(f"{result.name}: {result.reason} (open under {covering[result.name][0].key})")
        else:
            problems.append(f"{result.name}: {result.reason}")
    if not run.errors:
        for row in run.rows:
            if not any(row.covers(result) for result in failing):
                problems.append(f"nothing fails under the pending row {row.key}, so the row must be removed")
    problems += run.errors

    if run.results:
        lines += worst_lines(run.results)
    lines += [f"{FAILED}: {problem}" for problem in problems]
    count = len(run.results)
    if problems:
        return 1, lines
    if failing:
        lines.append(f"pair symmetry check open: {len(failing)} of {count} pairs fail, all listed in {pending}")
    else:
        lines.append(f"pair symmetry check passed: {count} pair{'' if count == 1 else 's'}")
    return 0, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pawtile.checks.symmetry",
                                     description="Check that the extracted capacitances and junctions of every declared pair match.")
    parser.add_argument("gds_folder", help="the folder of GDS files and their JSON descriptions, such as build/gds")
    parser.add_argument("netlist_folder", help="the folder of extracted netlists, such as build/signoff/comparator/netlists")
    parser.add_argument("pending", help="the list of open items, signoff/pending")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as exit:
        # Turn a usage error into the check's own failure line, so that no caller reads it as a pass
        if exit.code:
            print(f"{FAILED}: the command line needs a GDS folder, a netlist folder and a pending list")
            return 1
        return 0

    # Report a crash as a failure of the check
    try:
        run = check(arguments.gds_folder, arguments.netlist_folder, arguments.pending, lambda line: print(line, flush=True))
        code, lines = verdict(run, arguments.pending)
    except Exception as error:  # noqa: BLE001
        print(f"{FAILED}: the check crashed: {type(error).__name__}: {error}")
        return 1
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
