from statistics import mean

from glean.measure.stimulus import (
    Event, event_time, final_hold, instance_lines, render, seconds,
)
from glean.measure.timing import MAX_STEP, RAIL_SHARE, STEP, MeasurementError, input_ramp

# charge is taken until the pin's fan-out has settled after the ramp
CHARGE_TAIL_SECONDS = 1e-9
# stack nodes between two off devices settle through leakage alone, over tens of microseconds
LEAKAGE_SETTLE_SECONDS = 1e-3
LEAKAGE_WINDOW_SECONDS = 1e-9
# leakage over the last window must match the one halfway through
LEAKAGE_DRIFT = 0.02


def capacitance_deck(discovery, corner, netlist, pin, slew, thresholds, title, states=None):
    """One instance per reachable state (or per state given), each ramping the pin away from its level there."""
    events = []
    for state in discovery["states"] if states is None else states:
        edge = "fall" if state["inputs"][pin] else "rise"
        events.append(Event(state["sequence"], pin, edge, slew, {}))
    t_event = event_time(events)
    hold = final_hold(events)
    ramps = [input_ramp(thresholds, event.related_edge, slew) for event in events]
    stop = t_event + max(ramps) + CHARGE_TAIL_SECONDS
    instances = []
    measures = []
    for k, (event, ramp) in enumerate(zip(events, ramps)):
        instances += instance_lines(
            k, event, discovery["cell"], discovery["ports"], discovery["inputs"],
            discovery["power"], discovery["ground"], corner, t_event, hold, ramp,
        )
        measures.append(
            f".meas tran q{k} integ i(vi{k}_{pin}) from={seconds(t_event)} to={seconds(stop)}"
        )
    text = render(
        "capacitance", title=title, section=corner.section, netlist=netlist,
        temperature=f"{corner.temperature:g}", instances="\n".join(instances),
        step=STEP, max_step=MAX_STEP, stop=seconds(stop), measures="\n".join(measures),
    )
    return text, [event.related_edge for event in events]


def read_capacitance(results, edges, vdd, name):
    """Charge over swing for each state, as mean and range per input edge."""
    return capacitance_figures(capacitance_values(results, edges, vdd, name), name)


def capacitance_values(results, edges, vdd, name):
    """Charge over swing of each instance, by the edge of its ramp."""
    values = {"rise": [], "fall": []}
    for k, edge in enumerate(edges):
        key = f"q{k}"
        if key not in results:
            raise MeasurementError(f"{name}: no charge result for instance {k}")
        charge = -results[key] if edge == "rise" else results[key]
        if charge <= 0:
            raise MeasurementError(f"{name}: instance {k} draws charge {charge:g} C on a {edge} ramp")
        values[edge].append(charge / vdd)
    return values


def capacitance_figures(values, name):
    for edge in ("rise", "fall"):
        if not values[edge]:
            raise MeasurementError(f"{name}: no state ramps the pin on its {edge} edge")
    rise, fall = values["rise"], values["fall"]
    return {
        "capacitance": (mean(rise) + mean(fall)) / 2,
        "rise_capacitance": mean(rise),
        "rise_capacitance_range": [min(rise), max(rise)],
        "fall_capacitance": mean(fall),
        "fall_capacitance_range": [min(fall), max(fall)],
    }


def leakage_deck(discovery, corner, netlist, title):
    """One instance per reachable state, held until its stack nodes have settled."""
    states = discovery["states"]
    events = [Event(state["sequence"]) for state in states]
    t_event = event_time(events)
    hold = final_hold(events)
    stop = t_event + LEAKAGE_SETTLE_SECONDS
    window = LEAKAGE_WINDOW_SECONDS
    middle = stop / 2
    instances = []
    measures = []
    for k, event in enumerate(events):
        instances += instance_lines(
            k, event, discovery["cell"], discovery["ports"], discovery["inputs"],
            discovery["power"], discovery["ground"], corner, t_event, hold, 0.0,
        )
        supply = f"vi{k}_{discovery['power']}"
        measures.append(
            f".meas tran last{k} avg i({supply}) from={seconds(stop - window)} to={seconds(stop)}"
        )
        measures.append(
            f".meas tran prior{k} avg i({supply}) from={seconds(middle - window)} to={seconds(middle)}"
        )
        for pin in discovery["outputs"]:
            measures.append(f".meas tran out{k}_{pin.lower()} find v(i{k}_{pin}) at={seconds(stop - window)}")
    marks = [0.0, middle - window, middle, stop - window, stop]
    text = render(
        "leakage", title=title, section=corner.section, netlist=netlist,
        temperature=f"{corner.temperature:g}", instances="\n".join(instances),
        marks=" ".join(f"{seconds(t)} 0" for t in marks),
        step="100p", stop=seconds(stop), max_step=seconds(stop / 20), measures="\n".join(measures),
    )
    return text


def read_leakage(discovery, results, vdd, name):
    rows = []
    for k, state in enumerate(discovery["states"]):
        for pin, level in state["outputs"].items():
            key = f"out{k}_{pin.lower()}"
            if key not in results:
                raise MeasurementError(f"{name}: no output level {pin} for state {state['when']}")
            if abs(results[key] - level * vdd) > RAIL_SHARE * vdd:
                raise MeasurementError(
                    f"{name}: state {state['when']} leaves {pin} at {results[key]:.3f} V"
                )
        try:
            last = -results[f"last{k}"] * vdd
            prior = -results[f"prior{k}"] * vdd
        except KeyError as missing:
            raise MeasurementError(f"{name}: no supply current {missing} for state {state['when']}") from None
        if last <= 0:
            raise MeasurementError(f"{name}: state {state['when']} draws {last:g} W from the supply")
        if abs(last - prior) > LEAKAGE_DRIFT * last:
            raise MeasurementError(
                f"{name}: state {state['when']} has not settled ({prior:g} W then {last:g} W)"
            )
        rows.append({"when": state["when"], "value": last})
    return rows, mean(row["value"] for row in rows)
