from dataclasses import dataclass, field

from glean.measure.stimulus import EDGE_SECONDS, HOLD_SECONDS_PER_FARAD, STEP_SECONDS, farads, render, seconds, volts
from glean.measure.timing import MAX_STEP, STEP, MeasurementError, input_ramp

# an output that moves must reach 50% within this factor of its delay at a long offset
PUSH_OUT = 1.1
# an output counts as held, or as settled after its move, within this share of the swing from its rail
RAIL_SHARE = 0.1
LEVELS = (10, 50, 90)
# the long offset: both ramps, and this much more
LONG_SECONDS = 2e-9
# the deck runs on after the last edge, so that a late or reverting output is seen
SETTLE_SECONDS = 3e-9
# the last vector of the set-up sequence is held as in the delay decks, and longer by HOLD_SECONDS_PER_FARAD
HOLD_SECONDS = STEP_SECONDS
# quiet time between the set-up sequence and the first ramp
LEAD_SECONDS = 1e-9
# largest transient step. Larger steps and shorter quiet times were tried on whole tables and each moved
# some crossing by more than 0.1 ps (doc/reports/deck_study.md), so these are kept.
LARGEST_STEP = MAX_STEP
# the search stops when its bracket is this narrow
RESOLUTION = 1e-12
# a bracket that holds no answer is widened, twice as wide each time, this many times, then the search fails
WIDENINGS = 8
# and the step count of one search is bounded
STEPS = 40


@dataclass
class Probe:
    """One cell instance: an experiment at a pair of slews and an offset between its two edges.

    The deck's time base (its stop, and where its measurements start) covers every offset of the span,
    so that the decks of one span differ in their pwl corners alone and rerun one loaded circuit.
    """

    experiment: dict
    first_slew: float
    second_slew: float
    offset: float
    span: tuple | None = None

    def ends(self):
        low, high = self.span if self.span is not None else (self.offset, self.offset)
        if not low <= self.offset <= high:
            raise MeasurementError(
                f"offset {self.offset * 1e12:.3f} ps lies outside its span {low * 1e12:.3f} to {high * 1e12:.3f} ps"
            )
        return low, high


@dataclass
class Trace:
    """What a deck saw of one output: its crossing times by level, and its final level."""

    crossings: dict
    end: float


@dataclass
class ConstraintDeck:
    title: str
    text: str
    probes: list
    cause_times: list
    moves: list = field(default_factory=list)


def moves_of(levels):
    start, middle, final = levels
    return int(start != middle) + int(middle != final)


def cause_of(levels):
    """The edge (0 first, 1 second) at which an output first moves, or None for a held output."""
    start, middle, final = levels
    if start != middle:
        return 0
    if middle != final:
        return 1
    return None


def pulse_points(low, high, first_half, second_half, ramp_first, ramp_second):
    """PWL corners of a pin with two edges whose 50% points are given; a short pulse is a triangle."""
    rise_start = first_half - ramp_first / 2
    fall_start = second_half - ramp_second / 2
    if fall_start >= rise_start + ramp_first:
        return [(rise_start, low), (rise_start + ramp_first, high), (fall_start, high), (fall_start + ramp_second, low)]
    # the second ramp starts before the first reaches the rail, so the two lines meet below it
    slope_first = (high - low) / ramp_first
    slope_second = (low - high) / ramp_second
    peak_time = (high - low + slope_first * rise_start - slope_second * fall_start) / (slope_first - slope_second)
    peak = low + slope_first * (peak_time - rise_start)
    return [(rise_start, low), (peak_time, peak), (fall_start + ramp_second, low)]


def edge_ramp(thresholds, edge, slew):
    return input_ramp(thresholds, edge, slew)


def probe_times(probe, thresholds, offset=None):
    """50% times of the two edges relative to the first, and their full ramps."""
    first_edge = probe.experiment["first"][1]
    second_edge = probe.experiment["second"][1]
    ramps = (edge_ramp(thresholds, first_edge, probe.first_slew), edge_ramp(thresholds, second_edge, probe.second_slew))
    return (0.0, probe.offset if offset is None else offset), ramps


