import argparse
import os
import sys
import time
from pathlib import Path

from glean.files import write_text
from glean.kit import CORNERS

DEFAULT_CELLS = [
    "sg13g2_dfrbp_2", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1", "sg13g2_sdfrbpq_1", "sg13g2_lgcp_1", "sg13g2_dlhq_1",
]
CELLS_HELP = f"cells to take (default: all six, {', '.join(DEFAULT_CELLS)})"
# of the corners that the kit ships, those that Glean builds so far
BUILT_CORNERS = ("tt",)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # a usage error is one line, as every other refusal, and writes nothing
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def worker_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def add_corner(parser):
    parser.add_argument("--corner", default="tt", choices=list(CORNERS),
                        help=f"a corner of the kit (built so far: {', '.join(BUILT_CORNERS)})")


def add_jobs(parser):
    parser.add_argument("-j", "--jobs", type=worker_count, default=os.cpu_count() or 1,
                        help="ngspice worker processes, at least 1 (default: the number of cores)")


def user_errors():
    """Errors of Glean's own checks and of the kit and its inputs, which end a command with one line."""
    from glean.checks.arcs import ArcsError
    from glean.checks.confirm import ConfirmError
    from glean.checks.dcalc import DcalcError
    from glean.checks.kit_power import KitPowerError
    from glean.checks.mapping import MappingError
    from glean.checks.pending import PendingError
    from glean.kit import KitError
    from glean.liberty.addon import AddonError
    from glean.liberty.parse import LibertyError
    from glean.liberty.splice import SpliceError
    from glean.liberty.table import TableError
    from glean.liberty.writer import WriterError
    from glean.logic import LogicError
    from glean.measure.timing import MeasurementError
    from glean.netlist import NetlistError
    from glean.recognition.switch import RecognitionError
    from glean.reports import ReportError
    from glean.spice.ngspice import SimulationError

    return (
        ArcsError, ConfirmError, DcalcError, KitPowerError, MappingError, PendingError, KitError, AddonError,
        LibertyError, SpliceError, TableError, WriterError, LogicError, MeasurementError, NetlistError, RecognitionError,
        ReportError, SimulationError, OSError,
    )


def library_paths(build, corner):
    name = f"glean_sg13g2_{corner}.lib"
    return build / "lib" / corner / "timing" / name, build / "lib" / corner / name


def command_discover(args):
    from glean import kit
    from glean.recognition import discover_command

    netlist = Path(args.netlist) if args.netlist else kit.spice_netlist()
    if args.kit_lib:
        from glean.checks.arcs import discover_and_compare

        return discover_and_compare(netlist, args.cells or DEFAULT_CELLS, args.build, args.kit_lib)
    return discover_command(netlist, args.cells or DEFAULT_CELLS, args.build)


def command_confirm(args):
    from glean.checks.confirm import confirm_command

    cells = args.cells or DEFAULT_CELLS
    build = "" if args.build == Path("build") else f" --build {args.build}"
    command = f"glean{build} confirm --corner {args.corner} -j {args.jobs} {' '.join(cells)}"
    return confirm_command(cells, args.corner, args.jobs, args.build, command)


def write_timing_library(build, corner_name, records, constraints, run):
    from glean import kit
    from glean.constrain import constraint_groups
    from glean.liberty.header import read_header
    from glean.liberty.writer import write_library

    header = read_header(kit.liberty(corner_name))
    timing_path, _ = library_paths(build, corner_name)
    timing_path.parent.mkdir(parents=True, exist_ok=True)
    keys = ("cell", "area", "pins", "group", "leakage", "cell_leakage_power", "timing", "clock_gating_integrated_cell")
    cells_out = []
    for record in records:
        cell = {key: record[key] for key in keys if key in record}
        cell["timing"] = [
            {key: value for key, value in group.items() if key not in ("screening", "centres", "split")} for group in record["timing"]
        ] + constraint_groups(constraints[record["cell"]])
        cells_out.append(cell)
    return write_library(header, kit.corner(corner_name), cells_out, timing_path, run)


