"""Hidden energy: the supply energy of an input edge that moves no output, less leakage over the window.

The window opens when the ramp starts and closes FLOOR_SECONDS after it ends. Every output must stay
within HELD_SHARE of VDD of its rail over the whole run after the edge, or the deck fails.
"""

from glean.measure import energy
from glean.measure.stimulus import Event, event_time, final_hold, instance_lines, render, seconds
from glean.measure.timing import MAX_STEP, STEP, MeasurementError, input_ramp

HELD_SHARE = 0.1
# the run goes on a little past the last window so that its end is a time point inside the run
TAIL_SECONDS = 10e-12


def hidden_deck(discovery, corner, netlist, runs, thresholds, title, load):
    """One instance for each (entry, transition) run: the entry's sequence replayed, then its pin moved.

    Returns the deck text, the time of the edges and each instance's window end.
    """
    cell = discovery["cell"]
    outputs = discovery["outputs"]
    events = [
        Event(entry["sequence"], entry["pin"], entry["edge"], slew, {out: load for out in outputs})
        for entry, slew in runs
    ]
    t_event = event_time(events)
    hold = final_hold(events)
    ramps = [input_ramp(thresholds, entry["edge"], slew) for entry, slew in runs]
    floors = [t_event + ramp + energy.FLOOR_SECONDS for ramp in ramps]
    stop = max(floors) + TAIL_SECONDS
    instances = []
    measures = []
    for k, event in enumerate(events):
        instances += instance_lines(
            k, event, cell, discovery["ports"], discovery["inputs"], discovery["power"], discovery["ground"],
            corner, t_event, hold, ramps[k],
        )
        instances += energy.charge_lines(k, discovery["power"])
        measures += [
            f".meas tran qo{k} find v(q{k}) at={seconds(t_event)}",
            f".meas tran qf{k} find v(q{k}) at={seconds(floors[k])}",
        ]
        window = f"from={seconds(t_event)} to={seconds(stop)}"
        for out in outputs:
            measures += [
                f".meas tran hi{k}_{out.lower()} max v(i{k}_{out}) {window}",
                f".meas tran lo{k}_{out.lower()} min v(i{k}_{out}) {window}",
            ]
    text = render(
        "hidden", title=title, section=corner.section, netlist=netlist,
        temperature=f"{corner.temperature:g}", instances="\n".join(instances),
        step=STEP, max_step=MAX_STEP, stop=seconds(stop), measures="\n".join(measures),
    )
    return text, t_event, floors


def held_excursion(levels, rail_high, vdd):
    """How far an output held at one rail strays from it, as a share of VDD."""
    low, high = levels
    rail = vdd if rail_high else 0.0
    return max(abs(high - rail), abs(low - rail)) / vdd


def read_hidden(discovery, runs, results, vdd, t_event, floors, leakage_rows, label):
    """Hidden energy of each instance, after checking that no output moved."""
    outputs = discovery["outputs"]
    values = []
    for k, ((entry, _), floor) in enumerate(zip(runs, floors)):
        v_end = {out: vdd * entry["outputs"][out] for out in outputs}
        leakage = energy.end_state_leakage(
            discovery, entry["sequence"], entry["pin"], entry["edge"], v_end, vdd, leakage_rows,
        )
        try:
            q_open, q_close = results[f"qo{k}"], results[f"qf{k}"]
            levels = {out: (results[f"lo{k}_{out.lower()}"], results[f"hi{k}_{out.lower()}"]) for out in outputs}
        except KeyError as missing:
            raise MeasurementError(f"{label}: no result {missing} for instance {k}") from None
        for out, found in levels.items():
            share = held_excursion(found, entry["outputs"][out], vdd)
            if share > HELD_SHARE:
                raise MeasurementError(
                    f"{label}: instance {k} output {out} moves by {share * 100:.1f}% of VDD on a hidden"
                    f" {entry['pin']} {entry['edge']} when {entry['when']}"
                )
        values.append(vdd * (q_close - q_open) - leakage * (floor - t_event))
    return values
