import json
import math
import sys
import time
from pathlib import Path

from glean import kit
from glean.checks.arcs import ArcsError, evaluate
from glean.context import confirmed_cell
from glean.files import write_text
from glean.liberty.addon import AddonError, add_power
from glean.liberty.header import cell_indices, read_header
from glean.liberty.parse import LibertyError, parse_liberty
from glean.liberty.writer import WriterError, _Writer
from glean.measure.timing import MeasurementError

DELAY_TABLES = ("cell_rise", "cell_fall")
UNIT_NAMES = {
    "time": "time_unit", "voltage": "voltage_unit", "current": "current_unit", "resistance": "pulling_resistance_unit",
    "leakage_power": "leakage_power_unit", "capacitance": "capacitive_load_unit",
}


def _same(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=0.0)


def check_header(seed_path, corner):
    """The seed's header against the kit's: every threshold and unit equal, and the corner's voltage and temperature."""
    try:
        seed = read_header(seed_path)
    except LibertyError as error:
        raise AddonError(f"{seed_path}: {error}") from None
    reference = read_header(kit.liberty(corner.name))
    for name, value in reference.thresholds.items():
        if not _same(seed.thresholds[name], value):
            raise AddonError(f"{seed_path}: {name} is {seed.thresholds[name]:g}, the kit's {value:g}")
    for kind, value in reference.units.items():
        if not _same(seed.units[kind], value):
            raise AddonError(f"{seed_path}: {UNIT_NAMES.get(kind, kind)} is {seed.unit_text[kind]},"
                             f" the kit's {reference.unit_text[kind]}")
    for name, value in (("voltage", corner.vdd), ("temperature", corner.temperature)):
        if not _same(seed.nominal[name], value):
            raise AddonError(f"{seed_path}: nom_{name} is {seed.nominal[name]:g}, corner {corner.name} has {value:g}")
    return reference


def seed_cells(library, cells, seed_path):
    found = {}
    for group in library.subgroups("cell"):
        if group.name in found:
            raise AddonError(f"{seed_path}: cell {group.name} appears twice")
        found[group.name] = group
    if not found:
        raise AddonError(f"{seed_path}: no cell")
    for cell in cells:
        if cell not in found:
            raise AddonError(f"{seed_path}: no cell {cell}")
    return {cell: found[cell] for cell in (cells or sorted(found))}


def seed_arcs(cell, group, discovery, seed_path):
    """Output arcs of a seed cell as (pin, related pin), after checking each against the discovery."""
    ports = set(discovery["ports"]) - {discovery["power"], discovery["ground"]}
    arcs = set()
    for pin in group.subgroups("pin"):
        if pin.name not in ports:
            raise AddonError(f"{seed_path}: cell {cell} pin {pin.name} is not in the netlist")
        for timing in pin.subgroups("timing"):
            if not any(table.type in DELAY_TABLES for table in timing.groups):
                continue
            related = timing.value("related_pin", "")
            timing_type = timing.value("timing_type", "combinational")
            when = timing.value("when", "")
            label = f"cell {cell} arc {related} -> {pin.name} ({timing_type}{f', when {when}' if when else ''})"
            found = [arc for arc in discovery["arcs"]
                     if (arc["pin"], arc["related_pin"], arc["timing_type"]) == (pin.name, related, timing_type)]
            if not found:
                raise AddonError(f"{seed_path}: {label} is not in the discovery")
            if when and not any(_holds(when, arc, vector, label) for arc in found for vector in arc["vectors"]):
                raise AddonError(f"{seed_path}: {label}: no side state of the discovery has that when")
            arcs.add((pin.name, related))
    return arcs


def _holds(when, arc, vector, label):
    levels = {**vector["side"]}
    try:
        value = evaluate(when, levels)
    except ArcsError as error:
        raise AddonError(f"{label}: {error}") from None
    return bool(value)


def power_entries(record):
    """internal_power entries of each pin from a cell's results: output groups, then hidden groups."""
    pins = {}
    for group in record["internal_power"]:
        entry = {key: group[key] for key in ("related_pin", "when", "index_1", "index_2", "rise_power", "fall_power")
                 if key in group}
        pins.setdefault(group["pin"], []).append(entry)
    for group in record["hidden_power"]:
        entry = {key: group[key] for key in ("when", "index_1", "rise_power", "fall_power") if key in group}
        pins.setdefault(group["pin"], []).append(entry)
    return pins


