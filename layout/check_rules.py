#!/usr/bin/env python3
# Latch-up and wide-metal spacing check

import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

# Rule values
# These are the specification's numbers. The rule names and layer derivations
# are those of the IHP-SG13G2 DRC rule deck (7.2 Latch-up LU.b, 5.16 Metal1
# M1.e and M1.f, 5.17 Metaln Mn.e and Mn.f, 5.25 TopMetal2 TM2.bR).
TIE_DISTANCE = 20.0
METAL1_WIDE = 0.3
METAL1_WIDE_SPACE = 0.22
METALN_WIDE = 0.39
METALN_WIDE_SPACE = 0.24
WIDE_RUN = 1.0
HUGE_WIDE = 10.0
HUGE_RUN = 10.0
HUGE_SPACE = 0.6
TOPMETAL2_WIDE = 5.0
TOPMETAL2_RUN = 50.0
TOPMETAL2_SPACE = 5.0

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "TRANS": (26, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Polygon used to grow the ties; its vertices lie on the circle, so the grown
# area never reaches beyond the true distance (the shortfall is under 1 nm).
CIRCLE_POINTS = 512

# Step at which the distance of a far N+ area is resolved (um)
DISTANCE_RESOLUTION = 0.005

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", METAL1_WIDE, WIDE_RUN, METAL1_WIDE_SPACE),
    SpacingRule("M1.f", "Metal1", HUGE_WIDE, HUGE_RUN, HUGE_SPACE),
]
for level in range(2, 6):
    SPACING_RULES.append(SpacingRule(f"M{level}.e", f"Metal{level}", METALN_WIDE, WIDE_RUN, METALN_WIDE_SPACE))
    SPACING_RULES.append(SpacingRule(f"M{level}.f", f"Metal{level}", HUGE_WIDE, HUGE_RUN, HUGE_SPACE))

# TopMetal2 is checked inside inductor (IND) areas too, which the deck skips
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", TOPMETAL2_WIDE, TOPMETAL2_RUN, TOPMETAL2_SPACE))

RULE_LAYERS = sorted({"Activ"} | {rule.layer for rule in SPACING_RULES})


class CheckError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    value: float
    required: float
    detail: str = ""


@dataclass
class RuleResult:
    rule: str
    layer: str
    kind: str
    required: float
    violations: list = field(default_factory=list)
    error: str = ""
    note: str = ""

    def worst(self):
        values = [violation.value for violation in self.violations]
        if not values:
            return None
        return max(values) if self.kind == "max" else min(values)


@dataclass
class FileReport:
    path: str
    top: str = ""
    error: str = ""
    results: list = field(default_factory=list)

    def failed(self):
        return bool(self.error) or any(result.error or result.violations for result in self.results)


def say(message):
    print(message, flush=True)