def command_characterize(args):
    from glean.characterize import characterize
    from glean.constrain import add_to_runtime, constrain

    cells = args.cells or DEFAULT_CELLS
    records, _ = characterize(cells, args.corner, args.jobs, args.build, args.every_centre, args.run_name)
    started = time.time()
    constraints, stats = constrain(cells, args.corner, args.jobs, args.build)
    add_to_runtime(args.build, args.corner, stats, time.time() - started)
    timing_path = write_timing_library(
        args.build, args.corner, records, {record["cell"]: record for record in constraints}, args.run_name,
    )
    for record in records:
        for miss in record["left_out"]:
            when = f" when {miss['when']}" if miss["when"] else ""
            print(
                f"left out: {record['cell']} {miss['related_pin']}->{miss['pin']}{when}, {miss['edge']} {miss['table']}"
                f" at slew {miss['slew'] * 1e12:.1f} ps, load {miss['load'] * 1e15:.1f} fF: the table gives"
                f" {miss['interpolated'] * 1e12:.1f} ps, ngspice {miss['simulated'] * 1e12:.1f} ps"
            )
    for record in constraints:
        for table in record["tables"]:
            miss = table["left_out"]
            if miss:
                slews = f"{miss['constrained_slew'] * 1e12:.1f}" + (
                    "" if miss["related_slew"] is None else f", {miss['related_slew'] * 1e12:.1f}")
                print(
                    f"left out: {record['cell']} {table['pin']} {table['timing_type']} {table['related_pin']}"
                    f" {table['edge']} at {slews} ps: the table gives {miss['interpolated'] * 1e12:.1f} ps, ngspice"
                    f" needs {miss['needed'] * 1e12:.1f} ps ({miss['error']:+.2f} times the bound)"
                )
    print(f"wrote {timing_path}")
    return 0


def command_write(args):
    import json

    from glean.addon import addon_command
    from glean.liberty.writer import WriterError

    cells = args.cells or DEFAULT_CELLS
    folder = args.build / "results" / args.corner
    try:
        records = [json.loads((folder / f"{cell}.json").read_text()) for cell in cells]
        constraints = {cell: json.loads((folder / f"{cell}.constraints.json").read_text()) for cell in cells}
        run = json.loads((folder / "runtime.json").read_text())["run"]
    except (ValueError, KeyError, TypeError) as error:
        raise WriterError(f"garbled results in {folder}: {error}") from None
    timing_path = write_timing_library(args.build, args.corner, records, constraints, run)
    print(f"wrote {timing_path}")
    _, final_path = library_paths(args.build, args.corner)
    return addon_command(timing_path, final_path, args.corner, [], 1, args.build, measure=False)


def command_addon(args):
    from glean.addon import addon_command

    return addon_command(args.seed, args.output, args.corner, args.cells, args.jobs, args.build)


def command_check_addon(args):
    from glean.liberty.addon import AddonError, check_addon

    try:
        seed_text = args.seed.read_text()
        out_text = args.output.read_text()
    except UnicodeDecodeError as error:
        raise AddonError(f"{args.seed} or {args.output} is not text: {error}") from None
    counts = check_addon(seed_text, out_text, str(args.seed), str(args.output))
    print(f"check addon: {args.output} is {args.seed} with {counts['inserted_groups']} groups inserted"
          f" ({counts['templates']} power_lut_template, {counts['internal_power']} internal_power);"
          f" {counts['unchanged_bytes']} bytes unchanged, {counts['out_bytes']} bytes in all")
    return 0


def command_hidden(args):
    from glean.characterize import hidden_again

    cells = args.cells or DEFAULT_CELLS
    batches = hidden_again(cells, args.corner, args.jobs, args.build)
    runs = sum(batch["runs"] for batch in batches)
    cpu = sum(batch["cpu_seconds"] for batch in batches)
    print(f"hidden power of {', '.join(cells)} measured again: {runs} runs, {cpu:.0f} CPU s")
    return 0


