from dataclasses import dataclass

from glean.liberty.table import lookup
from glean.measure.sides import tolerance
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
    # the slowest state's own value, where a crossing cell takes another as met
    slowest: float | None = None

    @property
    def excess(self):
        return abs(self.interpolated - self.simulated) / tolerance(self.simulated)

    @property
    def strict_excess(self):
        """The miss against the slowest state's own value."""
        value = self.simulated if self.slowest is None else self.slowest
        return abs(self.interpolated - value) / tolerance(value)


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

    Where the slowest vector differs between the corners of a cell and the slowest at the centre is
    one of them, the transition steps inside the cell and no table between the corners can follow
    it. There a transition between those of the corner vectors at the centre is taken as met.
    """
    delay, transition = tables(maps, slews, loads, label)
    found = []
    for (i, j), point in centres(slews, loads, cells):
        simulated = slowest_at(maps, point, label)
        found.append(Miss(edge, "delay", (i, j), point, lookup(slews, loads, delay, *point), simulated[0]))
        interpolated = lookup(slews, loads, transition, *point)
        corners = {slowest_number(maps, (slews[a], loads[b]), label) for a in (i, i + 1) for b in (j, j + 1)}
        if len(corners) > 1 and slowest_number(maps, point, label) in corners:
            values = [maps[number][point][1] for number in corners]
            expected = min(max(interpolated, min(values)), max(values))
            found.append(Miss(edge, "transition", (i, j), point, interpolated, expected, simulated[1]))
        else:
            found.append(Miss(edge, "transition", (i, j), point, interpolated, simulated[1]))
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
