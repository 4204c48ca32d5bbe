"""Our own layout checks on drawn cells: ring closure, LU.b and wide-line spacing."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy

from pacro.layout.draw import region
from pacro.layout.layers import (ACTIV, DIGISUB, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK, NWELL, PSD,
                                 PWELL_BLOCK, RULES, TOPMETAL2)
from pacro.layout.ring import MIN_WIDTH


def ring_is_closed(cell, min_width=MIN_WIDTH):
    """True when one Activ polygon has exactly one hole, is min_width wide all round, and holds all other Activ.

    A cell with no Activ inside its ring has nothing guarded, so it fails too.
    """
    if not isinstance(cell, db.Cell):
        raise TypeError(f"ring_is_closed needs a klayout.db.Cell, got {type(cell).__name__}")
    activ = region(cell, ACTIV)
    rings = [polygon for polygon in activ.each() if polygon.holes() > 0]
    if len(rings) != 1 or rings[0].holes() != 1:
        return False

    # width_check reports only what is narrower than its limit, so a ring exactly at min_width passes
    limit = round(min_width / cell.layout().dbu)
    if not db.Region(rings[0]).width_check(limit).is_empty():
        return False

    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    inside = db.Region([polygon for polygon in activ.each() if polygon != rings[0]])
    return not inside.is_empty() and (inside - hole).is_empty()


class RuleError(RuntimeError):
    pass


def nplus_and_ties(cell):
    """N+ Activ and substrate ties outside NWell, derived as the kit's DRC deck derives them."""
    activ = region(cell, ACTIV)
    psd = region(cell, PSD)
    digisub = region(cell, DIGISUB)
    step = max(1, round(0.001 / cell.layout().dbu))
    # the kit takes PWell away along a 1 nm strip inside the edge of DigiSub
    off_pwell = region(cell, NWELL) + region(cell, PWELL_BLOCK) + (digisub - digisub.sized(-step))
    nplus = activ - psd - region(cell, NSD_BLOCK) - off_pwell
    ties = (activ & psd) - off_pwell
    return nplus.merged(), ties.merged()


# latch-up search
CIRCLE_SIDES = 1024
POINT_BATCH = 2000
# widest gap in database units left between the figure and its bound
SEARCH_GAP = 5


@dataclass
class Latchup:
    figure: float | None
    point: tuple | None
    bound: float | None
    limit: float
    passed: bool
    note: str = ""


def vertices(found):
    points = []
    for polygon in found.each():
        points.extend((point.x, point.y) for point in polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points.extend((point.x, point.y) for point in polygon.each_point_hole(hole))
    return points


def tie_edges(ties):
    return numpy.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()], dtype=float)


def farthest_of(points, edges):
    """Farthest of points from the nearest tie edge, as (distance, point), in database units.

    N+ and ties never overlap, so the nearest edge gives the distance to the tie itself.
    """
    best, where = -1.0, None
    start = edges[:, :2]
    along = edges[:, 2:] - start
    length = (along ** 2).sum(axis=1)
    for first in range(0, len(points), POINT_BATCH):
        batch = numpy.array(points[first:first + POINT_BATCH], dtype=float)
        offset = batch[:, None, :] - start[None, :, :]
        share = numpy.clip((offset * along[None, :, :]).sum(axis=2) / length[None, :], 0.0, 1.0)
        miss = offset - share[:, :, None] * along[None, :, :]
        nearest = numpy.hypot(miss[:, :, 0], miss[:, :, 1]).min(axis=1)
        index = int(nearest.argmax())
        if nearest[index] > best:
            best, where = float(nearest[index]), tuple(int(value) for value in batch[index])
    return best, where


def grown(ties, reach):
    """Ties grown by a circle of CIRCLE_SIDES sides inside the radius reach (database units)."""
    # one unit off the radius keeps every rounded vertex inside the true circle
    radius = reach - 1
    if radius <= 0:
        return ties.merged()
    circle = db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
                         for angle in (2 * math.pi * index / CIRCLE_SIDES for index in range(CIRCLE_SIDES))])
    result = ties.dup()
    for edge in ties.edges().each():
        result.insert(circle.minkowski_sum(edge, False))
    return result.merged()


def farthest(nplus, ties):
    """Greatest distance of nplus from ties as (distance, point, bound), in database units.

    The figure is the exact distance of a real point of nplus, and the true greatest distance lies
    between it and bound. We start from the farthest vertex, then grow the ties in doubling steps
    until they cover nplus and bisect the growth down to one unit. The farthest point can also lie
    inside the N+ (on the centre line of a ring opening, for one), so the vertices of whatever a
    growth leaves uncovered are measured too.
    """
    edges = tie_edges(ties)
    best, point = farthest_of(vertices(nplus), edges)

    def uncovered(reach):
        nonlocal best, point
        rest = nplus - grown(ties, reach)
        if rest.is_empty():
            return False
        distance, where = farthest_of(vertices(rest), edges)
        if distance > best:
            best, point = distance, where
        return True

    low, step, high = math.floor(best), 2, None
    while high is None:
        reach = low + step
        if uncovered(reach):
            low, step = reach, step * 2
        else:
            high = reach
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle):
            low = middle
        else:
            high = middle

    # merging may round the grown edge out by up to one unit
    bound = high + 1
    if bound - best > SEARCH_GAP:
        raise RuleError(f"LU.b search left {bound - best:.1f} database units between the farthest point found "
                        f"and the cover of the ties")
    return best, point, bound