def long_offset(experiment, first_slew, second_slew, thresholds):
    ramps = (
        edge_ramp(thresholds, experiment["first"][1], first_slew),
        edge_ramp(thresholds, experiment["second"][1], second_slew),
    )
    return ramps[0] / 2 + ramps[1] / 2 + LONG_SECONDS


def constraint_deck(discovery, corner, netlist, probes, thresholds, load, title):
    """One instance for each probe, with its sequence, then its two edges; every output carries load."""
    vdd = corner.vdd
    inputs = discovery["inputs"]
    longest = max(len(probe.experiment["sequence"]) for probe in probes)
    hold = HOLD_SECONDS + HOLD_SECONDS_PER_FARAD * load
    events_start = longest * STEP_SECONDS + hold + LEAD_SECONDS

    # the first edges share one 50% time, late enough for the earliest ramp of any instance and span
    lead = 0.0
    for probe in probes:
        for end in probe.ends():
            (first, second), (ramp_first, ramp_second) = probe_times(probe, thresholds, end)
            lead = max(lead, ramp_first / 2, ramp_second / 2 - second)
    anchor = events_start + lead
    stop = 0.0
    for probe in probes:
        for end in probe.ends():
            (first, second), (ramp_first, ramp_second) = probe_times(probe, thresholds, end)
            stop = max(stop, anchor + first + ramp_first / 2, anchor + second + ramp_second / 2)
    stop += SETTLE_SECONDS

    instances, measures, causes, moves = [], [], [], []
    for k, probe in enumerate(probes):
        experiment = probe.experiment
        (first, second), (ramp_first, ramp_second) = probe_times(probe, thresholds)
        halves = (anchor + first, anchor + second)
        ramps = (ramp_first, ramp_second)
        edges = (tuple(experiment["first"]), tuple(experiment["second"]))
        sequence = experiment["sequence"]
        prefix = f"i{k}"
        instances.append(f"* instance {k}: {edges[0][0]} {edges[0][1]}, then {edges[1][0]} {edges[1][1]}"
                         f" {probe.offset * 1e12:.3f} ps later")
        count = len(sequence)
        last = events_start - LEAD_SECONDS - hold
        times = [last - (count - 1 - j) * STEP_SECONDS for j in range(1, count)]
        for pin in inputs:
            levels = [vector[pin] * vdd for vector in sequence]
            points = [(0.0, levels[0])]
            for time, level in zip(times, levels[1:]):
                if level != points[-1][1]:
                    points.append((time, points[-1][1]))
                    points.append((time + EDGE_SECONDS, level))
            mine = [n for n in (0, 1) if edges[n][0] == pin]
            target = {"rise": vdd, "fall": 0.0}
            if len(mine) == 2:
                low, high = points[-1][1], target[edges[0][1]]
                if low == high:
                    raise MeasurementError(f"{title}: {pin} is already at the level of its {edges[0][1]} edge")
                ends = pulse_points(low, high, halves[0], halves[1], ramps[0], ramps[1])
                points += ends
            elif len(mine) == 1:
                n = mine[0]
                start_level = points[-1][1]
                if start_level == target[edges[n][1]]:
                    raise MeasurementError(f"{title}: {pin} is already at the level of its {edges[n][1]} edge")
                points.append((halves[n] - ramps[n] / 2, start_level))
                points.append((halves[n] + ramps[n] / 2, target[edges[n][1]]))
            text = " ".join(f"{seconds(t)} {volts(v)}" for t, v in points)
            instances.append(f"v{prefix}_{pin} {prefix}_{pin} 0 pwl({text})")
        instances.append(f"v{prefix}_{discovery['power']} {prefix}_{discovery['power']} 0 {volts(vdd)}")
        nodes = ["0" if port == discovery["ground"] else f"{prefix}_{port}" for port in discovery["ports"]]
        instances.append(f"x{prefix} {' '.join(nodes)} {discovery['cell']}")
        for output in discovery["outputs"]:
            instances.append(f"c{prefix}_{output} {prefix}_{output} 0 {farads(load)}")

        earliest = anchor + probe.ends()[0]
        window = min(halves[0] - ramps[0] / 2, earliest - ramps[1] / 2)
        cause_time = {}
        counts = {}
        for output in discovery["outputs"]:
            levels = experiment["outputs"][output]
            count_moves = moves_of(levels)
            counts[output] = count_moves
            cause = cause_of(levels)
            cause_time[output] = None if cause is None else halves[cause]
            node = f"{prefix}_{output}"
            for level in LEVELS:
                for number in range(1, count_moves + 2):
                    measures.append(
                        f".meas tran may_{prefix}_{output}_{level}_{number} when v({node})={level / 100 * vdd:.6g}"
                        f" cross={number} td={seconds(window)}"
                    )
            measures.append(f".meas tran end_{prefix}_{output} find v({node}) at={seconds(stop - 1e-12)}")
        causes.append(cause_time)
        moves.append(counts)

    text = render(
        "constraint", title=title, section=corner.section, netlist=netlist,
        temperature=f"{corner.temperature:g}", instances="\n".join(instances),
        step=STEP, max_step=LARGEST_STEP, stop=seconds(stop), measures="\n".join(measures),
    )
    return ConstraintDeck(title, text, list(probes), causes, moves)