def command_constrain(args):
    from glean.constrain import constrain

    records, stats = constrain(args.cells or DEFAULT_CELLS, args.corner, args.jobs, args.build)
    for record in records:
        print(f"{record['cell']}: {len(record['tables'])} constraint tables")
    print(f"{stats.runs} runs, {stats.cache_hits} cached, {stats.cpu_seconds:.0f} CPU s")
    return 0


def command_report(args):
    from glean.reports import check_report, runtime_report, timing_report

    from glean.reports import ReportError

    make = {"runtime": runtime_report, "timing": timing_report, "check": check_report}[args.kind]
    try:
        text = make(args.build, args.corner)
    except ValueError as error:
        raise ReportError(str(error)) from None
    out = args.build / "reports" / f"{args.kind}_{args.corner}.md"
    write_text(out, text)
    print(text, end="")
    return 0


def command_compare(args):
    from glean.checks.arcs import compare_command

    return compare_command(args.build, args.kit_lib, args.cells)


def command_compare_power(args):
    from glean.checks.kit_power import compare_power

    cells = args.cells or DEFAULT_CELLS
    build = "" if args.build == Path("build") else f" --build {args.build}"
    library = f" --library {args.library}" if args.library else ""
    kit_lib = f" --kit-lib {args.kit_lib}" if args.kit_lib else ""
    reason = " --reason" if args.reason else ""
    command = f"glean{build} compare power --corner {args.corner}{library}{kit_lib}{reason} {' '.join(cells)}"
    return compare_power(cells, args.corner, args.build, args.library, args.kit_lib, command, args.reason)


def command_check(args):
    from glean.checks.constraints import check_constraints

    cells = args.cells or DEFAULT_CELLS
    build = "" if args.build == Path("build") else f" --build {args.build}"
    library = f" --library {args.library}" if args.library else ""
    command = f"glean{build} check constraints --corner {args.corner}{library} {' '.join(cells)}"
    return check_constraints(cells, args.corner, args.jobs, args.build, args.pending, command, args.library)


def command_check_power(args):
    from glean.checks.power import check_power

    cells = args.cells or DEFAULT_CELLS
    build = "" if args.build == Path("build") else f" --build {args.build}"
    library = f" --library {args.library}" if args.library else ""
    pending = "" if args.pending == Path("signoff/pending") else f" --pending {args.pending}"
    command = f"glean{build} check power --corner {args.corner}{library}{pending} {' '.join(cells)}"
    return check_power(cells, args.corner, args.jobs, args.build, args.pending, command, args.library)


def command_map(args):
    from glean.checks.mapping import map_counter

    _, library = library_paths(args.build, args.corner)
    mapping = map_counter(args.library or library, args.build / "synth" / args.corner)
    width = max(len(name) for name in [*mapping.counts, "total"])
    for name, count in sorted(mapping.counts.items()):
        print(f"{name:<{width}}  {count}")
    print(f"{'total':<{width}}  {mapping.total}")
    print(f"wrote {mapping.netlist}")
    return 0


def command_check_dcalc(args):
    from glean.checks.dcalc import dcalc_command

    build = "" if args.build == Path("build") else f" --build {args.build}"
    library = f" --library {args.library}" if args.library else ""
    command = f"glean{build} check dcalc --corner {args.corner}{library}"
    return dcalc_command(args.corner, args.build, args.library, command)


def command_splice(args):
    from glean.liberty.splice import splice_files

    out = splice_files(args.committed, args.fresh, args.output, args.cells)
    print(f"wrote {out} with {', '.join(sorted(args.cells))} from {args.fresh}")
    return 0


def command_pending(args):
    from glean.checks.pending import pending_command

    return pending_command(args.path, args.library, args.results)


