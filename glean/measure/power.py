"""Internal power groups of an output pin: side states screened for energy, merged where they agree.

A side state is one arc vector: the levels of the other pins under which the related pin's edge
moves the output. Each state is screened at the smallest and the largest grid point. States whose
energies agree within 5% or 1 fJ at both points share one measured table (the first of them is
its representative). Where an output edge has states that do not agree, every state gets an
internal_power group with its own when, and the group without when carries the mean over the
states; otherwise the group without when is the only one.
"""

from glean.logic import condition_text, minimise, sop_text
from glean.measure.energy import bound, differ
from glean.measure.sides import inactive, joined, overriding
from glean.measure.timing import MeasurementError

# held states merge only within this share of the bound at both screened transitions, because a
# representative's own table missed its direct runs by up to 0.42 of the bound between its grid points
HIDDEN_SHARE = 0.5


def state_when(vector, normal=""):
    """The when of a side state: the arc's condition, or the levels of its side pins, and then the literals of
    normal mode that it lacks."""
    if vector.get("condition"):
        when = vector["condition"]
    else:
        side = vector.get("side")
        if not side:
            raise MeasurementError("a side state without condition or side pins")
        when = condition_text(dict(sorted(side.items())))
    present = when.split("&")
    added = []
    for literal in normal.split("&") if normal else []:
        opposite = literal[1:] if literal.startswith("!") else f"!{literal}"
        if opposite in present:
            raise MeasurementError(f"a side state of normal mode ({normal}) has the when {when!r}")
        if literal not in present:
            added.append(literal)
    return joined(when, *added)


def state_whens(discovery, states):
    """The when of each side state of one output pin and related pin, given as (arc, vector).

    Where another clear or preset is active in some of the states, the when of every other state also
    names normal mode, as the timing groups do (CLK&RESET_B), so that it holds no state of the other mode.
    """
    modes = [overriding(discovery, arc, vector) for arc, vector in states]
    normal = inactive(sorted(set(modes) - {""}))
    return [state_when(vector, "" if mode else normal) for (_, vector), mode in zip(states, modes)]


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


def hidden_agree(first, second):
    """True where two screened hidden energies, each (at the smallest, at the largest transition), are within
    HIDDEN_SHARE of the bound at the larger of them at both transitions."""
    return all(abs(a - b) <= HIDDEN_SHARE * bound(max(abs(a), abs(b))) for a, b in zip(first, second))


def hidden_classes(entries, screened):
    """Held states of one input pin merged where their energies agree on every edge they share.

    entries maps an index to a hidden entry of the discovery (pin, edge, when); screened maps the
    same index to its energies at the smallest and the largest transition. Returns (representative
    when, {edge: index}, merged whens) in the order of the representatives' whens.
    """
    by_when = {}
    for index, entry in entries.items():
        if index not in screened:
            raise MeasurementError(f"hidden {entry['pin']} {entry['edge']} when {entry['when']} has no screening")
        if len(screened[index]) != 2 or None in screened[index]:
            raise MeasurementError(f"hidden {entry['pin']} {entry['edge']} when {entry['when']} needs screened"
                                   f" energies at the smallest and the largest transition, not {screened[index]!r}")
        edges = by_when.setdefault(entry["when"], {})
        if entry["edge"] in edges:
            raise MeasurementError(f"two hidden {entry['pin']} {entry['edge']} entries share when {entry['when']}")
        edges[entry["edge"]] = index
    representatives = []
    merged = {}
    for when in sorted(by_when):
        edges = by_when[when]
        for representative in representatives:
            theirs = by_when[representative]
            if set(theirs) == set(edges) and all(hidden_agree(screened[edges[edge]], screened[theirs[edge]])
                                                 for edge in edges):
                merged[representative].append(when)
                break
        else:
            representatives.append(when)
            merged[when] = [when]
    return [(when, by_when[when], merged[when]) for when in representatives]


def held_when(pin, whens, discovery):
    """The smallest sum of products over the other pins and the outputs that holds exactly the given states.

    Every reachable state outside them is excluded, and levels that no state reaches are free. A
    group that holds every reachable state needs no when and gets ''.
    """
    variables = [name for name in discovery["inputs"] if name != pin] + list(discovery["outputs"])
    table = {}
    for state in discovery["states"]:
        levels = {**state["inputs"], **state["outputs"]}
        row = tuple(levels[name] for name in variables)
        table[row] = int(condition_text({name: levels[name] for name in variables}) in whens)
    found = {condition_text(dict(zip(variables, row))) for row, value in table.items() if value}
    missing = sorted(set(whens) - found)
    if missing:
        raise MeasurementError(f"held states {missing} of {pin} are no reachable state")
    text = sop_text(minimise(variables, table), variables)
    return "" if text == "1" else text
