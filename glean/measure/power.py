"""Internal power groups of an output pin: side states screened for energy, merged where they agree.

A side state is one arc vector: the levels of the other pins under which the related pin's edge
moves the output. Each state is screened at the smallest and the largest grid point. States whose
energies agree within 5% or 1 fJ at both points share one measured table (the first of them is
its representative). Where an output edge has states that do not agree, every state gets an
internal_power group with its own when, and the group without when carries the mean over the
states; otherwise the group without when is the only one.
"""

from glean.logic import condition_text
from glean.measure.energy import differ
from glean.measure.timing import MeasurementError


def state_when(vector):
    """The when of a side state: the arc's condition, or the levels of its side pins."""
    if vector.get("condition"):
        return vector["condition"]
    side = vector.get("side")
    if not side:
        raise MeasurementError("a side state without condition or side pins")
    return condition_text(dict(sorted(side.items())))


def energy_classes(screened, preferred=()):
    """Each state's representative: the first earlier representative it agrees with at both points.

    screened maps a state key to (energy at the smallest point, energy at the largest point).
    States in preferred are taken first (their full tables are measured anyway), then the rest
    in key order.
    """
    for key, energies in screened.items():
        if len(energies) != 2:
            raise MeasurementError(f"energy screening of state {key} gives {len(energies)} values, not 2")
    order = [key for key in sorted(screened) if key in preferred] + [key for key in sorted(screened) if key not in preferred]
    representatives = []
    chosen = {}
    for key in order:
        for representative in representatives:
            if not any(differ(a, b) for a, b in zip(screened[key], screened[representative])):
                chosen[key] = representative
                break
        else:
            representatives.append(key)
            chosen[key] = key
    return chosen


def pin_plan(states, screened, preferred=()):
    """Representatives of the states of one output pin and related pin, and whether to split by when.

    states maps an output edge to {state key: when}; screened maps an edge to {state key:
    (energy at the smallest point, energy at the largest point)} for every edge with two or
    more states. Returns (split, {edge: {state key: representative}}).
    """
    classes = {}
    for edge, keyed in states.items():
        if not keyed:
            raise MeasurementError(f"no side state for the {edge} edge")
        if len(keyed) == 1:
            key = next(iter(keyed))
            classes[edge] = {key: key}
            continue
        energies = screened.get(edge, {})
        missing = sorted(set(keyed) - set(energies))
        if missing:
            raise MeasurementError(f"the {edge} edge has no energy screening for states {missing}")
        classes[edge] = energy_classes({key: energies[key] for key in keyed}, preferred)
    split = any(len(set(chosen.values())) > 1 for chosen in classes.values())
    return split, classes


def groups(states, classes, split):
    """(when, {edge: [state keys whose tables are averaged]}) for every internal_power group."""
    out = [("", {edge: sorted(keyed) for edge, keyed in states.items()})]
    if split:
        whens = {}
        for edge, keyed in states.items():
            for key, when in keyed.items():
                whens.setdefault(when, {}).setdefault(edge, []).append(key)
        for when, edges in sorted(whens.items()):
            if not when:
                raise MeasurementError("a split state has an empty when")
            for edge, keys in edges.items():
                if len(keys) > 1:
                    raise MeasurementError(f"two {edge} states share when {when!r}")
            out.append((when, edges))
    return out


def mean_table(tables):
    """The entrywise mean of equal-sized tables."""
    if not tables:
        raise MeasurementError("no table to average")
    rows, columns = len(tables[0]), len(tables[0][0])
    for table in tables:
        if len(table) != rows or any(len(row) != columns for row in table):
            raise MeasurementError("tables of unequal size cannot be averaged")
    return [[sum(table[i][j] for table in tables) / len(tables) for j in range(columns)] for i in range(rows)]
