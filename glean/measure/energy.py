"""Internal energy of an output event, from the supply charge of one instance over the event window.

The window opens when the input ramp starts. It closes when every output that switches is within
SETTLED_VOLTS of its final rail, and no earlier than FLOOR_SECONDS after the ramp ends. Internal
energy is the supply energy over the window, less the leakage of the state that the event ends in
over the window, less C_load VDD dV for every output that rises inside the window (its own load and
its own dV). The event's internal energy is shared equally between the outputs that switch, because
OpenSTA adds every output pin's internal_power.
"""

from dataclasses import dataclass

from glean.measure.stimulus import seconds
from glean.measure.timing import MeasurementError

SETTLED_VOLTS = 1e-3
FLOOR_SECONDS = 2e-9
# an output switches where its level moves by more than half the swing between the event and the deck's end
SWITCH_SHARE = 0.5
# energies of two side states differ where they are further apart than the larger of these
STATE_SHARE = 0.05
STATE_JOULES = 1e-15


def bound(value):
    """The power bound at a value: 5% or 1 fJ, the larger."""
    return max(STATE_SHARE * abs(value), STATE_JOULES)


def differ(first, second):
    """True where two energies are further apart than the bound at the larger of them."""
    return abs(first - second) > bound(max(abs(first), abs(second)))


def charge_lines(k, power):
    """A node whose voltage is the charge drawn from instance k's supply since the operating point.

    The current-controlled source copies the supply current into a 1 F capacitor, which .ic holds
    at 0 V for the operating point and which has no other path, so it keeps every coulomb.
    """
    supply = f"vi{k}_{power}"
    node = f"q{k}"
    return [
        f"* charge drawn from the supply of instance {k}",
        f"fq{k} 0 {node} {supply} -1",
        f"cq{k} {node} 0 1",
        f".ic v({node})=0",
    ]


def band_levels(vdd):
    """The levels an output crosses last when it settles to each rail."""
    return {"rise": vdd - SETTLED_VOLTS, "fall": SETTLED_VOLTS}


def measure_lines(k, outputs, vdd, t_open, t_floor, t_end):
    """Cards for the charge at the window's candidate ends and the outputs' levels there."""
    node = f"q{k}"
    lines = [
        f".meas tran qo{k} find v({node}) at={seconds(t_open)}",
        f".meas tran qf{k} find v({node}) at={seconds(t_floor)}",
    ]
    for out in outputs:
        name = out.lower()
        lines += [
            f".meas tran vo{k}_{name} find v(i{k}_{out}) at={seconds(t_open)}",
            f".meas tran vf{k}_{name} find v(i{k}_{out}) at={seconds(t_floor)}",
            f".meas tran ve{k}_{name} find v(i{k}_{out}) at={seconds(t_end)}",
        ]
    for out in outputs:
        name = out.lower()
        for edge, level in band_levels(vdd).items():
            tag = f"{k}_{name}_{edge[0]}"
            when = f"when v(i{k}_{out})={level:.6g} td={seconds(t_open)} cross=LAST"
            lines += [
                f".meas tran may_ts{tag} {when}",
                f".meas tran may_qs{tag} find v({node}) {when}",
            ]
            for other in outputs:
                if other != out:
                    lines.append(f".meas tran may_vs{tag}_{other.lower()} find v(i{k}_{other}) {when}")
    return lines


@dataclass
class Window:
    """The charge and output levels at the window's two ends."""

    t_open: float
    t_close: float
    q_open: float
    q_close: float
    v_open: dict
    v_close: dict
    switching: dict
    v_end: dict = None


def switching_outputs(v_open, v_end, vdd):
    """Output name to 'rise' or 'fall' for every output whose level moves by more than half the swing."""
    moves = {}
    for out, before in v_open.items():
        after = v_end[out]
        if abs(after - before) > SWITCH_SHARE * vdd:
            moves[out] = "rise" if after > before else "fall"
    return moves


def close_time(t_floor, settles):
    """The window's end: the last settling time of a switching output, and no earlier than the floor.

    settles maps a switching output to the time of its last crossing into the band within
    SETTLED_VOLTS of its final rail; a time of None means that it never got there.
    """
    for out, time in settles.items():
        if time is None:
            raise MeasurementError(f"output {out} does not come within {SETTLED_VOLTS * 1e3:g} mV of its rail")
    late = max(settles.items(), key=lambda item: (item[1], item[0]), default=None)
    if late is None or late[1] <= t_floor:
        return None, t_floor
    return late[0], late[1]


