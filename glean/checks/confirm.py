import json
import sys
from dataclasses import dataclass
from pathlib import Path

from glean import kit, recognition
from glean.context import thresholds_of
from glean.files import write_text
from glean.liberty.header import cell_indices, read_header
from glean.liberty.parse import LibertyError
from glean.recognition import RecognitionError
from glean.measure.stimulus import Event, event_time, final_hold, instance_lines, render, seconds
from glean.measure.timing import (
    MAX_STEP, SETTLE_SECONDS, SETTLE_SECONDS_PER_FARAD, STEP, MeasurementError, input_ramp,
)
from glean.spice.runner import Deck, SimulationError, run_decks

# the output must start and end within this share of VDD from its rails
RAIL_SHARE = 0.1
SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}
LEVELS = ("start", "end", "low", "high")


class ConfirmError(ValueError):
    pass


@dataclass
class ArcDeck:
    """One arc and output direction, one cell instance per vector."""

    title: str
    text: str
    arc: int
    edge: str
    vectors: list


def read_discovery(path):
    """A cell's discovery and the SHA-256 of its file, after checking what confirmation reads."""
    try:
        discovery, digest = recognition.read_discovery(path)
        check_discovery(discovery)
    except RecognitionError as error:
        raise ConfirmError(str(error)) from None
    except ConfirmError as error:
        raise ConfirmError(f"{path}: {error}") from None
    return discovery, digest


def check_discovery(discovery):
    if not isinstance(discovery, dict):
        raise ConfirmError("the discovery is no JSON object")
    for key, kind in (("cell", str), ("power", str), ("ground", str), ("ports", list), ("inputs", list),
                      ("outputs", list), ("arcs", list)):
        if key not in discovery:
            raise ConfirmError(f"no {key} key")
        if not isinstance(discovery[key], kind):
            raise ConfirmError(f"{key} is a {type(discovery[key]).__name__}, not a {kind.__name__}")
    if not discovery["arcs"]:
        raise ConfirmError("no arcs to confirm")
    inputs = discovery["inputs"]
    for number, arc in enumerate(discovery["arcs"]):
        if not isinstance(arc, dict):
            raise ConfirmError(f"arc {number} is no JSON object")
        missing = [key for key in ("pin", "related_pin", "timing_type", "timing_sense", "vectors") if key not in arc]
        if missing:
            raise ConfirmError(f"arc {number} has no {', '.join(missing)}")
        name = f"arc {number} ({arc['related_pin']} -> {arc['pin']})"
        if arc["pin"] not in discovery["outputs"]:
            raise ConfirmError(f"{name}: {arc['pin']} is not an output")
        if arc["related_pin"] not in inputs:
            raise ConfirmError(f"{name}: {arc['related_pin']} is not an input")
        if arc["timing_sense"] not in SENSES:
            raise ConfirmError(f"{name}: unknown timing_sense {arc['timing_sense']!r}")
        if not isinstance(arc["vectors"], list) or not arc["vectors"]:
            raise ConfirmError(f"{name} has no vectors")
        for index, vector in enumerate(arc["vectors"]):
            check_vector(vector, inputs, arc["related_pin"], f"{name} vector {index}")


def check_vector(vector, inputs, related, name):
    if not isinstance(vector, dict):
        raise ConfirmError(f"{name} is no JSON object")
    for key in ("related_edge", "output_edge", "side", "sequence"):
        if key not in vector:
            raise ConfirmError(f"{name} has no {key}")
    for key in ("related_edge", "output_edge"):
        if vector[key] not in EDGES:
            raise ConfirmError(f"{name}: {key} is {vector[key]!r}, not rise or fall")
    sequence = vector["sequence"]
    if not isinstance(sequence, list) or not sequence:
        raise ConfirmError(f"{name} has an empty sequence")
    for step, levels in enumerate(sequence):
        if not isinstance(levels, dict) or sorted(levels) != sorted(inputs):
            raise ConfirmError(f"{name}: sequence step {step} does not set exactly the inputs {', '.join(inputs)}")
        if any(level not in (0, 1) for level in levels.values()):
            raise ConfirmError(f"{name}: sequence step {step} has a level other than 0 or 1")
    last = sequence[-1]
    if not isinstance(vector["side"], dict):
        raise ConfirmError(f"{name}: side is no JSON object")
    for pin, level in vector["side"].items():
        if pin not in inputs or pin == related:
            raise ConfirmError(f"{name}: side pin {pin} is not another input")
        if last[pin] != level:
            raise ConfirmError(f"{name}: side {pin}={level}, but the sequence leaves it at {last[pin]}")
    if last[related] != (0 if vector["related_edge"] == "rise" else 1):
        raise ConfirmError(f"{name}: the sequence leaves {related} at {last[related]}, so it cannot {vector['related_edge']}")


