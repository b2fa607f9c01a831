from glean.measure.timing import MeasurementError

# the specification's bound between points, used for side states too
BOUND_SHARE = 0.05
BOUND_SECONDS = 2e-12
# a second vector is characterised only where it is slower by more than this share of the bound
CHOICE_SHARE = 0.1


def tolerance(value):
    return max(BOUND_SHARE * abs(value), BOUND_SECONDS)


def excess(first, second):
    """How many times the bound two delays are apart (above 1 means they differ)."""
    return abs(first - second) / tolerance(max(first, second))


def arc_groups(discovery):
    """(arc index, output edge, vectors) for every output direction of every arc."""
    for index, arc in enumerate(discovery["arcs"]):
        for edge in ("rise", "fall"):
            vectors = [v for v in arc["vectors"] if v["output_edge"] == edge]
            if vectors:
                yield index, edge, vectors


def slowest(screened):
    """Vectors to characterise in full, from delays at the smallest and largest points.

    screened maps a vector key to (delay at the smallest point, delay at the largest point).
    The slowest at the smallest point is kept, and the slowest at the largest point too where
    the order changes by more than a tenth of the bound there.
    """
    if not screened:
        raise MeasurementError("no side vector to screen")
    for key, delays in screened.items():
        if len(delays) != 2:
            raise MeasurementError(f"screening of vector {key} gives {len(delays)} delays, not 2")
    small = max(screened, key=lambda key: (screened[key][0], key))
    large = max(screened, key=lambda key: (screened[key][1], key))
    if excess(screened[large][1], screened[small][1]) <= CHOICE_SHARE:
        return [small]
    return sorted({small, large})


def split_pin(edges):
    """The side pin whose two levels separate an arc's side states in delay, or None.

    edges maps an output edge to {vector number: (side levels, (delay at the smallest
    point, delay at the largest point))}. A pin is a candidate where it takes both
    levels among the vectors of one edge. It distinguishes where the slowest vectors
    of its two levels differ by more than the bound at either point. Of the pins that
    distinguish, the one that leaves the least spread inside its levels is taken, so
    a pin that only follows the output's new value loses to the pin that causes the
    difference.
    """
    if not edges:
        raise MeasurementError("no screened vector to split")
    pins = set()
    for vectors in edges.values():
        for side, delays in vectors.values():
            if len(delays) != 2:
                raise MeasurementError(f"screening gives {len(delays)} delays, not 2")
            pins.update(side)
    candidates = []
    for pin in sorted(pins):
        between = 0.0
        within = 0.0
        for vectors in edges.values():
            levels = {}
            for side, delays in vectors.values():
                if pin not in side:
                    raise MeasurementError(f"a side vector has no level for {pin}")
                levels.setdefault(side[pin], []).append(delays)
            for group in levels.values():
                for end in (0, 1):
                    values = [delays[end] for delays in group]
                    within = max(within, excess(max(values), min(values)))
            if len(levels) == 2:
                for end in (0, 1):
                    slowest = [max(delays[end] for delays in group) for group in levels.values()]
                    between = max(between, excess(*slowest))
        if between > 1.0:
            candidates.append((within, -between, pin))
    if not candidates:
        return None
    return min(candidates)[2]


def conditions(pin):
    """when and sdf_cond of the two levels of a split pin, high level first."""
    return [(1, pin, f"{pin} == 1'b1"), (0, f"!{pin}", f"{pin} == 1'b0")]
