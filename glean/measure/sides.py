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


def screening_points(slews, loads):
    """Grid points at which the side states of an arc edge are screened, as (slew, load).

    Both table ends come first, so the energy screening of the power step reads them as before,
    then the other two corners and the middle entry, where the slowest side state of
    sg13g2_dllrq_1 RESET_B to Q and of sg13g2_lgcp_1 CLK to GCLK differs from the ends'.
    """
    last_slew, last_load = len(slews) - 1, len(loads) - 1
    picks = [(0, 0), (last_slew, last_load), (0, last_load), (last_slew, 0), (last_slew // 2, last_load // 2)]
    points = []
    for i, j in picks:
        if (slews[i], loads[j]) not in points:
            points.append((slews[i], loads[j]))
    return points


def slowest(screened):
    """Vectors to characterise in full, from (delay, transition) at each screening point.

    screened maps a vector key to a sequence of (delay, transition), one for each screening
    point in the same order. At each point in turn the vector with the largest delay there is
    kept, unless a vector kept already comes within a tenth of the bound of it in both delay and
    transition at that point, so every entry can take the slowest state's own transition.
    """
    if not screened:
        raise MeasurementError("no side vector to screen")
    counts = {len(values) for values in screened.values()}
    if len(counts) != 1 or min(counts) < 2:
        raise MeasurementError(f"screening gives {sorted(counts)} points per vector, not one count of 2 or more")
    for key, values in screened.items():
        if any(len(value) != 2 for value in values):
            raise MeasurementError(f"screening of vector {key} is not (delay, transition) at every point")
    kept = []
    for point in range(counts.pop()):
        top = max(screened, key=lambda key: (*screened[key][point], key))
        delay, transition = screened[top][point]
        if any(excess(delay, screened[key][point][0]) <= CHOICE_SHARE
               and excess(transition, screened[key][point][1]) <= CHOICE_SHARE for key in kept):
            continue
        kept.append(top)
    return sorted(kept)


def split_pin(edges):
    """The side pin whose two levels separate an arc's side states in delay, or None.

    edges maps an output edge to {vector number: (side levels, delays)}, the delays being
    one for each screening point, in the same order for every vector. A pin is a candidate
    where it takes both levels among the vectors of one edge. It distinguishes where the
    slowest vectors of its two levels differ by more than the bound at any screening point. Of the pins that
    distinguish, the one that leaves the least spread inside its levels is taken, so
    a pin that only follows the output's new value loses to the pin that causes the
    difference.
    """
    if not edges:
        raise MeasurementError("no screened vector to split")
    pins = set()
    counts = set()
    for vectors in edges.values():
        for side, delays in vectors.values():
            counts.add(len(delays))
            pins.update(side)
    if len(counts) != 1 or min(counts) < 2:
        raise MeasurementError(f"screening gives {sorted(counts)} delays per vector, not one count of 2 or more")
    ends = range(counts.pop())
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
                for end in ends:
                    values = [delays[end] for delays in group]
                    within = max(within, excess(max(values), min(values)))
            if len(levels) == 2:
                for end in ends:
                    slowest = [max(delays[end] for delays in group) for group in levels.values()]
                    between = max(between, excess(*slowest))
        if between > 1.0:
            candidates.append((within, -between, pin))
    if not candidates:
        return None
    return min(candidates)[2]


def separating_pin(pairs, sides, screened):
    """The side pin by which a group is split where its slowest state changes with a step, or None.

    pairs lists (edge, first, second) for the two vectors of each crossing whose step is past the bound,
    sides maps (edge, number) to the side levels of every state of the group, and screened maps (edge,
    number) to that state's (delay, transition) at each screening point, where the edge was screened.
    A pin qualifies where it parts at least one pair. The pin that parts the most pairs is taken, and of
    those the one that leaves the least spread in delay and transition inside its levels.
    """
    if not pairs:
        raise MeasurementError("no crossing to split")
    pins = sorted({pin for side in sides.values() for pin in side})
    for key, side in sides.items():
        if set(side) != set(pins):
            raise MeasurementError(f"side vector {key[1]} of the {key[0]} edge lacks a level of {', '.join(pins)}")
    for edge, first, second in pairs:
        if (edge, first) not in sides or (edge, second) not in sides:
            raise MeasurementError(f"crossing vectors {first} and {second} of the {edge} edge are not in the group")
    candidates = []
    for pin in pins:
        parted = sum(1 for edge, first, second in pairs if sides[(edge, first)][pin] != sides[(edge, second)][pin])
        if not parted:
            continue
        levels = {}
        for key, side in sides.items():
            if key in screened:
                levels.setdefault((key[0], side[pin]), []).append(screened[key])
        within = 0.0
        for group in levels.values():
            for point in zip(*group):
                for figure in (0, 1):
                    values = [value[figure] for value in point]
                    within = max(within, excess(max(values), min(values)))
        candidates.append((-parted, within, pin))
    if not candidates:
        return None
    return min(candidates)[2]


def overriding(discovery, arc, vector):
    """The conditions of the other clear and preset pins that a side vector holds active, joined by &."""
    from glean.checks.arcs import ArcsError, evaluate

    active = []
    for pin, entry in sorted(discovery["pins"].items()):
        role = entry.get("role")
        if role not in ("clear", "preset") or pin == arc["related_pin"]:
            continue
        expression = discovery["group"].get(role)
        if not expression:
            raise MeasurementError(f"{discovery['cell']}: pin {pin} has role {role} but the group has no {role}")
        try:
            level = evaluate(expression, vector["side"])
        except ArcsError as error:
            raise MeasurementError(f"{discovery['cell']}: {error}") from None
        if level is None:
            raise MeasurementError(f"{discovery['cell']}: a side vector of {arc['related_pin']} lacks a pin of {expression}")
        if level:
            active.append(expression)
    return "&".join(active)


def joined(*conditions):
    return "&".join(condition for condition in conditions if condition)


def inactive(expressions):
    """The condition that no clear or preset of the given active conditions (products of literals) is active."""
    literals = []
    for expression in expressions:
        for literal in expression.split("&"):
            literal = literal.strip()
            name = literal.lstrip("!")
            if not name.isidentifier() or literal.count("!") > 1:
                raise MeasurementError(f"cannot negate the clear or preset condition {expression!r}")
            negated = name if literal.startswith("!") else f"!{name}"
            if negated not in literals:
                literals.append(negated)
    return "&".join(literals)
