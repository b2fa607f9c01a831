from collections import deque
from dataclasses import dataclass
from itertools import product

from glean.logic import X, condition_text, is_binary
from glean.recognition.switch import RecognitionError, SwitchModel

EDGE = {0: "fall", 1: "rise"}


@dataclass
class Reach:
    parents: dict
    order: list

    def sequence(self, key) -> list[tuple[int, ...]]:
        vectors = []
        while key is not None:
            vectors.append(key[0])
            key = self.parents[key]
        return vectors[::-1]

    def settled(self):
        return [key for key in self.order if is_binary(key[1])]


def explore(model: SwitchModel) -> Reach:
    unknown = (X,) * len(model.cut)
    parents, order = {}, []
    queue = deque()
    for vector in product((0, 1), repeat=len(model.inputs)):
        state, _ = model.settle(vector, unknown)
        key = (vector, state)
        if key not in parents:
            parents[key] = None
            order.append(key)
            queue.append(key)
    while queue:
        vector, state = queue.popleft()
        for position in range(len(vector)):
            flipped = vector[:position] + (1 - vector[position],) + vector[position + 1:]
            following, _ = model.settle(flipped, state)
            key = (flipped, following)
            if key not in parents:
                parents[key] = (vector, state)
                order.append(key)
                queue.append(key)
    return Reach(parents, order)


def replay(model: SwitchModel, sequence: list[dict[str, int]]):
    state = (X,) * len(model.cut)
    previous = None
    for vector in sequence:
        if set(vector) != set(model.inputs):
            raise RecognitionError(f"vector {vector} does not name every input {model.inputs}")
        if previous is not None:
            changed = [pin for pin in model.inputs if vector[pin] != previous[pin]]
            if len(changed) != 1:
                raise RecognitionError(f"vectors {previous} and {vector} differ in {changed}")
        inputs = tuple(vector[pin] for pin in model.inputs)
        state, values = model.settle(inputs, state)
        previous = vector
    if previous is None:
        raise RecognitionError("empty sequence")
    return state, values


@dataclass(frozen=True)
class Event:
    output: str
    pin: str
    related_edge: str
    output_edge: str
    side: tuple[tuple[str, int], ...]
    key: tuple


@dataclass(frozen=True)
class Transition:
    pin: str
    related_edge: str
    side: tuple[tuple[str, int], ...]
    before: tuple[int, ...]
    after: tuple[int, ...]
    key: tuple


def transitions(model: SwitchModel, reach: Reach) -> list[Transition]:
    found = []
    for key in reach.settled():
        vector, state = key
        before = model.outputs_of(model.evaluate(vector, state))
        for position, pin in enumerate(model.inputs):
            level = 1 - vector[position]
            side = tuple((name, value) for name, value in zip(model.inputs, vector) if name != pin)
            flipped = vector[:position] + (level,) + vector[position + 1:]
            _, values = model.settle(flipped, state)
            after = model.outputs_of(values)
            if X in after:
                raise RecognitionError(
                    f"outputs undetermined after {pin} edge from {dict(zip(model.inputs, vector))}"
                )
            found.append(Transition(pin, EDGE[level], side, before, after, key))
    return found


def events(model: SwitchModel, moves: list[Transition], controls) -> list[Event]:
    active = {control.pin: control.level for control in controls}
    found = []
    for move in moves:
        if move.pin in active and move.related_edge != EDGE[active[move.pin]]:
            # releasing one control while another holds is a non_seq pair, never an output arc
            if any(name in active and value == active[name] for name, value in move.side):
                continue
        for output, old, new in zip(model.outputs, move.before, move.after):
            if old != new:
                found.append(Event(output, move.pin, move.related_edge, EDGE[new], move.side, move.key))
    return found


def result_support(model: SwitchModel, moves: list[Transition]) -> dict[tuple, set]:
    # side pins on which the output's new value depends, for each output and edge
    tables = {}
    for move in moves:
        for index, output in enumerate(model.outputs):
            table = tables.setdefault((output, move.pin, move.related_edge), {})
            table.setdefault((move.side, move.before), set()).add(move.after[index])
    support = {}
    for group, table in tables.items():
        names = set()
        for (side, before), results in table.items():
            for position, (name, value) in enumerate(side):
                flipped = side[:position] + ((name, 1 - value),) + side[position + 1:]
                other = table.get((flipped, before))
                if other is not None and other != results:
                    names.add(name)
        support[group] = names
    return support


def timing_sense(pairs) -> str:
    same = {related == output for related, output in pairs}
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"


def timing_type(event: Event, roles: dict[str, str], clock_gate: bool, active: dict[str, int]) -> str:
    role = roles[event.pin]
    if role in ("clock", "enable"):
        if clock_gate:
            return "combinational"
        return "rising_edge" if event.related_edge == "rise" else "falling_edge"
    if role in ("clear", "preset"):
        # a release that moves an output lets the data through an open latch
        if event.related_edge != EDGE[active[event.pin]]:
            return f"combinational_{event.output_edge}"
        return "clear" if event.output_edge == "fall" else "preset"
    return "combinational"


def conditions(event: Event, support: dict, controls, roles, open_level, clock_gate) -> str:
    inactive = {control.pin: 1 - control.level for control in controls}
    implied = set(support.get((event.output, event.pin, event.related_edge), set()))
    through_latch = roles[event.pin] in ("data", "scan_in", "scan_enable") and open_level is not None
    kept = {}
    for name, value in event.side:
        if inactive.get(name) == value or name in implied:
            continue
        if through_latch and roles.get(name) == "enable" and value == open_level:
            continue
        if clock_gate and roles[event.pin] == "clock" and roles.get(name) == "clock_gate_enable":
            continue
        kept[name] = value
    return condition_text(kept)


def arc_table(model: SwitchModel, reach: Reach, moves: list[Transition], controls, roles, clock_gate, open_level):
    found = events(model, moves, controls)
    support = result_support(model, moves)
    active = {control.pin: control.level for control in controls}
    arcs = {}
    for event in found:
        kind = timing_type(event, roles, clock_gate, active)
        arc = arcs.setdefault((event.output, event.pin, kind), {})
        vector_key = (event.related_edge, event.output_edge, event.side)
        if vector_key not in arc:
            arc[vector_key] = event
    result = []
    outputs, inputs = model.outputs, model.inputs
    for (output, pin, kind), vectors in sorted(
        arcs.items(), key=lambda item: (outputs.index(item[0][0]), inputs.index(item[0][1]), item[0][2])
    ):
        entries = []
        for (related_edge, output_edge, side), event in sorted(vectors.items()):
            sequence = [dict(zip(inputs, vector)) for vector in reach.sequence(event.key)]
            entries.append({
                "related_edge": related_edge,
                "output_edge": output_edge,
                "side": dict(side),
                "condition": conditions(event, support, controls, roles, open_level, clock_gate),
                "sequence": sequence,
            })
        result.append({
            "pin": output,
            "related_pin": pin,
            "timing_type": kind,
            "timing_sense": timing_sense((entry["related_edge"], entry["output_edge"]) for entry in entries),
            "vectors": entries,
        })
    return result