def main(argv=None):
    parser = Parser(prog="glean")
    parser.add_argument("--build", type=Path, default=Path("build"))
    commands = parser.add_subparsers(dest="command", required=True)

    discover = commands.add_parser("discover", help="import and recognition")
    discover.add_argument("--netlist", help="SPICE file (default: the kit's standard cells)")
    discover.add_argument("--kit-lib", type=Path, help="Liberty file to compare each cell's arcs with")
    discover.add_argument("cells", nargs="*", help=CELLS_HELP)
    discover.set_defaults(run=command_discover)

    confirm = commands.add_parser("confirm", help="arc confirmation in ngspice at a corner")
    add_corner(confirm)
    add_jobs(confirm)
    confirm.add_argument("cells", nargs="*", help=CELLS_HELP)
    confirm.set_defaults(run=command_confirm)

    characterize = commands.add_parser("characterize", help="timing runs and the timing library")
    add_corner(characterize)
    add_jobs(characterize)
    characterize.add_argument(
        "--every-centre", action="store_true",
        help="check interpolation at the centre of every grid cell, not only along the first load and last slew interval",
    )
    characterize.add_argument("--run", dest="run_name", default="glean characterize",
                              help="the run that the library's comment names")
    characterize.add_argument("cells", nargs="*", help=CELLS_HELP)
    characterize.set_defaults(run=command_characterize)

    constrain = commands.add_parser("constrain", help="setup, hold, recovery, removal, pulse width and non_seq tables")
    add_corner(constrain)
    add_jobs(constrain)
    constrain.add_argument("cells", nargs="*", help=CELLS_HELP)
    constrain.set_defaults(run=command_constrain)

    hidden = commands.add_parser("hidden", help="hidden power of characterised cells again, into their results")
    add_corner(hidden)
    add_jobs(hidden)
    hidden.add_argument("cells", nargs="*", help=CELLS_HELP)
    hidden.set_defaults(run=command_hidden)

    addon = commands.add_parser("addon", help="power groups added to a timing-only library that Glean wrote")
    add_corner(addon)
    add_jobs(addon)
    addon.add_argument("seed", type=Path, help="the timing-only library")
    addon.add_argument("-o", "--output", type=Path, required=True, help="the library with power")
    addon.add_argument("cells", nargs="*", help="cells of the seed to add power to (default: all)")
    addon.set_defaults(run=command_addon)

    write = commands.add_parser("write", help="the timing library and the library with power from the results alone")
    add_corner(write)
    write.add_argument("cells", nargs="*", help=CELLS_HELP)
    write.set_defaults(run=command_write)

    report = commands.add_parser("report", help="short reports from the last build")
    report.add_argument("kind", choices=["runtime", "timing", "check"])
    add_corner(report)
    report.set_defaults(run=command_report)

    compare = commands.add_parser("compare", help="comparisons with the kit's Liberty")
    kinds = compare.add_subparsers(dest="kind", required=True)
    arcs = kinds.add_parser("arcs", help="arc sets and groups of the discovery files against the kit")
    arcs.add_argument("--kit-lib", type=Path, help="Liberty file (default: the kit's typical library)")
    arcs.add_argument("cells", nargs="*", help=CELLS_HELP)
    arcs.set_defaults(run=command_compare)
    kit_power = kinds.add_parser("power", help="internal_power tables against the kit's at its index points")
    add_corner(kit_power)
    kit_power.add_argument("--library", type=Path,
                           help="the library to compare (default: build/lib/CORNER/glean_sg13g2_CORNER.lib)")
    kit_power.add_argument("--kit-lib", type=Path, help="Liberty file (default: the kit's library of the corner)")
    kit_power.add_argument("--reason", action="store_true",
                           help="run one ngspice deck that measures why the errors spread")
    kit_power.add_argument("cells", nargs="*", help=CELLS_HELP)
    kit_power.set_defaults(run=command_compare_power)

    check = commands.add_parser("check", help="Glean's own checks against direct runs")
    checks = check.add_subparsers(dest="kind", required=True)
    constraints = checks.add_parser("constraints", help="each constraint table at one point, at its value and 5 ps inside")
    add_corner(constraints)
    add_jobs(constraints)
    constraints.add_argument("--pending", type=Path, default=Path("signoff/pending"),
                             help="the list whose project:constraint-check rows name known misses")
    constraints.add_argument("--library", type=Path,
                             help="the library to check (default: build/lib/CORNER/glean_sg13g2_CORNER.lib)")
    constraints.add_argument("cells", nargs="*", help=CELLS_HELP)
    constraints.set_defaults(run=command_check)
    power = checks.add_parser("power", help="each internal_power table at two points off the grid against direct runs"
                              " of every state its when holds, and tables whose whens hold one state against each other")
    add_corner(power)
    add_jobs(power)
    power.add_argument("--pending", type=Path, default=Path("signoff/pending"),
                       help="the list whose project:power-check rows name known misses")
    power.add_argument("--library", type=Path,
                       help="the library to check (default: build/lib/CORNER/glean_sg13g2_CORNER.lib)")
    power.add_argument("cells", nargs="*", help=CELLS_HELP)
    power.set_defaults(run=command_check_power)

    dcalc = checks.add_parser("dcalc", help="report_dcalc in OpenSTA on every timing group against Glean's own lookup")
    add_corner(dcalc)
    dcalc.add_argument("--library", type=Path,
                       help="the library to check (default: build/lib/CORNER/glean_sg13g2_CORNER.lib)")
    dcalc.set_defaults(run=command_check_dcalc)

    check_addon = checks.add_parser("addon", help="a library with power against its seed: whole power groups inserted, every other byte kept")
    check_addon.add_argument("seed", type=Path)
    check_addon.add_argument("output", type=Path)
    check_addon.set_defaults(run=command_check_addon)

    mapping = commands.add_parser("map", help="the counter mapped by Yosys onto the library alone, and its cell counts")
    add_corner(mapping)
    mapping.add_argument("--library", type=Path,
                         help="the library to map onto (default: build/lib/CORNER/glean_sg13g2_CORNER.lib)")
    mapping.set_defaults(run=command_map)

    splice = commands.add_parser("splice", help="fresh cells in place of their groups in a committed library")
    splice.add_argument("committed", type=Path, help="the committed library")
    splice.add_argument("fresh", type=Path, help="the library that holds the fresh cells")
    splice.add_argument("-o", "--output", type=Path, required=True, help="the spliced library (may be the fresh one)")
    splice.add_argument("cells", nargs="+")
    splice.set_defaults(run=command_splice)

    pending = commands.add_parser("pending", help="print the pending list and reject gate rows")
    pending.add_argument("path", type=Path)
    pending.add_argument("--library", type=Path,
                         help="a library that must lack every timing group the list holds as left out")
    pending.add_argument("--results", type=Path,
                         help="a folder of characterisation results whose left-out groups the list must hold")
    pending.set_defaults(run=command_pending)

    # cells may follow -o OUT of glean addon, as in glean addon SEED -o OUT CELL...
    args, extra = parser.parse_known_args(argv)
    if extra:
        if args.command != "addon" or any(item.startswith("-") for item in extra):
            parser.error(f"unrecognized arguments: {' '.join(extra)}")
        args.cells += extra
    label = " ".join(part for part in (args.command, getattr(args, "kind", None)) if part)
    corner = getattr(args, "corner", None)
    if corner is not None and corner not in BUILT_CORNERS:
        print(f"glean {label}: corner {corner} is not built yet (only {', '.join(BUILT_CORNERS)})", file=sys.stderr)
        return 2
    try:
        return args.run(args)
    except Exception as error:
        if not isinstance(error, user_errors()):
            raise
        if isinstance(error, OSError) and error.filename:
            text = f"{error.filename}: {error.strerror}"
        else:
            text = (str(error).strip().splitlines() or [type(error).__name__])[0]
        print(f"glean {label}: {text}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
