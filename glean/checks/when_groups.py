import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from glean.liberty.header import cell_tables
from glean.liberty.table import lookup

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "when_groups.tcl"
CELL = "sg13g2_dfrbp_2"
RELATED = "RESET_B"
PINS = ("Q", "Q_N")
PLAIN = ""
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")


class StaOutputError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    delay: float
    slew: float


@dataclass(frozen=True)
class DcalcBlock:
    header: str
    delay: float
    slew: float


@dataclass(frozen=True)
class PathPin:
    capacitance: float
    slew: float
    delay: float


def run_script(liberty):
    """Output of sta/when_groups.tcl on one library."""
    command = ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    result = subprocess.run(command, env={**os.environ, "LIBERTY": str(liberty)},
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(Error|Warning)", output, re.M):
        raise StaOutputError(f"sta on {liberty} exited with {result.returncode}: {output.strip()[-500:]}")
    return result.stdout


def section(text, *key):
    label = " ".join(key)
    found = re.findall(rf"^begin {re.escape(label)}\n(.*?)^end {re.escape(label)}$", text, re.M | re.S)
    if len(found) != 1:
        raise StaOutputError(f"{len(found)} sections {label!r}, expected one")
    return found[0]


def one_number(text, pattern, label):
    found = re.findall(pattern.replace("NUMBER", f"({NUMBER})"), text, re.M)
    if len(found) != 1:
        raise StaOutputError(f"{len(found)} lines of {label}, expected one")
    return float(found[0])


def point(text):
    """Input transition on RESET_B and load on each output that the script sets."""
    match = re.search(rf"^point transition ({NUMBER}) load Q ({NUMBER}) load Q_N ({NUMBER})$", text, re.M)
    if match is None:
        raise StaOutputError("the script printed no point line")
    transition, load_q, load_q_n = (float(value) for value in match.groups())
    return transition, {"Q": load_q, "Q_N": load_q_n}


def dcalc_blocks(text, pin):
    blocks = [block for block in re.split(r"^\.{10,}$", section(text, "dcalc", pin), flags=re.M)
              if block.strip()]
    if not blocks:
        raise StaOutputError(f"report_dcalc to {pin} printed no arc")
    found = []
    for block in blocks:
        if not re.search(rf"^{RELATED} [v^] -> {pin} [v^]$", block, re.M):
            raise StaOutputError(f"a report_dcalc block to {pin} names no {RELATED} arc")
        header = block.split("P = ")[0].strip()
        found.append(DcalcBlock(header, one_number(block, r"^Delay = NUMBER$", "Delay"),
                                one_number(block, r"^Slew = NUMBER$", "Slew")))
    return found


def path_pin(text, pin, delay):
    """Capacitance, slew and delay of the cell's output pin on the path report_checks printed."""
    report = section(text, "checks", pin, delay)
    if not re.search(rf"^Path Type: {delay}$", report, re.M):
        raise StaOutputError(f"report_checks to {pin} printed no {delay} path")
    row = re.findall(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}\s+[v^] u0/{pin} \(", report, re.M)
    if len(row) != 1:
        raise StaOutputError(f"{len(row)} rows for u0/{pin} in the {delay} path, expected one")
    return PathPin(*(float(value) for value in row[0]))


def group_lookups(liberty, pin, transition, load):
    """Delay and slew of every RESET_B timing group of a pin at one point, by when (empty for none)."""
    tables = {}
    for table in cell_tables(liberty, CELL, DELAY_TABLES + SLEW_TABLES):
        if table["pin"] == pin and table["related_pin"] == RELATED:
            kind = "delay" if table["table"] in DELAY_TABLES else "slew"
            value = lookup(table["index_1"], table["index_2"], table["values"], transition, load)
            tables.setdefault(table["when"], {})[kind] = value
    if not tables or any(set(entry) != {"delay", "slew"} for entry in tables.values()):
        raise StaOutputError(f"{liberty}: {pin} lacks a delay or slew table for {RELATED}")
    return {when: Timing(entry["delay"], entry["slew"]) for when, entry in tables.items()}
