from dataclasses import dataclass

from glean.liberty.table import lookup
from glean.measure.sides import excess, tolerance
from glean.measure.timing import MeasurementError


@dataclass(frozen=True)
class Miss:
    """A cell centre where the table's interpolation misses the simulation."""

    edge: str
    table: str
    cell: tuple
    point: tuple
    interpolated: float
    simulated: float

    @property
    def excess(self):
        return abs(self.interpolated - self.simulated) / tolerance(self.simulated)


@dataclass(frozen=True)
class Crossing:
    """A grid cell whose corners do not share one slowest vector, with the step in transition at its centre."""

    cell: tuple
    point: tuple
    vectors: tuple
    # the corner vectors with the smallest and the largest transition at the centre, and those transitions
    pair: tuple
    transitions: tuple

    @property
    def step(self):
        """The gap between those transitions as a share of the bound."""
        return excess(*self.transitions)


def midpoint(index, position):
    return (index[position] + index[position + 1]) / 2


def centres(slews, loads, cells=None):
    """(cell, point) for the centre of every grid cell, or of the cells given."""
    if cells is None:
        cells = [(i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
    return [((i, j), (midpoint(slews, i), midpoint(loads, j))) for i, j in cells]


def first_cells(slews, loads):
    """Cells along the first load interval and along the last slew interval.

    Bilinear interpolation of the delay tables misses most there: the output stage
    bends most below the second load, and the miss grows with the input slew.
    """
    along_load = {(i, 0) for i in range(len(slews) - 1)}
    along_slew = {(len(slews) - 2, j) for j in range(len(loads) - 1)}
    return sorted(along_load | along_slew)


def slowest_at(maps, point, label):
    """Delay and transition at a point of the vector whose delay is the largest there.

    The transition is that vector's own, so a delay table and its transition table hold one
    side state at every entry. Of equal delays the larger transition is taken.
    """
    values = []
    for number, points in sorted(maps.items()):
        if point not in points:
            raise MeasurementError(f"{label}: vector {number} has no result at slew {point[0]:g} s, load {point[1]:g} F")
        values.append(tuple(points[point][:2]))
    return max(values)


def slowest_number(maps, point, label):
    """The vector whose delay is the largest at a point, the lowest number of equals."""
    slowest = slowest_at(maps, point, label)
    return min(number for number, points in sorted(maps.items()) if tuple(points[point][:2]) == slowest)


def slowest_vectors(maps, slews, loads, label):
    """The vector whose delay is the largest at every grid point, as rows over slews."""
    return [[slowest_number(maps, (slew, load), label) for load in loads] for slew in slews]


def tables(maps, slews, loads, label):
    """Delay and transition tables, each entry from the vector whose delay is the largest at that grid point."""
    delay = []
    transition = []
    for slew in slews:
        row = [slowest_at(maps, (slew, load), label) for load in loads]
        delay.append([value[0] for value in row])
        transition.append([value[1] for value in row])
    return delay, transition


def deviations(edge, maps, slews, loads, cells, label):
    """Interpolated against simulated delay and transition at the centres of the cells.

    Both are judged against the state that is slowest at the centre, with that state's own transition.
    """
    delay, transition = tables(maps, slews, loads, label)
    found = []
    for cell, point in centres(slews, loads, cells):
        simulated = slowest_at(maps, point, label)
        found.append(Miss(edge, "delay", cell, point, lookup(slews, loads, delay, *point), simulated[0]))
        found.append(Miss(edge, "transition", cell, point, lookup(slews, loads, transition, *point), simulated[1]))
    return found


def crossing_cells(maps, slews, loads, label):
    """Grid cells whose corners do not share one slowest vector, with the vectors slowest at their corners."""
    slowest = slowest_vectors(maps, slews, loads, label)
    found = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            corners = {slowest[a][b] for a in (i, i + 1) for b in (j, j + 1)}
            if len(corners) > 1:
                found.append(((i, j), tuple(sorted(corners))))
    return found


def crossings(maps, slews, loads, label, among=None):
    """Every crossing cell, or those among the cells given, with the widest gap between its corner vectors'
    transitions at its centre.

    The transition table steps by about that gap where the slowest vector changes inside the cell, and
    no index point added to the cell removes a step. Every corner vector must have a result at the centre.
    """
    found = []
    cells = [entry for entry in crossing_cells(maps, slews, loads, label) if among is None or entry[0] in among]
    for (cell, vectors), (_, point) in zip(cells, centres(slews, loads, [cell for cell, _ in cells])):
        values = []
        for number in vectors:
            if point not in maps[number]:
                raise MeasurementError(f"{label}: vector {number} has no result at the centre"
                                       f" {point[0]:g} s, {point[1]:g} F of a crossing cell")
            values.append((maps[number][point][1], number))
        low, high = min(values), max(values)
        found.append(Crossing(cell, point, vectors, (low[1], high[1]), (low[0], high[0])))
    return found


def misses(edge, maps, slews, loads, cells, label, share=1.0):
    """Centres where bilinear interpolation of the tables is off by more than a share of the bound."""
    return [miss for miss in deviations(edge, maps, slews, loads, cells, label) if miss.excess > share]


def checked_cells(maps, slews, loads):
    """Cells whose centre every vector has a result for."""
    return [cell for cell, point in centres(slews, loads) if all(point in points for points in maps.values())]


def curvature(index, values, position):
    """Midpoint error that a straight line over one interval predicts from its neighbour."""
    if len(index) < 3:
        return 0.0
    start = min(position, len(index) - 3)
    x0, x1, x2 = index[start:start + 3]
    y0, y1, y2 = values[start:start + 3]
    second = 2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    width = index[position + 1] - index[position]
    return abs(second) * width * width / 8


def split_axis(slews, loads, values, cell):
    """The axis whose curvature over the cell predicts the larger midpoint error."""
    i, j = cell
    along_slew = max(curvature(slews, [row[k] for row in values], i) for k in (j, j + 1))
    along_load = max(curvature(loads, values[k], j) for k in (i, i + 1))
    return "slew" if along_slew >= along_load else "load"


def refine(slews, loads, splits):
    """Indices with the midpoints of the split cells, and the parts of those cells to check again.

    splits lists (axis, cell) pairs, axis being "slew" or "load". A cell that passed is split too
    where a midpoint crosses it, but its parts are not checked again.
    """
    new_slews = {midpoint(slews, cell[0]) for axis, cell in splits if axis == "slew"}
    new_loads = {midpoint(loads, cell[1]) for axis, cell in splits if axis == "load"}
    slews_out = sorted(set(slews) | new_slews)
    loads_out = sorted(set(loads) | new_loads)
    recheck = set()
    for _, (i, j) in splits:
        for a in range(len(slews_out) - 1):
            for b in range(len(loads_out) - 1):
                if (slews[i] <= slews_out[a] and slews_out[a + 1] <= slews[i + 1]
                        and loads[j] <= loads_out[b] and loads_out[b + 1] <= loads[j + 1]):
                    recheck.add((a, b))
    return slews_out, loads_out, sorted(recheck)
