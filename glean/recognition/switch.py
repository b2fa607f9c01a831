from dataclasses import dataclass
import networkx as nx

from glean.logic import X, is_binary
from glean.netlist import Cell, Device


class RecognitionError(Exception):
    pass


@dataclass(frozen=True)
class Component:
    index: int
    nets: tuple[str, ...]
    devices: tuple[Device, ...]
    gates: tuple[str, ...]


def channel_components(cell: Cell) -> list[Component]:
    supplies = {cell.power, cell.ground}
    graph = nx.Graph()
    for device in cell.devices:
        for net in (device.drain, device.source):
            if net not in supplies:
                graph.add_node(net)
        if device.drain not in supplies and device.source not in supplies:
            graph.add_edge(device.drain, device.source)
    components = []
    for nets in sorted((sorted(group) for group in nx.connected_components(graph)), key=lambda group: group[0]):
        members = set(nets)
        devices = tuple(device for device in cell.devices if device.drain in members or device.source in members)
        gates = tuple(sorted({device.gate for device in devices}))
        components.append(Component(len(components), tuple(nets), devices, gates))
    return components


def conducts(device: Device, gate: int) -> int:
    if gate == X:
        return X
    return gate if device.polarity == "n" else 1 - gate


class SwitchModel:

    def __init__(self, cell: Cell, cut: tuple[str, ...] | None = None):
        self.cell = cell
        self.power, self.ground = cell.power, cell.ground
        self.components = channel_components(cell)
        self.component_of = {net: component.index for component in self.components for net in component.nets}
        supplies = {cell.power, cell.ground}
        gate_nets = {device.gate for device in cell.devices}

        self.inputs, self.outputs = [], []
        for port in cell.ports:
            if port in supplies:
                continue
            if port in self.component_of:
                self.outputs.append(port)
            elif port in gate_nets:
                self.inputs.append(port)
            else:
                raise RecognitionError(f"cell {cell.name}: port {port} connects to no device")
        for net in sorted(gate_nets - supplies):
            if net not in self.component_of and net not in self.inputs:
                raise RecognitionError(f"cell {cell.name}: net {net} drives gates but nothing drives it")
        if not self.outputs:
            raise RecognitionError(f"cell {cell.name}: no output port")

        self.matters = (gate_nets - supplies) | set(self.outputs)
        self.cut, self.order, self._cache = (), None, {}
        if cut is not None:
            self.set_cut(cut)

    def net_graph(self) -> nx.DiGraph:
        graph = nx.DiGraph()
        graph.add_nodes_from(self.inputs)
        graph.add_nodes_from(self.component_of)
        for component in self.components:
            for gate in component.gates:
                if gate in (self.power, self.ground):
                    continue
                for net in component.nets:
                    graph.add_edge(gate, net)
        return graph

    def set_cut(self, cut) -> None:
        self.cut = tuple(cut)
        cut_set = set(self.cut)
        order = nx.DiGraph()
        order.add_nodes_from(range(len(self.components)))
        for component in self.components:
            for gate in component.gates:
                source = self.component_of.get(gate)
                if source is None or gate in cut_set:
                    continue
                if source == component.index:
                    raise RecognitionError(f"net {gate} feeds its own component and is not cut")
                order.add_edge(source, component.index)
        try:
            self.order = list(nx.lexicographical_topological_sort(order))
        except nx.NetworkXUnfeasible:
            raise RecognitionError(f"cut {sorted(cut_set)} leaves a cycle") from None
        self._cache = {}

    def evaluate(self, inputs: tuple[int, ...], state: tuple[int, ...]) -> dict[str, int]:
        if self.order is None:
            raise RecognitionError("model has no cut yet")
        key = (inputs, state)
        cached = self._cache.get(key)
        if cached is not None:
            return cached
        values = {self.power: 1, self.ground: 0}
        values.update(zip(self.inputs, inputs))
        held = dict(zip(self.cut, state))
        for index in self.order:
            component = self.components[index]
            gates = {gate: held[gate] if gate in held else values[gate] for gate in component.gates}
            values.update(self.solve(component, gates, held))
        if is_binary(inputs) and is_binary(state):
            for net in self.matters:
                if values[net] == X:
                    raise RecognitionError(
                        f"cell {self.cell.name}: net {net} is undetermined (fight or floating) "
                        f"at inputs {dict(zip(self.inputs, inputs))}, stored {held}"
                    )
        self._cache[key] = values
        return values

    def solve(self, component: Component, gates: dict[str, int], held: dict[str, int]) -> dict[str, int]:
        rails = {self.power: "power", self.ground: "ground"}
        definite = {net: set() for net in component.nets}
        possible = {net: set() for net in component.nets}
        sure = {"power": set(), "ground": set()}
        maybe = {"power": set(), "ground": set()}
        for device in component.devices:
            state = conducts(device, gates[device.gate])
            if state == 0:
                continue
            ends = (device.drain, device.source)
            for near, far in (ends, ends[::-1]):
                if near in rails:
                    if far in rails:
                        continue
                    maybe[rails[near]].add(far)
                    if state == 1:
                        sure[rails[near]].add(far)
                elif far not in rails:
                    possible[near].add(far)
                    if state == 1:
                        definite[near].add(far)

        def reach(starts, edges):
            seen = set(starts)
            stack = list(starts)
            while stack:
                net = stack.pop()
                for other in edges[net]:
                    if other not in seen:
                        seen.add(other)
                        stack.append(other)
            return seen

        definite_power = reach(sure["power"], definite)
        definite_ground = reach(sure["ground"], definite)
        possible_power = reach(maybe["power"], possible)
        possible_ground = reach(maybe["ground"], possible)

        hold = {}
        for net in component.nets:
            if net in hold:
                continue
            group = reach([net], possible)
            stored = {held[member] for member in group if member in held}
            value = stored.pop() if len(stored) == 1 else X
            for member in group:
                hold[member] = value

        result = {}
        for net in component.nets:
            up, down = net in possible_power, net in possible_ground
            if net in definite_power and not down:
                value = 1
            elif net in definite_ground and not up:
                value = 0
            elif not up and not down:
                value = hold[net]
            elif up and not down:
                value = 1 if hold[net] == 1 else X
            elif down and not up:
                value = 0 if hold[net] == 0 else X
            else:
                value = X
            result[net] = value
        return result

    def step(self, inputs, state):
        values = self.evaluate(inputs, state)
        return tuple(values[net] for net in self.cut), values

    def settle(self, inputs: tuple[int, ...], state: tuple[int, ...]):
        seen = [state]
        for _ in range(4 * len(self.cut) + 8):
            following, values = self.step(inputs, state)
            if following == state:
                return state, values
            if following in seen:
                cycle = seen[seen.index(following):]
                if is_binary(inputs) and all(is_binary(member) for member in cycle):
                    raise RecognitionError(
                        f"cell {self.cell.name}: stored nets {list(self.cut)} oscillate at inputs "
                        f"{dict(zip(self.inputs, inputs))}"
                    )
                following = tuple(
                    values_at[0] if len(set(values_at)) == 1 else X
                    for values_at in zip(*cycle, following)
                )
            seen.append(following)
            state = following
        raise RecognitionError(f"cell {self.cell.name}: stored nets do not settle at inputs {inputs}")

    def outputs_of(self, values) -> tuple[int, ...]:
        return tuple(values[net] for net in self.outputs)