def read_window(results, k, outputs, vdd, t_open, t_floor, label):
    def value(name):
        if name not in results:
            raise MeasurementError(f"{label}: no result {name} for instance {k}")
        return results[name]

    v_open = {out: value(f"vo{k}_{out.lower()}") for out in outputs}
    v_end = {out: value(f"ve{k}_{out.lower()}") for out in outputs}
    moves = switching_outputs(v_open, v_end, vdd)
    settles = {}
    for out, edge in moves.items():
        rail = vdd if edge == "rise" else 0.0
        # an output that ends outside the band has not settled, whatever it crossed before
        settled = abs(v_end[out] - rail) <= SETTLED_VOLTS
        settles[out] = results.get(f"may_ts{k}_{out.lower()}_{edge[0]}") if settled else None
    try:
        last, t_close = close_time(t_floor, settles)
    except MeasurementError as error:
        raise MeasurementError(f"{label}: instance {k}: {error} before the deck ends") from None
    if last is None:
        q_close = value(f"qf{k}")
        v_close = {out: value(f"vf{k}_{out.lower()}") for out in outputs}
    else:
        tag = f"{k}_{last.lower()}_{moves[last][0]}"
        q_close = value(f"may_qs{tag}")
        v_close = {out: value(f"may_vs{tag}_{out.lower()}") for out in outputs if out != last}
        v_close[last] = band_levels(vdd)[moves[last]]
    return Window(t_open, t_close, value(f"qo{k}"), q_close, v_open, v_close, moves, v_end)


def internal_energy(window, vdd, leakage, loads):
    """Supply energy over the window less leakage and less C VDD dV of every output that rises in it.

    loads maps every output to its load capacitance; leakage is in watts.
    """
    supply = vdd * (window.q_close - window.q_open)
    load_energy = 0.0
    for out, edge in window.switching.items():
        if edge == "rise":
            if out not in loads:
                raise MeasurementError(f"output {out} has no load")
            load_energy += loads[out] * vdd * (window.v_close[out] - window.v_open[out])
    return supply - leakage * (window.t_close - window.t_open) - load_energy


def shares(energy, switching):
    """The event's energy shared equally between the outputs that switch."""
    if not switching:
        raise MeasurementError("no output switches, so the event has no internal energy to share")
    return {out: energy / len(switching) for out in switching}


def end_state_leakage(discovery, sequence, related, related_edge, v_end, vdd, leakage_rows):
    """Leakage of the reachable state with the inputs after the event and the outputs at the deck's end."""
    inputs = dict(sequence[-1])
    inputs[related] = 1 if related_edge == "rise" else 0
    outputs = {out: 1 if level > vdd / 2 else 0 for out, level in v_end.items()}
    rows = {row["when"]: row["value"] for row in leakage_rows}
    found = [
        rows[state["when"]] for state in discovery["states"]
        if state["inputs"] == inputs and state["outputs"] == outputs and state["when"] in rows
    ]
    if not found:
        shown = " ".join(f"{pin}={level}" for pin, level in {**inputs, **outputs}.items())
        raise MeasurementError(f"{discovery['cell']}: no leakage state with {shown}")
    return sum(found) / len(found)


def row_energies(discovery, vdd, row, values, leakage_rows, label):
    """(share of the measured pin, event energy, count of outputs that switch) for each instance of a row deck.

    row is a RowDeck of glean.measure.timing; leakage_rows are the cell's leakage states.
    """
    found = []
    for k, _ in enumerate(row.points):
        window = read_window(values, k, row.outputs, vdd, row.t_event, row.floors[k], label)
        edge = window.switching.get(row.pin)
        if edge != row.vector["output_edge"]:
            raise MeasurementError(f"{label}: instance {k} output {row.pin} moves {edge or 'nowhere'}, "
                                   f"not {row.vector['output_edge']}")
        leakage = end_state_leakage(
            discovery, row.vector["sequence"], row.related_pin, row.vector["related_edge"], window.v_end, vdd,
            leakage_rows,
        )
        event = internal_energy(window, vdd, leakage, row.loads[k])
        share = shares(event, window.switching)[row.pin]
        found.append((share, event, len(window.switching)))
    return found
