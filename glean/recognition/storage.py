from collections import Counter
from dataclasses import dataclass, field
from itertools import combinations, product

import networkx as nx

from glean.logic import X
from glean.recognition.switch import RecognitionError, SwitchModel


@dataclass
class Control:
    pin: str
    level: int
    forced: dict[str, int]
    outputs: dict[str, int]
    kind: str = ""


@dataclass
class Write:
    net: str
    pin: str
    level: int
    data: dict[tuple, int]
    depends_on: list[str] = field(default_factory=list)


def feedback_loops(graph: nx.DiGraph) -> list[list[str]]:
    loops = []
    for group in nx.strongly_connected_components(graph):
        members = sorted(group)
        if len(members) > 1 or graph.has_edge(members[0], members[0]):
            loops.append(members)
    return sorted(loops)


def minimum_cuts(graph: nx.DiGraph, loop: list[str]) -> list[tuple[str, ...]]:
    subgraph = graph.subgraph(loop)
    for size in range(1, len(loop) + 1):
        found = []
        for cut in combinations(loop, size):
            remaining = subgraph.subgraph(set(loop) - set(cut))
            if nx.is_directed_acyclic_graph(remaining):
                found.append(cut)
        if found:
            return found
    raise RecognitionError(f"loop {loop} cannot be cut")


def channel_degree(model: SwitchModel) -> Counter:
    degree = Counter()
    for device in model.cell.devices:
        for net in {device.drain, device.source}:
            degree[net] += 1
    return degree


def choose_cut(model: SwitchModel, graph: nx.DiGraph, loops, forced=frozenset()) -> tuple[str, ...]:
    # prefer nets a clear or preset forces, then nets joined by most channels
    degree = channel_degree(model)
    chosen = []
    for loop in loops:
        candidates = minimum_cuts(graph, loop)
        best = min(
            candidates,
            key=lambda cut: (-sum(net in forced for net in cut), -sum(degree[net] for net in cut), cut),
        )
        chosen.extend(best)
    return tuple(sorted(chosen))


def find_controls(model: SwitchModel, loops) -> list[Control]:
    # exhaustive over the other inputs and stored values, because ternary
    # evaluation loses the correlation of complementary clock nets
    loop_nets = sorted({net for loop in loops for net in loop})
    found: list[Control] = []
    while True:
        added = False
        for pin in model.inputs:
            if any(control.pin == pin for control in found):
                continue
            inactive = {control.pin: 1 - control.level for control in found}
            others = [name for name in model.inputs if name != pin and name not in inactive]
            levels = []
            for level in (0, 1):
                seen = {}
                for assignment in product((0, 1), repeat=len(others)):
                    chosen = {pin: level, **inactive, **dict(zip(others, assignment))}
                    inputs = tuple(chosen[name] for name in model.inputs)
                    for stored in product((0, 1), repeat=len(model.cut)):
                        _, values = model.settle(inputs, stored)
                        for net in model.outputs + loop_nets:
                            seen.setdefault(net, set()).add(values[net])
                constant = {net: min(levels_seen) for net, levels_seen in seen.items() if len(levels_seen) == 1}
                outputs = {net: constant[net] for net in model.outputs if net in constant}
                forced = {net: constant[net] for net in loop_nets if net in constant}
                if len(outputs) == len(model.outputs) and forced:
                    levels.append(Control(pin, level, forced, outputs))
            if len(levels) == 2:
                raise RecognitionError(f"input {pin} forces the stored value at both levels")
            if levels:
                found.append(levels[0])
                added = True
        if not added:
            return found


def free_inputs(model: SwitchModel, normal: dict[str, int]) -> list[str]:
    return [pin for pin in model.inputs if pin not in normal]


def full_inputs(model: SwitchModel, normal: dict[str, int], assignment: dict[str, int]) -> tuple[int, ...]:
    merged = {**normal, **assignment}
    return tuple(merged[pin] for pin in model.inputs)


def write_conditions(model: SwitchModel, normal: dict[str, int]) -> list[Write]:
    pins = free_inputs(model, normal)
    writes = []
    for index, net in enumerate(model.cut):
        others = [other for other in range(len(model.cut)) if other != index]
        kind, data = {}, {}
        for levels in product((0, 1), repeat=len(pins)):
            inputs = full_inputs(model, normal, dict(zip(pins, levels)))
            for stored in product((0, 1), repeat=len(others)):
                results = []
                for own in (0, 1):
                    state = [0] * len(model.cut)
                    state[index] = own
                    for position, value in zip(others, stored):
                        state[position] = value
                    following, _ = model.step(inputs, tuple(state))
                    results.append(following[index])
                row = levels + stored
                if results[0] == results[1] and results[0] != X:
                    kind[row] = 1
                    data[row] = results[0]
                elif results == [0, 1]:
                    kind[row] = 0
                elif results == [1, 0]:
                    raise RecognitionError(f"stored net {net} inverts itself at {dict(zip(pins, levels))}")
                else:
                    raise RecognitionError(f"stored net {net} is undetermined at {dict(zip(pins, levels))}")

        variables = pins + [model.cut[other] for other in others]
        controlling = sorted_support(kind, variables)
        stored_names = [name for name in controlling if name in model.cut]
        if stored_names:
            raise RecognitionError(f"writing {net} depends on stored nets {stored_names}")
        if len(controlling) != 1:
            raise RecognitionError(f"writing {net} depends on inputs {controlling}, expected one")
        pin = controlling[0]
        position = variables.index(pin)
        level = next(row[position] for row, written in kind.items() if written)
        depends = [name for name in sorted_support(data, variables) if name != pin]
        writes.append(Write(net, pin, level, {row: value for row, value in data.items()}, depends))
    return writes


def sorted_support(table: dict[tuple, int], variables: list[str]) -> list[str]:
    support = []
    for position, name in enumerate(variables):
        for row, value in table.items():
            flipped = row[:position] + (1 - row[position],) + row[position + 1:]
            if flipped in table and table[flipped] != value:
                support.append(name)
                break
    return support
