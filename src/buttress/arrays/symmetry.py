import math
from collections import Counter

from . import tiling
from .tiling import DUMMY

GRID = 5  # nm, the kit's layout grid, the centroid tolerance and the pitch tolerance
SITE_SPREAD = 500  # nm; units closer than this in x or in y share a column or a row
EXACT = 1e-9


class SymmetryError(ValueError):
    pass


class Report:
    """What a check read and found, and why it failed."""

    def __init__(self, check, name):
        self.check = check
        self.name = name
        self.lines = []
        self.failures = []

    def note(self, text):
        self.lines.append(text)

    def fail(self, text):
        self.failures.append(text)

    @property
    def passed(self):
        return not self.failures

    def text(self):
        out = [f"{self.name} {self.check}: {line}" for line in self.lines]
        out += [f"{self.name} {self.check}: FAIL {failure}" for failure in self.failures]
        out.append(f"{self.name} {self.check}: {'PASS' if self.passed else 'FAIL'}")
        return "\n".join(out)


def lines(values, spread=SITE_SPREAD):
    """Sorted groups of coordinates, a new group wherever the gap exceeds spread."""
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= spread:
            groups[-1].append(value)
        else:
            groups.append([value])
    return groups


def _index(groups):
    return {value: index for index, group in enumerate(groups) for value in group}


def _sites(units):
    rows, columns = _index(lines([unit.y for unit in units])), _index(lines([unit.x for unit in units]))
    return [((rows[unit.y], columns[unit.x]), unit) for unit in units]


def most_common(values):
    """The value found most often, the least of them on a tie."""
    counts = Counter(values)
    top = max(counts.values())
    return min(value for value, count in counts.items() if count == top)


def lattice(units):
    """The regular grid that the units' sites lie on, and each unit's offset from its lattice point.

    Returns (pitch_x, pitch_y), (origin_x, origin_y) and {(row, column): (dx, dy)}, all in nm. The pitch is
    the most common step per site between any two units of a row (or of a column), and the origin the most
    common start, so one unit off its place moves neither. A grid of one column or one row has a pitch of
    0 across it.
    """
    at = dict(_sites(units))
    steps_x = [round((other.x - unit.x) / (k - c), 3) for (r, c), unit in at.items()
               for (q, k), other in at.items() if q == r and k > c]
    steps_y = [round((other.y - unit.y) / (q - r), 3) for (r, c), unit in at.items()
               for (q, k), other in at.items() if k == c and q > r]
    pitch_x = most_common(steps_x) if steps_x else 0.0
    pitch_y = most_common(steps_y) if steps_y else 0.0
    origin_x = most_common([round(unit.x - c * pitch_x, 3) for (r, c), unit in at.items()])
    origin_y = most_common([round(unit.y - r * pitch_y, 3) for (r, c), unit in at.items()])
    offsets = {(r, c): (round(unit.x - origin_x - c * pitch_x, 3), round(unit.y - origin_y - r * pitch_y, 3))
               for (r, c), unit in sorted(at.items())}
    return (pitch_x, pitch_y), (origin_x, origin_y), offsets


def pattern(units):
    """The grid of groups that one kind of unit forms, row 0 at the bottom."""
    sites = _sites(units)
    grid = [[None] * (max(c for (_, c), _ in sites) + 1) for _ in range(max(r for (r, _), _ in sites) + 1)]
    for (r, c), unit in sites:
        if grid[r][c] is not None:
            raise SymmetryError(f"two units share site ({r}, {c}) near ({unit.x / 1000:g}, {unit.y / 1000:g}) um")
        grid[r][c] = unit.group
    empty = [(r, c) for r, row in enumerate(grid) for c, group in enumerate(row) if group is None]
    if empty:
        raise SymmetryError(f"the units do not fill a grid of rows and columns; {len(empty)} sites are empty, "
                            f"first {empty[:4]}")
    return grid


