from dataclasses import dataclass, field
from pathlib import Path
from string import Template

# setup vectors use fast edges, held long enough for the slowest corner to settle
EDGE_SECONDS = 20e-12
STEP_SECONDS = 1.0e-9
# the vector before the event is held until the largest load has settled
HOLD_SECONDS_PER_FARAD = 20e-9 / 1e-12


def seconds(value):
    return f"{value * 1e12:.4f}p"


def farads(value):
    return f"{value * 1e15:.6g}f"


def volts(value):
    return f"{value:.6g}"


@dataclass
class Event:
    """One cell instance: its setup sequence and the edge it measures."""

    sequence: list
    related_pin: str = ""
    related_edge: str = ""
    slew: float = 0.0
    loads: dict = field(default_factory=dict)


def ramp_seconds(slew, lower_pct, upper_pct):
    return slew * 100.0 / (upper_pct - lower_pct)


def final_hold(events, base=STEP_SECONDS, per_farad=HOLD_SECONDS_PER_FARAD):
    largest = max((load for e in events for load in e.loads.values()), default=0.0)
    return base + per_farad * largest


def event_time(events, hold=None):
    return max(len(e.sequence) for e in events) * STEP_SECONDS + (final_hold(events) if hold is None else hold)


def vector_times(count, t_event, hold):
    """Start times of vectors 1 to count-1; the last one is held for hold before the event."""
    last = t_event - hold
    return [last - (count - 1 - k) * STEP_SECONDS for k in range(1, count)]


def pwl_points(levels, times, t_event, related, ramp):
    """PWL corner points of one pin: levels[0] from time 0, then each level from its time."""
    points = [(0.0, levels[0])]
    for time, level in zip(times, levels[1:]):
        if level != points[-1][1]:
            points.append((time, points[-1][1]))
            points.append((time + EDGE_SECONDS, level))
    if related is not None:
        points.append((t_event, points[-1][1]))
        points.append((t_event + ramp, related))
    return points


def instance_lines(index, event, cell, ports, inputs, power, ground, corner, t_event, hold, ramp):
    prefix = f"i{index}"
    lines = [f"* instance {index}"]
    times = vector_times(len(event.sequence), t_event, hold)
    for pin in inputs:
        levels = [vector[pin] * corner.vdd for vector in event.sequence]
        end = None
        if pin == event.related_pin:
            end = corner.vdd if event.related_edge == "rise" else 0.0
            if levels[-1] == end:
                raise ValueError(f"{cell}: {pin} is already at the level its {event.related_edge} edge reaches")
        points = pwl_points(levels, times, t_event, end, ramp)
        text = " ".join(f"{seconds(t)} {volts(v)}" for t, v in points)
        lines.append(f"v{prefix}_{pin} {prefix}_{pin} 0 pwl({text})")
    lines.append(f"v{prefix}_{power} {prefix}_{power} 0 {volts(corner.vdd)}")
    nodes = []
    for port in ports:
        nodes.append("0" if port == ground else f"{prefix}_{port}")
    lines.append(f"x{prefix} {' '.join(nodes)} {cell}")
    for pin, load in sorted(event.loads.items()):
        lines.append(f"c{prefix}_{pin} {prefix}_{pin} 0 {farads(load)}")
    return lines


def render(kind, **values):
    text = (Path(__file__).parent.parent / "decks" / f"{kind}.sp").read_text()
    return Template(text).substitute(values)