def read_traces(deck, results, outputs):
    """The traces of every probe of a deck, by output."""
    traces = []
    for k, counts in enumerate(deck.moves):
        by_output = {}
        for output in outputs:
            crossings = {}
            for level in LEVELS:
                found = []
                for number in range(1, counts[output] + 2):
                    name = f"may_i{k}_{output}_{level}_{number}".lower()
                    if name not in results:
                        raise MeasurementError(f"{deck.title}: no result {name}")
                    if results[name] is not None:
                        found.append(results[name])
                crossings[level] = found
            name = f"end_i{k}_{output}".lower()
            if results.get(name) is None:
                raise MeasurementError(f"{deck.title}: no result {name}")
            by_output[output] = Trace(crossings, results[name])
        traces.append(by_output)
    return traces


@dataclass
class Verdict:
    passed: bool
    # delay over its long-offset value, for every output that moves; None where an output did not move
    push_out: float | None
    reason: str


def judge(levels, trace, cause_time, reference, vdd):
    """Whether one output did over its whole window what the experiment expects.

    A held output stays within 10% of its rail, so it crosses none of the three levels. An output that
    moves crosses each level once for each expected move, never more, reaches 50% within PUSH_OUT times
    its delay at a long offset, and ends within 10% of its final rail.
    """
    expected = moves_of(levels)
    final_rail = vdd * levels[2]
    for level in LEVELS:
        found = len(trace.crossings[level])
        if found != expected:
            word = "moves" if expected else "is held"
            return Verdict(False, None, f"{word} but crosses {level}% of VDD {found} times, not {expected}")
    if abs(trace.end - final_rail) > RAIL_SHARE * vdd:
        return Verdict(False, None, f"ends at {trace.end:.3f} V, not within 10% of {final_rail:g} V")
    if expected == 0:
        return Verdict(True, None, "held")
    if reference is None or reference <= 0:
        raise MeasurementError(f"a moving output needs a positive reference delay, not {reference}")
    delay = trace.crossings[50][0] - cause_time
    ratio = delay / reference
    if ratio > PUSH_OUT:
        return Verdict(False, ratio, f"delay {delay * 1e12:.1f} ps is {ratio:.3f} times the long-offset delay")
    return Verdict(True, ratio, "moved")


def judge_probe(experiment, traces, causes, references, vdd):
    """Every output judged; the probe passes when all pass. The push-out is the largest over moving outputs."""
    verdicts = {}
    for output, levels in sorted(experiment["outputs"].items()):
        verdicts[output] = judge(levels, traces[output], causes[output], references.get(output), vdd)
    passed = all(verdict.passed for verdict in verdicts.values())
    pushes = [verdict.push_out for verdict in verdicts.values() if verdict.push_out is not None]
    moving = [output for output, levels in experiment["outputs"].items() if moves_of(levels)]
    push = max(pushes) if moving and len(pushes) == len(moving) else None
    reasons = "; ".join(f"{output} {verdict.reason}" for output, verdict in verdicts.items() if not verdict.passed)
    return passed, push, reasons


def reference_delays(experiment, traces, causes):
    """Delay of each moving output at a long offset, from the 50% point of the edge that moves it."""
    delays = {}
    for output, levels in experiment["outputs"].items():
        if moves_of(levels) == 0:
            continue
        found = traces[output].crossings[50]
        if not found:
            raise MeasurementError(f"output {output} does not move at a long offset")
        delays[output] = found[0] - causes[output]
        if delays[output] <= 0:
            raise MeasurementError(f"output {output} moves before the edge that should move it")
    return delays


