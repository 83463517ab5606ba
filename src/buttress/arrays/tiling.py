import itertools
import math
import re

DUMMY = "dummy"
NAME = re.compile(r"[a-z][a-z0-9_]*")

# Exhaustive search below this many assignments, local search above
EXHAUSTIVE_LIMIT = 50_000
OWNED_LINE_PENALTY = 100.0
NEIGHBOUR_PENALTY = 0.1


class TilingError(ValueError):
    pass


def check_groups(groups):
    if not isinstance(groups, dict) or not groups:
        raise TilingError("groups must be a non-empty table of name = unit count")
    for name, count in groups.items():
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise TilingError(f"group name {name!r} must be lower case letters, digits and _, starting with a letter")
        if name == DUMMY:
            raise TilingError(f"group name {DUMMY!r} is kept for the dummy ring")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise TilingError(f"group {name} has unit count {count!r}; it must be a whole number of at least 1")
    return dict(groups)


def shapes(total):
    """Every rows x columns grid that holds exactly total units."""
    return [(rows, total // rows) for rows in range(1, total + 1) if total % rows == 0]


def feasible(groups, rows, columns):
    """Whether a point-symmetric tiling exists: an odd group needs the single centre site."""
    odd = [name for name, count in groups.items() if count % 2]
    if rows * columns % 2:
        return len(odd) == 1
    return not odd


def centroid(grid, group):
    sites = [(r, c) for r, row in enumerate(grid) for c, name in enumerate(row) if name == group]
    if not sites:
        raise TilingError(f"group {group} has no site in the grid")
    return (sum(r for r, _ in sites) / len(sites), sum(c for _, c in sites) / len(sites))


def centre(grid):
    return ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)


def moments(grid, group=None):
    """Second moments (rr, cc, rc) of a group's sites about the grid's centre; of every site for None."""
    row_centre, column_centre = centre(grid)
    sites = [(r - row_centre, c - column_centre) for r, row in enumerate(grid) for c, name in enumerate(row)
             if group is None or name == group]
    if not sites:
        raise TilingError(f"group {group} has no site in the grid")
    count = len(sites)
    return (sum(r * r for r, _ in sites) / count, sum(c * c for _, c in sites) / count, sum(r * c for r, c in sites) / count)


def owned_lines(grid):
    """Rows and columns whose every site holds one group, as ('row', index, group)."""
    found = [("row", r, row[0]) for r, row in enumerate(grid) if len(set(row)) == 1]
    found += [("column", c, column[0]) for c, column in enumerate(zip(*grid)) if len(set(column)) == 1]
    return found


def moment_error(grid, groups):
    """How far the groups' second moments stand from those of the whole grid, weighted by unit count."""
    ideal = moments(grid)
    total = 0.0
    for name, count in groups.items():
        rr, cc, rc = moments(grid, name)
        total += count * (abs(rr - ideal[0]) + abs(cc - ideal[1]) + abs(rc - ideal[2]))
    return total


def cost(grid, groups):
    total = moment_error(grid, groups)
    if len(grid) > 1 and len(grid[0]) > 1:
        total += OWNED_LINE_PENALTY * len(owned_lines(grid))
    neighbours = sum(1 for row in grid for a, b in zip(row, row[1:]) if a == b)
    neighbours += sum(1 for column in zip(*grid) for a, b in zip(column, column[1:]) if a == b)
    return total + NEIGHBOUR_PENALTY * neighbours


def _pairs(rows, columns):
    pairs, centre_site = [], None
    for r, c in itertools.product(range(rows), range(columns)):
        mirror = (rows - 1 - r, columns - 1 - c)
        if (r, c) < mirror:
            pairs.append(((r, c), mirror))
        elif (r, c) == mirror:
            centre_site = (r, c)
    return pairs, centre_site


def _grid(rows, columns, pairs, centre_site, assignment, centre_group):
    grid = [[None] * columns for _ in range(rows)]
    for (first, second), name in zip(pairs, assignment):
        grid[first[0]][first[1]] = name
        grid[second[0]][second[1]] = name
    if centre_site is not None:
        grid[centre_site[0]][centre_site[1]] = centre_group
    return grid


def _orderings(names, counts):
    """Every distinct sequence with counts[i] copies of names[i], in a fixed order."""
    if not names:
        yield ()
        return
    total = sum(counts)
    first, rest = names[0], names[1:]
    for places in itertools.combinations(range(total), counts[0]):
        for tail in _orderings(rest, counts[1:]):
            sequence, remaining = [], iter(tail)
            chosen = set(places)
            for index in range(total):
                sequence.append(first if index in chosen else next(remaining))
            yield tuple(sequence)


def _count_orderings(counts):
    total, result = sum(counts), 1
    for count in counts:
        result *= math.comb(total, count)
        total -= count
    return result


def _interleaved(names, counts):
    """A spread starting order: the group furthest behind its share goes next."""
    placed = dict.fromkeys(names, 0)
    total = sum(counts)
    order = []
    for step in range(total):
        name = max(names, key=lambda n: (counts[names.index(n)] * (step + 1) / total - placed[n], -names.index(n)))
        placed[name] += 1
        order.append(name)
    return order


def _local_search(rows, columns, pairs, centre_site, start, centre_group, groups):
    assignment = list(start)
    best = cost(_grid(rows, columns, pairs, centre_site, assignment, centre_group), groups)
    improved = True
    while improved:
        improved = False
        for i, j in itertools.combinations(range(len(assignment)), 2):
            if assignment[i] == assignment[j]:
                continue
            assignment[i], assignment[j] = assignment[j], assignment[i]
            trial = cost(_grid(rows, columns, pairs, centre_site, assignment, centre_group), groups)
            if trial < best - 1e-12:
                best, improved = trial, True
            else:
                assignment[i], assignment[j] = assignment[j], assignment[i]
    return assignment, best


def _centred(groups, rows, columns):
    """Every assignment whose centroids sit exactly on the centre, in a fixed order."""
    names = list(groups)
    for assignment in _orderings(names, [groups[name] for name in names]):
        grid = [list(assignment[r * columns:(r + 1) * columns]) for r in range(rows)]
        if all(2 * sum(r for r, row in enumerate(grid) for name in row if name == group) == groups[group] * (rows - 1)
               and 2 * sum(c for row in grid for c, name in enumerate(row) if name == group) == groups[group] * (columns - 1)
               for group in names):
            yield grid


def least_cost(grids, groups):
    """The first grid of least cost, or None for no grid."""
    best, best_cost = None, math.inf
    for grid in grids:
        trial = cost(grid, groups)
        if trial < best_cost - 1e-12:
            best, best_cost = grid, trial
    return best


def _symmetric(groups, rows, columns):
    """A point-symmetric grid found by local search from a spread start, or None where parity forbids one."""
    if not feasible(groups, rows, columns):
        return None
    pairs, centre_site = _pairs(rows, columns)
    centre_group = next((name for name, count in groups.items() if count % 2), None)
    kept = [name for name, count in groups.items() if count // 2]
    kept_counts = [groups[name] // 2 for name in kept]
    assignment, _ = _local_search(rows, columns, pairs, centre_site, _interleaved(kept, kept_counts), centre_group, groups)
    return _grid(rows, columns, pairs, centre_site, assignment, centre_group)


def place(groups, rows=None, columns=None):
    """A two-dimensional common-centroid grid of group names, without the dummy ring."""
    groups = check_groups(groups)
    total = sum(groups.values())
    if (rows is None) != (columns is None):
        raise TilingError("give both rows and columns, or neither")
    if rows is not None and rows * columns != total:
        raise TilingError(f"a {rows} x {columns} grid does not hold {total} units")
    candidates = [(rows, columns)] if rows is not None else sorted(shapes(total), key=lambda s: (s[0] + s[1], s[0] > s[1]))

    for shape in candidates:
        if _count_orderings(list(groups.values())) <= EXHAUSTIVE_LIMIT:
            grid = least_cost(_centred(groups, *shape), groups)
        else:
            grid = _symmetric(groups, *shape)
        if grid is None:
            continue
        for name in groups:
            if centroid(grid, name) != centre(grid):
                raise TilingError(f"group {name} is off the centre after placement")
        return grid

    where = f"a {rows} x {columns} grid" if rows is not None else "any grid"
    raise TilingError(f"groups {groups} cannot be placed common-centroid in {where}")


def with_dummies(grid):
    """The grid inside one ring of dummy sites."""
    columns = len(grid[0])
    ring = [DUMMY] * (columns + 2)
    return [ring] + [[DUMMY, *row, DUMMY] for row in grid] + [list(ring)]
