import hashlib
import json
import sys
from itertools import product
from pathlib import Path

from glean.files import write_text
from glean.logic import X, condition_text, function_text, minimise, negative_literals
from glean.netlist import Cell, NetlistError, load_cell, write_flat
from glean.recognition.arcs import arc_table, explore, transitions
from glean.recognition.constraints import with_experiments
from glean.recognition.storage import (
    choose_cut,
    feedback_loops,
    find_controls,
    free_inputs,
    full_inputs,
    write_conditions,
)
from glean.recognition.switch import RecognitionError, SwitchModel

LEVEL = {0: "L", 1: "H", X: "X"}


def recognise(cell: Cell) -> dict:
    model = SwitchModel(cell)
    graph = model.net_graph()
    loops = feedback_loops(graph)
    if not loops:
        raise RecognitionError(
            f"cell {cell.name} has no feedback loop, so it stores nothing; Glean characterises sequential cells only"
        )

    # controls first, then the final cut at forced nets
    model.set_cut(choose_cut(model, graph, loops))
    controls = find_controls(model, loops)
    forced = frozenset(net for control in controls for net in control.forced)
    model.set_cut(choose_cut(model, graph, loops, forced))
    controls = find_controls(model, loops)
    normal = {control.pin: 1 - control.level for control in controls}
    writes = write_conditions(model, normal)
    pins = free_inputs(model, normal)

    # group from the write conditions
    if len(writes) == 1:
        kind = "latch"
        store = writes[0]
        clock, clock_level = store.pin, store.level
        variables = [pin for pin in pins if pin != clock]
        next_table = {}
        for row, value in store.data.items():
            assignment = dict(zip(pins, row))
            key = tuple(assignment[pin] for pin in variables)
            if next_table.setdefault(key, value) != value:
                raise RecognitionError(f"latch data of {store.net} is not a function of the inputs")
    elif len(writes) == 2:
        kind = "ff"
        first = [write for write in writes if not set(write.depends_on) & set(model.cut)]
        second = [write for write in writes if set(write.depends_on) & set(model.cut)]
        if len(first) != 1 or len(second) != 1 or first[0].net not in second[0].depends_on:
            raise RecognitionError(f"two stored nets {list(model.cut)} do not form master and slave")
        first, second = first[0], second[0]
        if first.pin != second.pin or first.level == second.level:
            raise RecognitionError(
                f"stored nets {first.net} and {second.net} are written by {first.pin}={first.level} "
                f"and {second.pin}={second.level}, not by opposite levels of one input"
            )
        store = second
        clock, clock_level = first.pin, first.level
        variables = [pin for pin in pins if pin != clock]
        next_table = flip_flop_next_state(model, normal, clock, clock_level, variables, store.net)
    else:
        raise RecognitionError(f"cell {cell.name}: {len(writes)} stored nets {list(model.cut)}, expected one or two")

    reach = explore(model)
    settled = reach.settled()
    store_index = model.cut.index(store.net)

    # polarity of IQ
    direct = minimise(variables, next_table)
    inverse = minimise(variables, {row: 1 - value for row, value in next_table.items()})
    output_tables = {}
    for output in model.outputs:
        table = {}
        for vector, state in settled:
            assignment = dict(zip(model.inputs, vector))
            if any(assignment[pin] != level for pin, level in normal.items()):
                continue
            value = model.outputs_of(model.evaluate(vector, state))[model.outputs.index(output)]
            row = tuple(assignment[pin] for pin in pins) + (state[store_index],)
            if table.setdefault(row, value) != value:
                raise RecognitionError(f"output {output} is not a function of the inputs and {store.net}")
        output_tables[output] = table
    inverted = negative_literals(inverse) < negative_literals(direct)
    if negative_literals(inverse) == negative_literals(direct):
        first_output = output_tables[model.outputs[0]]
        inverted = all(value != row[-1] for row, value in first_output.items())
    iq_table = {row: value ^ inverted for row, value in next_table.items()}
    next_text = function_text(variables, iq_table)

    functions = {}
    rename = {("IQ", 0): "IQN"}
    for output, table in output_tables.items():
        mapped = {row[:-1] + (row[-1] ^ inverted,): value for row, value in table.items()}
        if all(value == row[-1] for row, value in mapped.items()):
            functions[output] = "IQ"
        elif all(value != row[-1] for row, value in mapped.items()):
            functions[output] = "IQN"
        else:
            functions[output] = function_text(pins + ["IQ"], mapped, rename)

    # clear and preset by the stored value they force
    for control in controls:
        value = control.forced.get(store.net)
        if value is None:
            raise RecognitionError(f"{control.pin} forces outputs but not the stored net {store.net}")
        control.kind = "clear" if value ^ inverted == 0 else "preset"
    kinds = [control.kind for control in controls]
    if len(set(kinds)) != len(kinds):
        raise RecognitionError(f"more than one {kinds[0]} input: {[control.pin for control in controls]}")

    clock_gate = None
    if kind == "latch":
        for output, text in functions.items():
            if text not in ("IQ", "IQN") and clock in text and "IQ" in text:
                clock_gate = {
                    "clock": clock,
                    "enable": next_text,
                    "output": output,
                    "type": "latch_posedge" if clock_level == 0 else "latch_negedge",
                }

    roles = assign_roles(model, kind, clock, clock_gate, controls, variables, iq_table)
    group = {"type": kind, "variables": ["IQ", "IQN"]}
    clock_text = clock if (kind == "ff") == (clock_level == 0) else "!" + clock
    if kind == "ff":
        group["clocked_on"] = clock_text
        group["next_state"] = next_text
    else:
        group["enable"] = clock_text
        group["data_in"] = next_text
    for control in controls:
        group[control.kind] = ("!" if control.level == 0 else "") + control.pin
    if len(controls) == 2:
        both = {control.pin: control.level for control in controls}
        inputs = tuple(both.get(pin, X) for pin in model.inputs)
        _, values = model.settle(inputs, (X,) * len(model.cut))
        stored = values[store.net]
        iq = stored ^ inverted if stored != X else X
        iqn = 1 - iq if iq != X else X
        for output, text in functions.items():
            if text == "IQ":
                iq = values[output]
            elif text == "IQN":
                iqn = values[output]
        group["clear_preset_var1"] = LEVEL[iq]
        group["clear_preset_var2"] = LEVEL[iqn]
    if clock_gate:
        group["clock_gating_integrated_cell"] = clock_gate["type"]
        group["clock_gate"] = clock_gate

    moves = transitions(model, reach)
    open_level = clock_level if kind == "latch" and not clock_gate else None
    arcs = arc_table(model, reach, moves, controls, roles, bool(clock_gate), open_level)

    states = {}
    for key in settled:
        vector, state = key
        outputs = model.outputs_of(model.evaluate(vector, state))
        when = condition_text({**dict(zip(model.inputs, vector)), **dict(zip(model.outputs, outputs))})
        if when not in states:
            states[when] = {
                "inputs": dict(zip(model.inputs, vector)),
                "outputs": dict(zip(model.outputs, outputs)),
                "when": when,
                "sequence": [dict(zip(model.inputs, item)) for item in reach.sequence(key)],
            }
    ordered_states = [
        states[when] for when in sorted(
            states,
            key=lambda when: (tuple(states[when]["inputs"].values()), tuple(states[when]["outputs"].values())),
        )
    ]

    # input edges that move no output, each from a reachable state
    hidden = {}
    for move in moves:
        if move.before != move.after:
            continue
        side = dict(move.side)
        outputs = dict(zip(model.outputs, move.before))
        when = condition_text({**side, **outputs})
        hidden.setdefault((move.pin, when, move.related_edge), {
            "pin": move.pin,
            "edge": move.related_edge,
            "side": side,
            "outputs": outputs,
            "when": when,
            "sequence": [dict(zip(model.inputs, item)) for item in reach.sequence(move.key)],
        })

    pins_entry = {}
    for pin in model.inputs:
        entry = {"direction": "input", "role": roles[pin]}
        if roles[pin] in ("clock", "enable"):
            entry["clock"] = True
        if roles[pin] in ("data", "scan_in", "scan_enable"):
            entry["nextstate_type"] = roles[pin]
        pins_entry[pin] = entry
    for output in model.outputs:
        pins_entry[output] = {"direction": "output", "function": functions[output]}

    return {
        "cell": cell.name,
        "ports": list(cell.ports),
        "power": cell.power,
        "ground": cell.ground,
        "inputs": list(model.inputs),
        "outputs": list(model.outputs),
        "pins": pins_entry,
        "group": group,
        "storage": {
            "loops": loops,
            "cut_nets": list(model.cut),
            "state_net": store.net,
            "state_inverted": bool(inverted),
            "forced": {control.pin: control.forced for control in controls},
            "writes": {write.net: {"pin": write.pin, "level": write.level} for write in writes},
        },
        "states": ordered_states,
        "arcs": arcs,
        "hidden": [hidden[key] for key in sorted(hidden, key=lambda key: (model.inputs.index(key[0]), key[1], key[2]))],
        "constraints": with_experiments(
            model, reach, constraints(kind, clock, clock_level, clock_gate, roles, controls, model.inputs), controls,
        ),
    }