class SearchError(MeasurementError):
    pass


@dataclass
class Search:
    """The pass boundary of one constraint point, between a failing low offset and a passing high one.

    Both ends are probed first, and a bracket that holds no boundary is widened. Then, where both ends
    carry a push-out, the next offset is a secant step on push-out minus PUSH_OUT, and otherwise a
    bisection.
    """

    name: str
    low: float
    high: float
    floor: float | None = None
    low_state: tuple | None = None
    high_state: tuple | None = None
    widened: int = 0
    steps: int = 0
    done: bool = False
    secant: bool = True
    kept: str = ""
    repeats: int = 0
    history: list = field(default_factory=list)

    def wanted(self):
        if self.done:
            return []
        missing = [offset for offset, state in ((self.low, self.low_state), (self.high, self.high_state)) if state is None]
        return missing if missing else [self.next_offset()]

    def next_offset(self):
        low_push, high_push = self.low_state[1], self.high_state[1]
        if not self.secant or low_push is None or high_push is None:
            return (self.low + self.high) / 2
        low_value, high_value = low_push - PUSH_OUT, high_push - PUSH_OUT
        if low_value <= 0 or high_value > 0:
            return (self.low + self.high) / 2
        # an end kept while the other moves counts half for each step it was kept (after the Illinois rule),
        # so that a bent curve is closed from both sides
        if self.kept == "low":
            low_value /= 2 ** self.repeats
        elif self.kept == "high":
            high_value /= 2 ** self.repeats
        offset = self.high - high_value * (self.high - self.low) / (high_value - low_value)
        # a step from the last probe is at least nearly the resolution, so that the next probe can close the bracket
        guard = 0.9 * RESOLUTION
        last = self.history[-1][0]
        if last == self.high:
            offset = min(offset, self.high - guard)
        elif last == self.low:
            offset = max(offset, self.low + guard)
        margin = min(RESOLUTION / 10, (self.high - self.low) / 4)
        return min(max(offset, self.low + margin), self.high - margin)

    def update(self, offset, passed, push):
        self.steps += 1
        self.history.append((offset, passed, push))
        if self.steps > STEPS:
            raise SearchError(f"{self.name}: no result after {STEPS} steps")
        if self.low_state is None or self.high_state is None:
            if offset == self.low:
                self.low_state = (passed, push)
            elif offset == self.high:
                self.high_state = (passed, push)
            else:
                raise SearchError(f"{self.name}: a result at {offset!r}, which is neither end of the bracket")
            if self.low_state is not None and self.high_state is not None:
                self.check_bracket()
            return
        kept = "low" if passed else "high"
        self.repeats = self.repeats + 1 if kept == self.kept else 1
        self.kept = kept
        if passed:
            self.high, self.high_state = offset, (passed, push)
        else:
            self.low, self.low_state = offset, (passed, push)
        if self.high - self.low <= RESOLUTION:
            self.done = True

    def check_bracket(self):
        low_passed, high_passed = self.low_state[0], self.high_state[0]
        if not low_passed and high_passed:
            if self.high - self.low <= RESOLUTION:
                self.done = True
            return
        if self.widened >= WIDENINGS:
            raise SearchError(
                f"{self.name}: the bracket {self.low * 1e12:.1f} ps to {self.high * 1e12:.1f} ps holds no"
                f" pass boundary after {WIDENINGS} widenings (low end passes: {low_passed},"
                f" high end passes: {high_passed})"
            )
        self.widened += 1
        width = self.high - self.low
        if low_passed:
            self.high, self.high_state = self.low, self.low_state
            self.low, self.low_state = self.low - 2 * width, None
            if self.floor is not None and self.low < self.floor:
                if self.high <= self.floor:
                    raise SearchError(f"{self.name}: passes at the shortest offset {self.floor * 1e12:.1f} ps")
                self.low = self.floor
        else:
            self.low, self.low_state = self.high, self.high_state
            self.high, self.high_state = self.high + 2 * width, None

    @property
    def value(self):
        if not self.done:
            raise SearchError(f"{self.name}: the search has not ended")
        return self.high