def centroid_offsets(units):
    """Each group's centroid less the centre of the sites, (dx, dy) in nm."""
    xs, ys = [unit.x for unit in units], [unit.y for unit in units]
    centre_x, centre_y = (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
    offsets = {}
    for group in sorted({unit.group for unit in units} - {DUMMY}):
        members = [unit for unit in units if unit.group == group]
        offsets[group] = (sum(unit.x for unit in members) / len(members) - centre_x,
                          sum(unit.y for unit in members) / len(members) - centre_y)
    return offsets


def active(grid):
    """The grid without its outer rows and columns of dummies alone."""
    rows = [r for r, row in enumerate(grid) if any(group != DUMMY for group in row)]
    columns = [c for c in range(len(grid[0])) if any(row[c] != DUMMY for row in grid)]
    if not rows:
        return []
    return [row[columns[0]:columns[-1] + 1] for row in grid[rows[0]:rows[-1] + 1]]


def _counts(grid):
    counts = {}
    for row in grid:
        for group in row:
            counts[group] = counts.get(group, 0) + 1
    return counts


def shareable_owned_lines(grid):
    """Active rows and columns held by one group, where the other groups have a unit to spare for each line."""
    inner = active(grid)
    if not inner:
        return []
    counts = _counts(inner)
    total = sum(count for group, count in counts.items() if group != DUMMY)
    found = []
    for line, index, group in tiling.owned_lines(inner):
        available = len(inner) if line == "row" else len(inner[0])
        if group != DUMMY and total - counts[group] >= available:
            found.append((line, index, group))
    return found


def _check_declared(declared):
    if (not isinstance(declared, list) or not declared or not all(isinstance(row, list) and row for row in declared)
            or len({len(row) for row in declared}) != 1 or not all(isinstance(group, str) for row in declared for group in row)):
        raise SymmetryError(f"the declared pattern must be a non-empty grid of group names, not {declared!r}")


def _show(grid):
    width = max(len(group) for row in grid for group in row)
    return ["  " + " ".join(f"{group:{width}}" for group in row) for row in reversed(grid)]


def _moments(grid, group):
    return tuple(round(value, 4) for value in tiling.moments(grid, group))


def ideal_error(grid):
    """The moment error of the active sites, and that of the tiling's least-cost placement of the same counts."""
    inner = active(grid)
    if not inner:
        raise SymmetryError("every unit reads as a dummy, so no group reaches a port")
    counts = _counts(inner)
    if DUMMY in counts:
        raise SymmetryError(f"{counts[DUMMY]} dummies sit among the active sites")
    try:
        best = tiling.place(counts, len(inner), len(inner[0]))
    except tiling.TilingError as error:
        raise SymmetryError(f"no common-centroid tiling exists for these counts: {error}") from None
    return tiling.moment_error(inner, counts), tiling.moment_error(best, counts)


def _kind(report, kind, units, declared):
    grid = pattern(units)
    same = grid == declared
    report.note(f"units on {kind}: {len(grid)} x {len(grid[0])} sites found"
                + (", as declared" if same else ", top row first:"))
    if not same:
        for line in _show(grid):
            report.note(line)

    # UNIT SIZES
    sizes = {}
    for unit in units:
        if unit.group != DUMMY:
            sizes.setdefault(unit.size, []).append(unit)
    if len(sizes) > 1:
        report.fail(f"units on {kind}: the active units are not alike: "
                    + "; ".join(f"{len(members)} of {size[0]:g} x {size[1]:g} um" for size, members in sorted(sizes.items())))
    elif sizes:
        size = next(iter(sizes))
        report.note(f"units on {kind}: every active unit is {size[0]:g} x {size[1]:g} um")

    # PITCH
    # The moments are taken on site indices, so a unit off its place moves no moment. Its own offset is
    # held to the layout grid instead.
    (pitch_x, pitch_y), _, off_lattice = lattice(units)
    off = [(site, offset) for site, offset in off_lattice.items() if max(abs(offset[0]), abs(offset[1])) >= GRID]
    report.note(f"units on {kind}: pitch {pitch_x:g} x {pitch_y:g} nm, {len(off)} units {GRID} nm or more off their place")
    for (r, c), (dx, dy) in off:
        report.fail(f"units on {kind}: the unit at site ({r}, {c}) is {dx:+g} nm in x and {dy:+g} nm in y off its "
                    f"place on the {pitch_x:g} x {pitch_y:g} nm pitch, one {GRID} nm layout grid step or more")

    # CENTROIDS AND MOMENTS
    offsets = centroid_offsets(units)
    for group, (dx, dy) in offsets.items():
        report.note(f"units on {kind}: {group} centroid ({dx:+.2f}, {dy:+.2f}) nm from the centre, "
                    f"second moments (rr, cc, rc) {_moments(grid, group)}")
        distance = math.hypot(dx, dy)
        if distance > GRID:
            report.fail(f"units on {kind}: the centroid of {group} is {distance:.2f} nm off the centre, "
                        f"more than the {GRID} nm layout grid")
    try:
        found, best = ideal_error(grid)
        report.note(f"units on {kind}: moment error {found:.4g}, {best:.4g} for the least-cost tiling of these counts")
        if found > best + EXACT:
            report.fail(f"units on {kind}: the groups' second moments stand {found:.4g} from the whole array's, "
                        f"where the least-cost tiling of these counts stands {best:.4g}")
    except SymmetryError as error:
        report.fail(f"units on {kind}: {error}")

    # OWNED LINES
    for line, index, group in shareable_owned_lines(grid):
        report.fail(f"units on {kind}: {group} owns active {line} {index}, which the other groups could share")

    # DECLARED PATTERN
    if (len(grid), len(grid[0])) != (len(declared), len(declared[0])):
        report.fail(f"units on {kind}: {len(grid)} x {len(grid[0])} sites found, {len(declared)} x {len(declared[0])} declared")
        return
    differ = [f"({r}, {c}) holds {grid[r][c]}, declared {declared[r][c]}" for r, row in enumerate(grid)
              for c, group in enumerate(row) if group != declared[r][c]]
    if differ:
        report.fail(f"units on {kind}: {len(differ)} sites differ from the declared pattern: {'; '.join(differ[:4])}")
    for group in sorted({group for row in grid + declared for group in row} - {DUMMY}):
        in_grid, in_declared = any(group in row for row in grid), any(group in row for row in declared)
        if not (in_grid and in_declared):
            report.fail(f"units on {kind}: group {group} is {'found but not declared' if in_grid else 'declared but not found'}")
            continue
        drawn_moments, declared_moments = _moments(grid, group), _moments(declared, group)
        if any(abs(a - b) > EXACT for a, b in zip(drawn_moments, declared_moments)):
            report.fail(f"units on {kind}: the second moments of {group} are {drawn_moments}, "
                        f"the declared pattern's {declared_moments}")


def check(extraction, declared, name):
    """Placement symmetry of one array's GDS against its declared pattern (row 0 at the bottom)."""
    _check_declared(declared)
    report = Report("symmetry", name)
    report.note(extraction.describe())
    report.note(f"declared pattern, {len(declared)} x {len(declared[0])} sites, top row first:")
    for line in _show(declared):
        report.note(line)
    if not extraction.units:
        report.fail("no unit found: no MOS gate and no MIM plate in the GDS")
        return report

    kinds = {}
    for unit in extraction.units:
        kinds.setdefault(unit.kind, []).append(unit)
    for kind, units in sorted(kinds.items()):
        try:
            _kind(report, kind, units, declared)
        except SymmetryError as error:
            report.fail(f"units on {kind}: {error}")
    return report
