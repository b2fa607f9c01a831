import json
from pathlib import Path

from glean import kit
from glean.liberty.header import read_header
from glean.measure.timing import MeasurementError, Thresholds


def thresholds_of(header):
    if float(header.thresholds.get("slew_derate_from_library", 1.0)) != 1.0:
        raise MeasurementError("only slew_derate_from_library 1 is supported")
    names = {
        "input_rise": "input_threshold_pct_rise", "input_fall": "input_threshold_pct_fall",
        "output_rise": "output_threshold_pct_rise", "output_fall": "output_threshold_pct_fall",
        "slew_lower_rise": "slew_lower_threshold_pct_rise", "slew_upper_rise": "slew_upper_threshold_pct_rise",
        "slew_lower_fall": "slew_lower_threshold_pct_fall", "slew_upper_fall": "slew_upper_threshold_pct_fall",
    }
    return Thresholds(**{key: float(header.thresholds[attribute]) for key, attribute in names.items()})


def load_discovery(build, cell):
    from glean.recognition import RecognitionError, read_discovery

    try:
        return read_discovery(build / "discovery" / f"{cell}.json")
    except RecognitionError as error:
        raise MeasurementError(f"{cell}: {error}") from None


def require_confirmation(build, corner_name, cell, digest):
    path = build / "confirm" / corner_name / f"{cell}.json"
    if not path.exists():
        raise MeasurementError(f"{cell}: no confirmation record {path}; run glean confirm --corner {corner_name} first")
    try:
        record = json.loads(path.read_text())
        passed, recorded = record["passed"], record["discovery_sha256"]
    except (ValueError, KeyError, TypeError):
        raise MeasurementError(f"{cell}: garbled confirmation record {path}") from None
    if record.get("cell") != cell or record.get("corner") != corner_name:
        raise MeasurementError(f"{cell}: the confirmation record {path} is for another cell or corner")
    if passed is not True:
        raise MeasurementError(f"{cell}: arc confirmation failed at {corner_name} (see {path})")
    if recorded != digest:
        raise MeasurementError(f"{cell}: its discovery file has changed since its arcs were confirmed at {corner_name}")


def corner_setup(corner_name):
    """The corner, the kit's Liberty for it, its header, thresholds and time and capacitance units."""
    corner = kit.corner(corner_name)
    kit_lib = kit.liberty(corner_name)
    header = read_header(kit_lib)
    return corner, kit_lib, header, thresholds_of(header), header.units["time"], header.units["capacitance"]


def confirmed_cell(build, corner_name, cell):
    """A cell's discovery and flat netlist, once its arcs are confirmed at the corner."""
    discovery, digest = load_discovery(build, cell)
    require_confirmation(build, corner_name, cell, digest)
    netlist = (build / "netlists" / f"{cell}.spice").resolve()
    if not netlist.exists():
        raise MeasurementError(f"{cell}: no flat netlist {netlist}")
    return discovery, netlist