def flip_flop_next_state(model, normal, clock, open_level, variables, net):
    index = model.cut.index(net)
    table = {}
    for levels in product((0, 1), repeat=len(variables)):
        assignment = dict(zip(variables, levels))
        before = full_inputs(model, normal, {**assignment, clock: open_level})
        after = full_inputs(model, normal, {**assignment, clock: 1 - open_level})
        for stored in product((0, 1), repeat=len(model.cut)):
            state, _ = model.settle(before, stored)
            state, _ = model.settle(after, state)
            value = state[index]
            if value == X or table.setdefault(levels, value) != value:
                raise RecognitionError(f"next value of {net} depends on the old stored value at {assignment}")
    return table


def assign_roles(model, kind, clock, clock_gate, controls, variables, next_table):
    roles = {control.pin: control.kind for control in controls}
    roles[clock] = "clock" if kind == "ff" or clock_gate else "enable"
    support = [
        name for position, name in enumerate(variables)
        if any(next_table[row] != next_table[row[:position] + (1 - row[position],) + row[position + 1:]]
               for row in next_table)
    ]
    if clock_gate:
        for name in support:
            roles[name] = "clock_gate_enable"
    else:
        select = scan_select(variables, next_table, support)
        for name in support:
            roles[name] = "data"
        if select:
            roles[select[0]] = "scan_enable"
            roles[select[1]] = "scan_in"
            roles[select[2]] = "data"
    for pin in model.inputs:
        roles.setdefault(pin, "unused")
    return roles