def read_top(path):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise CheckError(f"not a GDS file (no GDS header record): {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"no top cell in {path}")
    if len(tops) > 1:
        stem = os.path.splitext(os.path.basename(path))[0]
        named = [cell for cell in tops if cell.name == stem]
        if len(named) != 1:
            names = ", ".join(cell.name for cell in tops)
            raise CheckError(f"{len(tops)} top cells in {path} ({names}) and none named {stem}")
        tops = named
    return layout, tops[0]


class FlatLayout:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.cache = {}

    def region(self, name):
        if name not in self.cache:
            number, datatype = LAYERS[name]
            index = self.layout.find_layer(number, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
                region.merge()
            self.cache[name] = region
        return self.cache[name]

    def extent(self):
        return db.Region(self.top.bbox())

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def to_um(self, value):
        return value * self.dbu


def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def grown(region, radius):
    # Sweep the circle along every edge, which is far faster than the region's
    # own Minkowski sum on shapes with holes
    disc = circle(radius)
    result = region.dup()
    for edge in region.edges().each():
        result.insert(disc.minkowski_sum(edge, False))
    result.merge()
    return result


def latchup_layers(flat):
    activ = flat.region("Activ")
    psd = flat.region("pSD")

    # Derive the substrate and the N+ and P+ areas as the kit's deck does
    digisub = flat.region("DigiSub")
    digisub_edge = digisub - digisub.sized(-1)
    pwell = flat.extent() - flat.region("PWell:block") - flat.region("NWell") - digisub_edge
    nactiv = activ - (psd + flat.region("nSD:block"))
    nplus = nactiv & pwell
    ptap = (activ & psd) & pwell

    # Keep contacted ties only. The deck also takes p+ without contacts and the
    # p+ inside an npn13G2 (under TRANS), which tie nothing to the substrate.
    ties = (ptap - flat.region("TRANS")).overlapping(flat.region("Cont"))
    ties.merge()
    return nplus, ties


def farthest_distance(piece, ties, start, step):
    low = start
    box = piece.bbox() + ties.bbox()
    high = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    left = piece
    while high - low > step:
        middle = (low + high) // 2
        uncovered = piece - grown(ties, middle)
        if uncovered.is_empty():
            high = middle
        else:
            low = middle
            left = uncovered
    return high, left.bbox().center()


def check_latchup(flat):
    result = RuleResult("LU.b", "Activ", "max", TIE_DISTANCE)
    nplus, ties = latchup_layers(flat)
    say(f"  N+ Activ outside NWell: {nplus.count()} shapes, {nplus.area() * flat.dbu ** 2:.1f} um2, "
        f"substrate ties: {ties.count()}")
    if nplus.is_empty():
        result.note = "no N+ Activ outside NWell"
        return result
    if ties.is_empty():
        missing = [name for name in ("pSD", "Cont") if flat.region(name).is_empty()]
        result.error = ("N+ Activ outside NWell but no substrate tie (pSD Activ outside NWell with Cont) "
                        f"anywhere in the layout{' and no ' + ' or '.join(missing) + ' at all' if missing else ''}")
        return result

    # Flag every part of N+ beyond the tie distance. The deck flags only N+
    # shapes with no part at all within reach.
    limit = flat.to_dbu(TIE_DISTANCE)
    outside = nplus - grown(ties, limit)
    outside.merge()

    # Measure the farthest point of each flagged part, or of all N+ when none is
    step = max(1, flat.to_dbu(DISTANCE_RESOLUTION))
    if outside.is_empty():
        distance, _ = farthest_distance(nplus, ties, 0, step)
        result.note = f"farthest N+ Activ {flat.to_um(distance):.3f} um from a tie"
    for polygon in outside.each():
        distance, centre = farthest_distance(db.Region(polygon), ties, limit, step)
        result.violations.append(Violation(
            "LU.b", "Activ", flat.to_um(centre.x), flat.to_um(centre.y),
            flat.to_um(distance), TIE_DISTANCE, "distance from N+ Activ to the nearest substrate tie"))
    return result


def edge_run(first, second):
    length = first.length()
    if length == 0:
        return 0.0
    dx, dy = (first.p2.x - first.p1.x) / length, (first.p2.y - first.p1.y) / length
    project = [(point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy
               for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(project)) - max(0.0, min(project)))


def check_spacing(flat, rule):
    result = RuleResult(rule.name, rule.layer, "min", rule.space)
    metal = flat.region(rule.layer)
    if metal.is_empty():
        result.note = f"no {rule.layer}"
        return result

    # Keep the parts wider than the rule width
    half = flat.to_dbu(rule.width / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        result.note = f"no {rule.layer} wider than {rule.width} um"
        return result
    say(f"  {wide.count()} parts of {rule.layer} wider than {rule.width} um")

    # Find every space or notch below the rule over a long enough run. Notches
    # count too, which the deck's shielded separation check misses.
    run = flat.to_dbu(rule.run)
    pairs = metal.space_check(flat.to_dbu(rule.space), False, db.Region.Euclidian, None, run + 1, None)

    # Keep pairs where a side of a wide part faces the other edge over the run.
    # A slanted side can move by a unit in the sizing, so it is matched against
    # wide parts grown by one unit.
    around_wide = wide.sized(1)
    for pair in pairs.each():
        longest = 0
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            target = wide if side.dx() == 0 or side.dy() == 0 else around_wide
            for part in (db.Edges([side]) & target).each():
                longest = max(longest, edge_run(part, other))
        if longest <= run:
            continue
        centre = pair.bbox().center()
        result.violations.append(Violation(
            rule.name, rule.layer, flat.to_um(centre.x), flat.to_um(centre.y),
            flat.to_um(pair.distance()), rule.space,
            f"space beside a line wider than {rule.width} um, run {flat.to_um(longest):.3f} um"))
    return result


def check_file(path):
    report = FileReport(path)
    say(f"reading {path}")
    try:
        layout, top = read_top(path)
    except CheckError as error:
        report.error = str(error)
        return report
    report.top = top.name
    flat = FlatLayout(layout, top)
    say(f"{path}: top cell {top.name}, database unit {layout.dbu} um")

    # Refuse a layout with nothing on the layers the rules read
    present = [name for name in RULE_LAYERS if not flat.region(name).is_empty()]
    if not present:
        report.error = f"no shapes on any checked layer ({', '.join(RULE_LAYERS)}) in {path}"
        return report

    # Run each rule
    say(f"{path}: checking LU.b")
    report.results.append(check_latchup(flat))
    for rule in SPACING_RULES:
        say(f"{path}: checking {rule.name} on {rule.layer}")
        report.results.append(check_spacing(flat, rule))
    return report


def print_report(report):
    name = os.path.basename(report.path)
    if report.error:
        say(f"ERROR {name}: {report.error}")
        return
    for result in report.results:
        for violation in result.violations:
            bound = "at most" if result.kind == "max" else "at least"
            say(f"VIOLATION {violation.rule} {violation.layer} at ({violation.x:.3f}, {violation.y:.3f}) um: "
                f"{violation.value:.3f} um, required {bound} {violation.required:.3f} um ({violation.detail})")
    for result in report.results:
        if result.error:
            say(f"SUMMARY {name} {result.rule} {result.layer}: ERROR {result.error}")
        elif result.violations:
            say(f"SUMMARY {name} {result.rule} {result.layer}: FAIL {len(result.violations)} violations, "
                f"worst {result.worst():.3f} um, required {result.required:.3f} um")
        else:
            extra = f" ({result.note})" if result.note else ""
            say(f"SUMMARY {name} {result.rule} {result.layer}: PASS{extra}")


def main(arguments):
    if not arguments:
        say("usage: check_rules.py FILE.gds [FILE.gds ...]")
        return 2
    failed = False
    for path in arguments:
        report = check_file(path)
        print_report(report)
        failed = failed or report.failed()
    say("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