def latchup(cell, limit=RULES["LU.b"]):
    """LU.b: the greatest distance of N+ Activ outside NWell from a substrate tie, against limit in um.

    A figure within SEARCH_GAP units below the limit and a bound above it is undecided, so it fails.
    """
    if not isinstance(cell, db.Cell):
        raise TypeError(f"latchup needs a klayout.db.Cell, got {type(cell).__name__}")
    dbu = cell.layout().dbu
    if dbu > 0.001 + 1e-12:
        raise RuleError(f"cell {cell.name} has a database unit of {dbu} um, coarser than the 0.001 um LU.b needs")
    nplus, ties = nplus_and_ties(cell)
    if nplus.is_empty():
        return Latchup(None, None, None, limit, True, "no N+ Activ outside NWell")
    if ties.is_empty():
        return Latchup(None, None, None, limit, False, "N+ Activ outside NWell but no substrate tie")

    distance, point, bound = farthest(nplus, ties)
    reach = limit / dbu
    result = Latchup(round(distance * dbu, 6), (round(point[0] * dbu, 6), round(point[1] * dbu, 6)),
                     round(bound * dbu, 6), limit, bound <= reach + 1e-9)
    if not result.passed and distance <= reach + 1e-9:
        result.note = f"within {(bound - distance) * dbu:.3f} um of the limit, so undecided"
    return result


# wide-line spacing
@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    gds: tuple
    space: float
    # the line must be wider than width and face its neighbour over more than run (None for any run)
    width: float
    run: float | None


METALS = ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))

WIDE_RULES = (
    WideRule("M1.e", "Metal1", METAL1, RULES["M1.e"], 0.3, None),
    *(WideRule(f"M{number}.e", f"Metal{number}", gds, RULES["M2.e"], 0.39, 1.0) for number, gds in METALS),
    *(WideRule(f"M{number}.f", f"Metal{number}", gds, RULES["Mn.f"], 10.0, 10.0) for number, gds in METALS),
    WideRule("TM2.bR", "TopMetal2", TOPMETAL2, RULES["TM2.bR"], 5.0, 50.0),
)


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    space: float


def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def wide_spacing(cell, rule):
    """Spaces under rule.space between the parts of a layer wider than rule.width and any shape of it.

    Returns the violations, least space first.
    """
    if not isinstance(cell, db.Cell):
        raise TypeError(f"wide_spacing needs a klayout.db.Cell, got {type(cell).__name__}")
    dbu = cell.layout().dbu
    metal = region(cell, rule.gds)

    # shrinking by half the width and growing back drops a line exactly rule.width wide, as in the kit
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # unshielded, because the edges of a wide line in both inputs hide a facing wide line otherwise
    run = None if rule.run is None else round(rule.run / dbu) + 1
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Metrics.Euclidian, None, run, None,
                                   False)
    found = {}
    for pair in pairs.each():
        key = frozenset((edge_key(pair.first), edge_key(pair.second)))
        if key not in found:
            centre = pair.bbox().to_dtype(dbu).center()
            found[key] = Violation(rule.name, rule.layer, round(centre.x, 6), round(centre.y, 6),
                                   round(pair.distance() * dbu, 6))
    return sorted(found.values(), key=lambda violation: (violation.space, violation.x, violation.y))


# command
GDS_HEADER = b"\x00\x06\x00\x02"


def top_cell(path):
    """Layout and single top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file, it does not begin with a HEADER record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path}: needs exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def um(value):
    return f"{value:.3f}"


def where(x, y):
    return f"({um(x)}, {um(y)})"


def report(cell):
    """Lines of every check on cell and whether all of them pass."""
    lines = []
    passed = True

    result = latchup(cell)
    if result.figure is None:
        text = result.note
    else:
        text = (f"farthest N+ {um(result.figure)} um from a tie at {where(*result.point)}, "
                f"limit {result.limit:g} um")
        if result.note:
            text += f", {result.note}"
    lines.append(f"{cell.name}  LU.b  {text}  {'pass' if result.passed else 'FAIL'}")
    passed &= result.passed

    for rule in WIDE_RULES:
        found = wide_spacing(cell, rule)
        beside = f"{rule.layer} wider than {rule.width:g} um" + ("" if rule.run is None else
                                                                  f" over a run above {rule.run:g} um")
        if found:
            least = found[0]
            count = f"{len(found)} space" if len(found) == 1 else f"{len(found)} spaces"
            text = (f"{count} under {rule.space:g} um beside {beside}, least {um(least.space)} um "
                    f"at {where(least.x, least.y)}")
        else:
            text = f"no space under {rule.space:g} um beside {beside}"
        lines.append(f"{cell.name}  {rule.name}  {text}  {'FAIL' if found else 'pass'}")
        lines.extend(f"    {item.rule} {item.layer} {um(item.space)} um at {where(item.x, item.y)}" for item in found)
        passed &= not found
    return lines, passed


def on_files(paths, check, command, errors=()):
    """check(path) on every file, each giving report lines and a verdict; 1 when any fails or cannot run.
    RuleError and the given errors are reported by their message alone."""
    failed = False
    for path in paths:
        try:
            lines, passed = check(path)
        except (RuleError, *errors) as error:
            print(f"pacro {command}: {error}", file=sys.stderr)
            failed = True
            continue
        # a check that crashes has not passed, so every error fails the file and the run goes on
        except Exception as error:
            print(f"pacro {command}: {path}: check crashed: {type(error).__name__}: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(lines), flush=True)
        failed |= not passed
    return 1 if failed else 0


def check_file(path):
    layout, cell = top_cell(path)
    return report(cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacro rules",
                                     description="run our LU.b and wide-line spacing checks on each top cell")
    parser.add_argument("gds", nargs="+", help="GDS files, each with a single top cell")
    arguments = parser.parse_args(argv)
    return on_files(arguments.gds, check_file, "rules")


if __name__ == "__main__":
    sys.exit(main())