def scan_select(variables, table, support):
    # a two-way selection: the select pin picks one pin at 1 and another at 0
    if len(support) != 3:
        return None
    for select in support:
        position = variables.index(select)
        picked = []
        for level in (1, 0):
            rows = {row: value for row, value in table.items() if row[position] == level}
            follows = [
                name for name in support if name != select
                and all(value == row[variables.index(name)] for row, value in rows.items())
            ]
            picked.append(follows[0] if len(follows) == 1 else None)
        if None not in picked and picked[0] != picked[1]:
            return select, picked[0], picked[1]
    return None


def constraints(kind, clock, clock_level, clock_gate, roles, controls, inputs):
    # edge of the clock at which the (first) latch closes
    closing = "rising" if clock_level == 0 else "falling"
    result = []
    for pin in inputs:
        role = roles[pin]
        if role in ("data", "scan_in", "scan_enable", "clock_gate_enable"):
            result.append({"pin": pin, "related_pin": clock, "timing_type": f"setup_{closing}"})
            result.append({"pin": pin, "related_pin": clock, "timing_type": f"hold_{closing}"})
        elif role in ("clear", "preset"):
            result.append({"pin": pin, "related_pin": clock, "timing_type": f"recovery_{closing}"})
            result.append({"pin": pin, "related_pin": clock, "timing_type": f"removal_{closing}"})
            result.append({"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width"})
        elif role in ("clock", "enable"):
            result.append({"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width"})
    clear = [control for control in controls if control.kind == "clear"]
    preset = [control for control in controls if control.kind == "preset"]
    if clear and preset:
        release = "rising" if clear[0].level == 0 else "falling"
        for suffix in ("setup", "hold"):
            result.append({"pin": preset[0].pin, "related_pin": clear[0].pin,
                           "timing_type": f"non_seq_{suffix}_{release}"})
    return result