def subckt_ports(text, cell):
    """Port names of a subcircuit in a SPICE file, continuation lines included."""
    card = None
    for line in text.splitlines():
        stripped = line.strip()
        if card is not None:
            if stripped.startswith("+"):
                card += " " + stripped[1:]
                continue
            break
        words = stripped.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            card = stripped
    if card is None:
        raise ConfirmError(f"the kit netlist has no subcircuit {cell}")
    ports = []
    for word in card.split()[2:]:
        if word.lower() == "params:" or "=" in word:
            break
        ports.append(word)
    return ports


def expected_edge(arc, vector):
    """Output direction from the sense, or from the vector where the arc is non_unate."""
    sense = arc["timing_sense"]
    if sense == "positive_unate":
        return vector["related_edge"]
    if sense == "negative_unate":
        return OPPOSITE[vector["related_edge"]]
    if sense == "non_unate":
        return vector["output_edge"]
    raise ConfirmError(f"unknown timing_sense {sense!r}")


def judge(levels, expected, vdd):
    """True when the output starts at one rail and ends at the other in the expected direction."""
    begin, final = (0.0, vdd) if expected == "rise" else (vdd, 0.0)
    margin = RAIL_SHARE * vdd
    return abs(levels["start"] - begin) <= margin and abs(levels["end"] - final) <= margin


def arc_name(arc):
    return f"{arc['related_pin']} -> {arc['pin']} ({arc['timing_type']}, {arc['timing_sense']})"


def side_text(side):
    return ", ".join(f"{pin}={level}" for pin, level in sorted(side.items())) or "none"


def instance_failure(cell, arc, number, vector, expected, levels, vdd):
    begin, final = (0.0, vdd) if expected == "rise" else (vdd, 0.0)
    return (
        f"{cell}: arc {arc_name(arc)}, vector {number} (side {side_text(vector['side'])},"
        f" {arc['related_pin']} {vector['related_edge']}): {arc['pin']} should {expected} from {begin:g} V"
        f" to {final:g} V, but it starts at {levels['start']:.3f} V and ends at {levels['end']:.3f} V"
        f" (least {levels['low']:.3f} V, greatest {levels['high']:.3f} V)"
    )


def arc_decks(discovery, corner, netlist, thresholds, slew, load):
    decks = []
    for index, arc in enumerate(discovery["arcs"]):
        for edge in EDGES:
            numbers = [n for n, vector in enumerate(arc["vectors"]) if expected_edge(arc, vector) == edge]
            if numbers:
                decks.append(arc_deck(discovery, corner, netlist, thresholds, slew, load, index, edge, numbers))
    return decks


def arc_deck(discovery, corner, netlist, thresholds, slew, load, index, edge, numbers):
    cell = discovery["cell"]
    arc = discovery["arcs"][index]
    related = arc["related_pin"]
    loads = {output: load for output in discovery["outputs"]}
    events = []
    for number in numbers:
        vector = arc["vectors"][number]
        events.append(Event(vector["sequence"], related, vector["related_edge"], slew, dict(loads)))
    t_event = event_time(events)
    hold = final_hold(events)
    ramps = [input_ramp(thresholds, event.related_edge, slew) for event in events]
    stop = t_event + max(ramps) + SETTLE_SECONDS + SETTLE_SECONDS_PER_FARAD * load

    instances = []
    measures = []
    start = seconds(t_event)
    end = seconds(stop - 1e-12)
    for k, (event, ramp) in enumerate(zip(events, ramps)):
        instances += instance_lines(
            k, event, cell, discovery["ports"], discovery["inputs"],
            discovery["power"], discovery["ground"], corner, t_event, hold, ramp,
        )
        node = f"v(i{k}_{arc['pin']})"
        measures += [
            f".meas tran start{k} find {node} at={start}",
            f".meas tran end{k} find {node} at={end}",
            f".meas tran low{k} min {node} from={start} to={end}",
            f".meas tran high{k} max {node} from={start} to={end}",
        ]
    title = f"{cell} arc {index} {related}->{arc['pin']} {arc['timing_type']} {edge}"
    text = render(
        "confirm", title=title, section=corner.section, netlist=netlist,
        temperature=f"{corner.temperature:g}", instances="\n".join(instances),
        step=STEP, max_step=MAX_STEP, stop=seconds(stop), measures="\n".join(measures),
    )
    return ArcDeck(title, text, index, edge, numbers)


