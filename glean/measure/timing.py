from dataclasses import dataclass

from glean.measure.stimulus import (
    HOLD_SECONDS_PER_FARAD, STEP_SECONDS, Event, event_time, final_hold, instance_lines, ramp_seconds, render, seconds,
)

# an output ends within this share of the swing from its rail
RAIL_SHARE = 0.1
# and starts within this share, because a start 8% off the rail moves the delay by 10%
START_SHARE = 0.01
# the deck runs on after the ramp until the largest load has settled
SETTLE_SECONDS = 2e-9
SETTLE_SECONDS_PER_FARAD = 20e-9 / 1e-12
STEP = "10p"
MAX_STEP = "100p"
# delay rows: largest step, and how long the vector before the event is held, also per farad of the largest load.
# a 300p step or a hold cut to 3/4 moved an energy-window time by over 2 ps (doc/reports/deck_study.md), so
# these are kept
ROW_LARGEST_STEP = MAX_STEP
ROW_HOLD_SECONDS = STEP_SECONDS
ROW_HOLD_SECONDS_PER_FARAD = HOLD_SECONDS_PER_FARAD


class MeasurementError(RuntimeError):
    pass


@dataclass
class Thresholds:
    input_rise: float = 50.0
    input_fall: float = 50.0
    output_rise: float = 50.0
    output_fall: float = 50.0
    slew_lower_rise: float = 20.0
    slew_upper_rise: float = 80.0
    slew_lower_fall: float = 20.0
    slew_upper_fall: float = 80.0


@dataclass
class Point:
    slew: float
    load: float


@dataclass
class RowDeck:
    """A deck of one arc vector at several grid points, one cell instance each."""

    cell: str
    pin: str
    related_pin: str
    vector: dict
    points: list
    text: str
    stop: float
    t_event: float
    outputs: list = None
    loads: list = None
    floors: list = None


def edge_word(edge):
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    return edge


def input_ramp(thresholds, edge, slew):
    """Full swing of a straight input ramp whose slew-threshold crossing time is the index value."""
    if edge == "rise":
        return ramp_seconds(slew, thresholds.slew_lower_rise, thresholds.slew_upper_rise)
    return ramp_seconds(slew, thresholds.slew_lower_fall, thresholds.slew_upper_fall)


def settle_seconds(points):
    return SETTLE_SECONDS + SETTLE_SECONDS_PER_FARAD * max(point.load for point in points)


def delay_deck(discovery, corner, netlist, arc, vector, points, thresholds, title, other_load):
    from glean.measure import energy

    cell = discovery["cell"]
    related = arc["related_pin"]
    pin = arc["pin"]
    related_edge = edge_word(vector["related_edge"])
    output_edge = edge_word(vector["output_edge"])
    # the other outputs carry the smallest load, because a load on Q_N speeds up Q in the flip-flops
    events = []
    for point in points:
        loads = {output: other_load for output in discovery["outputs"]}
        loads[pin] = point.load
        events.append(Event(vector["sequence"], related, related_edge, point.slew, loads))
    hold = final_hold(events, ROW_HOLD_SECONDS, ROW_HOLD_SECONDS_PER_FARAD)
    t_event = event_time(events, hold)
    ramps = [input_ramp(thresholds, related_edge, point.slew) for point in points]
    stop = t_event + max(ramps) + settle_seconds(points)

    instances = []
    measures = []
    vdd = corner.vdd
    in_level = (thresholds.input_rise if related_edge == "rise" else thresholds.input_fall) / 100 * vdd
    out_level = (thresholds.output_rise if output_edge == "rise" else thresholds.output_fall) / 100 * vdd
    if output_edge == "rise":
        first = thresholds.slew_lower_rise / 100 * vdd
        second = thresholds.slew_upper_rise / 100 * vdd
    else:
        first = thresholds.slew_upper_fall / 100 * vdd
        second = thresholds.slew_lower_fall / 100 * vdd
    td = seconds(t_event)
    floors = []
    for k, (event, ramp) in enumerate(zip(events, ramps)):
        instances += instance_lines(
            k, event, cell, discovery["ports"], discovery["inputs"],
            discovery["power"], discovery["ground"], corner, t_event, hold, ramp,
        )
        instances += energy.charge_lines(k, discovery["power"])
        floors.append(t_event + ramp + energy.FLOOR_SECONDS)
        measures += energy.measure_lines(k, discovery["outputs"], vdd, t_event, floors[-1], stop - 1e-12)
        node = f"i{k}_{pin}"
        measures += [
            f".meas tran dly{k} trig v(i{k}_{related}) val={in_level:.6g} td={td} {related_edge}=1"
            f" targ v({node}) val={out_level:.6g} td={td} {output_edge}=1",
            f".meas tran slw{k} trig v({node}) val={first:.6g} td={td} {output_edge}=1"
            f" targ v({node}) val={second:.6g} td={td} {output_edge}=1",
            f".meas tran pre{k} find v({node}) at={td}",
            f".meas tran end{k} find v({node}) at={seconds(stop - 1e-12)}",
        ]
    text = render(
        "delay", title=title, section=corner.section, netlist=netlist,
        temperature=f"{corner.temperature:g}", instances="\n".join(instances),
        step=STEP, max_step=ROW_LARGEST_STEP, stop=seconds(stop), measures="\n".join(measures),
    )
    return RowDeck(
        cell, pin, related, vector, points, text, stop, t_event,
        list(discovery["outputs"]), [event.loads for event in events], floors,
    )


def read_delays(deck, results, vdd, name):
    """Delay and transition of each instance, after checking both rails."""
    edge = deck.vector["output_edge"]
    start_rail, end_rail = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    values = []
    for k, _ in enumerate(deck.points):
        try:
            delay = results[f"dly{k}"]
            slew = results[f"slw{k}"]
            before = results[f"pre{k}"]
            after = results[f"end{k}"]
        except KeyError as missing:
            raise MeasurementError(f"{name}: no result {missing} for instance {k}") from None
        if abs(before - start_rail) > START_SHARE * vdd:
            raise MeasurementError(
                f"{name}: instance {k} output {deck.pin} starts at {before:.3f} V, not at {start_rail:g} V"
            )
        if abs(after - end_rail) > RAIL_SHARE * vdd:
            raise MeasurementError(
                f"{name}: instance {k} output {deck.pin} ends at {after:.3f} V, not at {end_rail:g} V"
            )
        if delay <= 0 or slew <= 0:
            raise MeasurementError(f"{name}: instance {k} gives delay {delay:g} s and transition {slew:g} s")
        values.append((delay, slew))
    return values