def discover(netlist_path: Path, cell: str, flat_dir: Path | None = None) -> dict:
    flat = load_cell(Path(netlist_path), cell)
    discovery = recognise(flat)
    # written only once the cell is recognised, so a refused cell leaves nothing behind
    if flat_dir is not None:
        write_flat(flat, flat_dir)
    return discovery


def read_discovery(path: Path) -> tuple[dict, str]:
    """A discovery file and the SHA-256 of its bytes."""
    path = Path(path)
    if not path.is_file():
        raise RecognitionError(f"no discovery file {path}; run glean discover first")
    data = path.read_bytes()
    try:
        discovery = json.loads(data)
    except ValueError as error:
        raise RecognitionError(f"{path} is not JSON ({error})") from None
    if not isinstance(discovery, dict):
        raise RecognitionError(f"{path} holds no JSON object")
    return discovery, hashlib.sha256(data).hexdigest()


def write_discovery(discovery: dict, path: Path) -> Path:
    path = Path(path)
    write_text(path, json.dumps(discovery, indent=2, sort_keys=True) + "\n")
    return path


def summary(discovery: dict) -> str:
    lines = [f"cell {discovery['cell']}  power {discovery['power']}  ground {discovery['ground']}"]
    for pin in discovery["inputs"] + discovery["outputs"]:
        entry = discovery["pins"][pin]
        detail = entry.get("role") or entry.get("function")
        lines.append(f"  pin {pin:10s} {entry['direction']:7s} {detail}")
    group = discovery["group"]
    fields = ", ".join(f"{key}={value}" for key, value in sorted(group.items()) if key not in ("type", "variables", "clock_gate"))
    lines.append(f"  group {group['type']} ({fields})")
    lines.append(f"  stored nets {', '.join(discovery['storage']['cut_nets'])}, {len(discovery['states'])} states")
    for arc in discovery["arcs"]:
        conditions = sorted({vector["condition"] for vector in arc["vectors"]} - {""})
        extra = f"  when {' | '.join(conditions)}" if conditions else ""
        lines.append(
            f"  arc {arc['related_pin']} -> {arc['pin']}  {arc['timing_type']} {arc['timing_sense']}"
            f"  {len(arc['vectors'])} vectors{extra}"
        )
    for constraint in discovery["constraints"]:
        lines.append(
            f"  constraint {constraint['pin']} / {constraint['related_pin']}  {constraint['timing_type']}"
            f"  {len(constraint.get('vectors', []))} vectors"
        )
    return "\n".join(lines)


def discover_command(netlist: Path, cells: list[str], out_dir: Path) -> int:
    # out_dir is the build folder, which gets discovery/ and netlists/
    out_dir = Path(out_dir)
    failed = 0
    for cell in cells:
        try:
            discovery = discover(netlist, cell, out_dir / "netlists")
        except (NetlistError, RecognitionError) as error:
            text = str(error)
            print(f"glean discover: {text if text.startswith(f'cell {cell}') else f'cell {cell}: {text}'}", file=sys.stderr)
            failed += 1
            continue
        write_discovery(discovery, out_dir / "discovery" / f"{discovery['cell']}.json")
        print(summary(discovery))
    return 1 if failed else 0


def cli_discover(argv: list[str] | None = None) -> int:
    import argparse

    parser = argparse.ArgumentParser(prog="glean discover")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    return discover_command(arguments.netlist, arguments.cells, arguments.build)