def rendered(header, corner, cells, records, arcs):
    """Template texts and the internal_power texts of each (cell, pin), in the writer's order and format."""
    writer = _Writer(header, corner, "")
    groups = {}
    left = []
    for cell in cells:
        pins = set(records[cell]["pins"])
        for pin, entries in sorted(power_entries(records[cell]).items()):
            texts = []
            for entry in sorted(entries, key=lambda entry: (entry.get("related_pin", ""), entry.get("when", ""))):
                related = entry.get("related_pin", "")
                if related and (pin, related) not in arcs[cell]:
                    left.append((cell, pin, related, entry.get("when", "")))
                    continue
                lines = writer.internal_power(entry, pins, f"cell {cell} pin {pin}")
                texts.append("\n".join(lines) + "\n")
            if texts:
                groups[(cell, pin)] = texts
    templates = []
    for line in writer.templates.lines():
        if not line.startswith("   "):
            if line.startswith("  }"):
                templates[-1] += line + "\n"
                continue
            templates.append("")
        templates[-1] += line + "\n"
    return templates, groups, left


def add_batches(build, corner_name, batches):
    """The add-on's runs, after the timing runs in the corner's runtime.json."""
    path = build / "results" / corner_name / "runtime.json"
    try:
        stats = json.loads(path.read_text())
        stats["batches"] += batches
    except (OSError, ValueError, KeyError, TypeError):
        raise AddonError(f"{path}: no readable run statistics; run glean characterize first") from None
    write_text(path, json.dumps(stats, indent=1) + "\n")


def addon(seed_path, out_path, corner_name, cells, jobs, build=Path("build"), measure=True):
    """Power groups added to a timing-only seed library; returns the summary and the run statistics."""
    from glean.characterize import has_power, measure_power, read_record

    seed_path, out_path = Path(seed_path), Path(out_path)
    corner = kit.corner(corner_name)
    try:
        seed_text = seed_path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AddonError(f"{seed_path}: cannot be read ({error})") from None
    try:
        library = parse_liberty(seed_text)
    except LibertyError as error:
        raise AddonError(f"{seed_path}: {str(error).splitlines()[0] if str(error) else 'garbled Liberty'}") from None
    header = check_header(seed_path, corner)
    groups = seed_cells(library, cells, seed_path)
    kit_lib = kit.liberty(corner_name)

    arcs = {}
    for cell, group in groups.items():
        try:
            cell_indices(kit_lib, cell)
        except LibertyError:
            raise AddonError(f"{seed_path}: cell {cell} is not in the kit's library {kit_lib.name}") from None
        discovery, _ = confirmed_cell(build, corner_name, cell)
        arcs[cell] = seed_arcs(cell, group, discovery, seed_path)

    # power results of earlier runs are kept, and the others measured
    records = {cell: read_record(build, corner_name, cell) for cell in groups}
    lacking = [cell for cell, record in records.items() if not has_power(record)]
    batches = []
    started = time.time()
    if lacking:
        if not measure:
            raise AddonError(f"no power results for {', '.join(lacking)}; run glean addon first")
        measured, batches = measure_power(lacking, corner_name, jobs, build)
        records.update(measured)

    if batches:
        add_batches(build, corner_name, batches)
    try:
        templates, texts, left = rendered(header, corner, list(groups), records, arcs)
    except WriterError as error:
        raise AddonError(str(error)) from None
    out_text, summary = add_power(seed_text, templates, texts, str(seed_path))
    summary["left"] = left
    summary["seed_bytes"] = len(seed_text.encode())
    summary["out_bytes"] = len(out_text.encode())
    summary["cells"] = list(groups)

    write_text(out_path, out_text)
    return summary, batches, time.time() - started


def addon_command(seed, out, corner_name, cells, jobs, build, measure=True):
    from glean.kit import KitError
    from glean.spice.runner import SimulationError

    try:
        summary, batches, wall = addon(seed, out, corner_name, cells, jobs, build, measure)
    except (AddonError, KitError, MeasurementError, SimulationError, WriterError) as error:
        print(f"addon: {error}", file=sys.stderr)
        return 1
    for cell in summary["cells"]:
        added = sum(1 for entry in summary["added"] if entry[0] == cell)
        kept = [entry for entry in summary["kept"] if entry[0] == cell]
        print(f"{cell}: {added} internal_power groups added, {len(kept)} kept")
        for _, pin, related, when in kept:
            print(f"  kept: pin {pin} related_pin {related or '-'} when {when or '-'}")
        for _, pin, related, when in (entry for entry in summary["left"] if entry[0] == cell):
            print(f"  not in the seed: pin {pin} related_pin {related} when {when or '-'}")
    print(f"templates: {len(summary['templates_added'])} added, {len(summary['templates_kept'])} kept")
    runs = sum(batch["runs"] for batch in batches)
    cpu = sum(batch["cpu_seconds"] for batch in batches)
    print(f"wrote {out}: {summary['out_bytes']} bytes from a seed of {summary['seed_bytes']}"
          f" ({runs} ngspice runs, {cpu:.0f} CPU s)")
    return 0