def read_levels(deck, results):
    """Levels of each vector's instance, keyed by vector number."""
    levels = {}
    for k, number in enumerate(deck.vectors):
        try:
            levels[number] = {name: results[f"{name}{k}"] for name in LEVELS}
        except KeyError as missing:
            raise ConfirmError(f"{deck.title}: no result {missing} for instance {k}") from None
    return levels


def judge_arcs(discovery, decks, results, vdd):
    """Arc entries with every vector's levels and verdict, and the failure messages."""
    cell = discovery["cell"]
    measured = {}
    for deck, values in zip(decks, results):
        for number, levels in read_levels(deck, values).items():
            measured[(deck.arc, number)] = levels

    entries = []
    failures = []
    for index, arc in enumerate(discovery["arcs"]):
        entry = {key: arc[key] for key in ("pin", "related_pin", "timing_type", "timing_sense")}
        entry["vectors"] = []
        entry["failures"] = []
        for number, vector in enumerate(arc["vectors"]):
            expected = expected_edge(arc, vector)
            levels = measured[(index, number)]
            passed = judge(levels, expected, vdd)
            entry["vectors"].append({
                "vector": number, "related_edge": vector["related_edge"], "output_edge": vector["output_edge"],
                "expected": expected, "side": vector["side"], "condition": vector.get("condition", ""),
                **levels, "passed": passed,
            })
            if not passed:
                entry["failures"].append(instance_failure(cell, arc, number, vector, expected, levels, vdd))
        directions = sorted({vector["expected"] for vector in entry["vectors"]})
        if arc["timing_sense"] == "non_unate" and len(directions) < 2:
            sides = "; ".join(side_text(vector["side"]) for vector in arc["vectors"])
            entry["failures"].append(
                f"{cell}: arc {arc_name(arc)}, vectors with side {sides}: every vector expects {arc['pin']}"
                f" to {directions[0]}, but a non_unate arc must move it both ways"
            )
        entry["directions"] = directions
        entry["passed"] = not entry["failures"]
        failures += entry["failures"]
        entries.append(entry)
    return entries, failures


def confirm_cell(build, corner, cell, jobs, kit_lib, thresholds, header, netlist):
    record = {
        "cell": cell, "corner": corner.name, "discovery_sha256": None, "netlist": netlist.name,
        "slew": None, "load": None, "decks": 0, "arcs": [], "failures": [], "passed": False, "stats": None,
    }
    try:
        discovery, record["discovery_sha256"] = read_discovery(build / "discovery" / f"{cell}.json")
        if discovery["cell"] != cell:
            raise ConfirmError(f"the discovery file describes {discovery['cell']}")
        ports = subckt_ports(netlist.read_text(), cell)
        if [port.lower() for port in ports] != [port.lower() for port in discovery["ports"]]:
            raise ConfirmError(
                f"the kit netlist orders the ports {' '.join(ports)}, the discovery {' '.join(discovery['ports'])}"
            )
        indices = cell_indices(kit_lib, cell)
        if "delay" not in indices or "index_2" not in indices["delay"]:
            raise ConfirmError(f"the kit's Liberty {kit_lib.name} has no two-axis delay table for {cell}")
        slew = min(indices["delay"]["index_1"]) * header.units["time"]
        load = min(indices["delay"]["index_2"]) * header.units["capacitance"]
        record["slew"], record["load"] = slew, load
        decks = arc_decks(discovery, corner, str(netlist), thresholds, slew, load)
        record["decks"] = len(decks)
        results, stats = run_decks([Deck(deck.title, deck.text) for deck in decks], jobs=jobs, build=build)
        record["stats"] = vars(stats)
        record["arcs"], record["failures"] = judge_arcs(discovery, decks, results, corner.vdd)
        record["passed"] = not record["failures"]
    except (ConfirmError, LibertyError, MeasurementError, ValueError) as error:
        record["failures"] = [f"{cell}: cannot be confirmed: {error}"]
    except SimulationError as error:
        record["failures"] = [f"{cell}: ngspice failed, so the cell is not confirmed: {error}"]
    return record


def write_record(build, record):
    path = build / "confirm" / record["corner"] / f"{record['cell']}.json"
    write_text(path, json.dumps(record, indent=1, sort_keys=True) + "\n")
    return path


def cell_counts(record):
    vectors = [vector for arc in record["arcs"] for vector in arc["vectors"]]
    passed = sum(vector["passed"] for vector in vectors)
    return {
        "arcs": len(record["arcs"]),
        "directions": sum(len(arc["directions"]) for arc in record["arcs"]),
        "vectors": len(vectors),
        "passed": passed,
        "failed": len(vectors) - passed,
    }


def report_text(records, command, corner, netlist_name):
    lines = [
        f"# Arc confirmation at {corner.name}",
        "",
        f"Generated by `{command}` at the {corner.name} corner ({corner.vdd:g} V, {corner.temperature:g} °C).",
        "",
        f"Every deck includes the kit's SPICE file as shipped ({netlist_name}), not the flattened copy that"
        " recognition read. Each arc and output direction is one deck, with one cell instance for every vector."
        " The related pin ramps with the smallest input transition of the cell's delay tables, and every output"
        " carries the smallest load.",
        "",
        f"An instance passes when its output starts within {RAIL_SHARE:.0%} of VDD of one rail and ends within"
        f" {RAIL_SHARE:.0%} of VDD of the other, in the direction that the timing sense predicts (or that the vector"
        " gives, for a non_unate arc, whose vectors must move the output both ways).",
        "",
        "| cell | arcs | directions | vectors | decks | passed | failed | CPU s | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        counts = cell_counts(record)
        cpu = f"{record['stats']['cpu_seconds']:.1f}" if record["stats"] else "-"
        verdict = "confirmed" if record["passed"] else "failed"
        lines.append(
            f"| {record['cell']} | {counts['arcs']} | {counts['directions']} | {counts['vectors']} | {record['decks']}"
            f" | {counts['passed']} | {counts['failed']} | {cpu} | {verdict} |"
        )

    for record in records:
        lines += ["", f"## {record['cell']}", ""]
        if record["slew"] is not None:
            lines.append(
                f"Input transition {record['slew'] * 1e12:g} ps, load {record['load'] * 1e15:g} fF,"
                f" discovery file SHA-256 `{record['discovery_sha256']}`."
            )
            lines.append("")
        if record["stats"]:
            stats = record["stats"]
            lines.append(
                f"{stats['decks']} decks, {stats['runs']} ngspice runs, {stats['cache_hits']} from the cache,"
                f" {stats['cpu_seconds']:.1f} CPU s, {stats['wall_seconds']:.1f} s wall time."
            )
            lines.append("")
        if record["arcs"]:
            lines += [
                "| arc | timing_type | timing_sense | directions | vectors | passed | failed |",
                "|---|---|---|---|---|---|---|",
            ]
            for arc in record["arcs"]:
                passed = sum(vector["passed"] for vector in arc["vectors"])
                lines.append(
                    f"| {arc['related_pin']} -> {arc['pin']} | {arc['timing_type']} | {arc['timing_sense']}"
                    f" | {', '.join(arc['directions'])} | {len(arc['vectors'])} | {passed}"
                    f" | {len(arc['vectors']) - passed} |"
                )
            lines.append("")
        if record["failures"]:
            lines.append("Failures:")
            lines.append("")
            lines += [f"- {failure}" for failure in record["failures"]]
        else:
            lines.append("Every arc moved its output as its sense predicts.")
    lines.append("")
    return "\n".join(lines)


def confirm_command(cells, corner_name, jobs, build, command):
    build = Path(build)
    corner = kit.corner(corner_name)
    netlist = kit.spice_netlist()
    kit_lib = kit.liberty(corner.name)
    header = read_header(kit_lib)
    thresholds = thresholds_of(header)

    records = []
    for cell in cells:
        record = confirm_cell(build, corner, cell, jobs, kit_lib, thresholds, header, netlist)
        write_record(build, record)
        records.append(record)
        counts = cell_counts(record)
        verdict = "confirmed" if record["passed"] else "FAILED"
        print(f"{cell}: {counts['arcs']} arcs, {counts['vectors']} vectors, {record['decks']} decks, {verdict}")
        for failure in record["failures"]:
            print(failure, file=sys.stderr)

    report = build / "reports" / f"confirm_{corner.name}.md"
    write_text(report, report_text(records, command, corner, netlist.name))
    print(f"wrote {report}")
    return 0 if all(record["passed"] for record in records) else 1
