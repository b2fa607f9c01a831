import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from glean.spice.ngspice import (
    FACTOR, LARGEST_LIMIT, POINTS_PER_CORNER, Output, SimulationError, measure_names, point_limit, read_measures,
    spice_number,
)

CASES = Path(__file__).parent / "cases"

DECK = """* two measurements
v1 in 0 1
.meas tran Cross when v(out)=0.5
+ rise=1
.MEASURE tran peak max v(out)
* .meas tran commented max v(out)
.end
"""


def output(*lines):
    return Output([(stream, text) for stream, text in lines])


def test_measure_names_joins_continuations_and_skips_comments():
    assert measure_names(DECK) == ["cross", "peak"]


def test_measure_names_rejects_a_repeated_name():
    with pytest.raises(SimulationError, match="peak"):
        measure_names(DECK + ".meas tran PEAK min v(out)\n")


def test_read_measures_skips_other_lines():
    printed = output(
        ("stdout", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"),
        ("stdout", "cross                                     0.5"),
        ("stderr", "peak = 2.0"),
        ("stdout", "Measurements for Transient Analysis"),
        ("stdout", "cross               =   1.693642302178e-09"),
        ("stdout", "peak                =  9.998765e-01 at=  6.000000e-09"),
    )
    assert read_measures(printed, ["cross", "peak"], "rc") == {"cross": 1.693642302178e-09, "peak": 0.9998765}


def test_read_measures_names_a_failed_measurement():
    printed = output(
        ("stdout", "Measurements for Transient Analysis"),
        ("stderr", "out of interval"),
        ("stderr", ".meas tran cross when v(out)=2 rise=1 failed!"),
        ("stdout", "peak                =  9.998765e-01 at=  6.000000e-09"),
    )
    with pytest.raises(SimulationError, match="rc: measurement cross failed"):
        read_measures(printed, ["cross", "peak"], "rc")


def test_read_measures_gives_none_for_a_failed_optional_measurement():
    printed = output(
        ("stdout", "Measurements for Transient Analysis"),
        ("stderr", ".meas tran may_i0_q_10_1 when v(i0_q)=0.12 cross=1 td=3020.0000p failed!"),
        ("stdout", "peak                =  9.998765e-01 at=  6.000000e-09"),
    )
    assert read_measures(printed, ["may_i0_q_10_1", "peak"], "held") == {"may_i0_q_10_1": None, "peak": 0.9998765}
    assert printed.errors() == []


def test_an_optional_measurement_that_prints_nothing_is_no_missing_crossing():
    # an aborted transient prints no measurement lines at all, which must not read as "no crossing"
    printed = output(
        ("stderr", "doAnalyses: TRAN:  Timestep too small; time = 3.0895e-09, timestep = 1.25e-22: trouble with node vss#branch"),
        ("stdout", "peak                =  9.998765e-01 at=  6.000000e-09"),
    )
    with pytest.raises(SimulationError, match="measurement may_i0_q_10_1 gave no result"):
        read_measures(printed, ["may_i0_q_10_1", "peak"], "aborted")
    assert printed.errors()


def test_read_measures_names_only_the_failed_plain_measurement():
    printed = output(
        ("stdout", "Measurements for Transient Analysis"),
        ("stderr", ".meas tran may_i0_q_10_1 when v(i0_q)=0.12 cross=1 td=3020.0000p failed!"),
        ("stderr", ".meas tran end_i0_q find v(i0_q) at=6302.3333p failed!"),
    )
    with pytest.raises(SimulationError, match="^held: measurement end_i0_q failed\n") as error:
        read_measures(printed, ["may_i0_q_10_1", "end_i0_q"], "held")
    assert "measurement may_i0_q_10_1" not in str(error.value)
    assert printed.errors() == [".meas tran end_i0_q find v(i0_q) at=6302.3333p failed!"]

def test_read_measures_rejects_a_missing_result():
    printed = output(("stdout", "Measurements for Transient Analysis"), ("stdout", "peak = 1.0"))
    with pytest.raises(SimulationError, match="measurement cross gave no result"):
        read_measures(printed, ["cross", "peak"], "rc")


def test_read_measures_rejects_a_repeated_result():
    printed = output(("stdout", "peak = 1.0"), ("stdout", "PEAK = 2.0"))
    with pytest.raises(SimulationError, match="peak gave 2 results"):
        read_measures(printed, ["peak"], "rc")


@pytest.mark.parametrize("value", ["failed", "nan", "inf", "1.0e-9x"])
def test_read_measures_rejects_a_garbled_value(value):
    printed = output(("stdout", "Measurements for Transient Analysis"), ("stdout", f"peak = {value}"))
    with pytest.raises(SimulationError, match="peak gave"):
        read_measures(printed, ["peak"], "rc")


def test_error_lines_are_told_from_recoverable_warnings():
    printed = output(
        ("stderr", "Warning: Dynamic gmin stepping failed"),
        ("stderr", "Warning: singular matrix:  check nodes out and v1#branch"),
        ("stdout", "Note: Transient op finished successfully"),
        ("stdout", "doAnalyses: TRAN:  Timestep too small; time = 1e-09"),
        ("stderr", "Error: unknown subckt: x1 in 0 nokit_cell"),
    )
    assert printed.errors() == [
        "Error: unknown subckt: x1 in 0 nokit_cell",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    ]


def start_session(folder: str, spiceinit: str) -> str:
    from glean.spice.ngspice import Session

    try:
        Session(Path(folder), Path(spiceinit))
    except SimulationError as error:
        return str(error)
    return "started"


def test_session_start_up_fails_on_a_bad_spiceinit(tmp_path):
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("osdi 'nokit_models.osdi'\n")
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        message = pool.submit(start_session, str(tmp_path / "run"), str(spiceinit)).result()
    assert message.startswith("ngspice start-up failed")
    assert "nokit_models.osdi" in message


def limit(text: str) -> int:
    return point_limit(f"* limit\nr1 a 0 1k\n{text}\n.end\n", "limit")


@pytest.mark.parametrize(
    "text, value",
    [("10p", 10e-12), ("1.5n", 1.5e-9), ("1m", 1e-3), ("20u", 20e-6), ("1MEG", 1e6), ("2mil", 50.8e-6),
     ("10ps", 10e-12), ("1e-9", 1e-9), (".5", 0.5), ("3", 3.0)],
)
def test_spice_number_reads_scale_suffixes(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["", "p", "1x", "1nn", "1..2", "{tstop}"])
def test_spice_number_rejects_a_garbled_value(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_point_limit_scales_the_largest_step():
    assert limit(".tran 10p 10n 0 100p") == FACTOR * 100
    assert limit(".TRAN 10p\n+ 10n\n+ 0 100p uic") == FACTOR * 100


def test_point_limit_takes_the_smaller_default_step():
    # the step is the smaller in the first, a fiftieth of the span in the second
    assert limit(".tran 100p 10n") == FACTOR * 100
    assert limit(".tran 1n 30n 10n") == FACTOR * 75


def test_point_limit_counts_every_pwl_corner():
    sources = "va a 0 pwl(0 0 10p 1.2 20p 0)\nvb b 0 PWL(0,0, 1n,1)\n+ r=0"
    assert limit(f"{sources}\n.tran 10p 10n 0 100p") == FACTOR * (100 + POINTS_PER_CORNER * 5)


def test_point_limit_counts_dc_sweep_points():
    assert limit(".dc vsweep 0 1 1") == FACTOR * 2
    assert limit(".dc va 0 1 0.25 vb 2 0 -1") == FACTOR * 15


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no .tran or .dc card"),
        ("* .tran 10p 10n", "no .tran or .dc card"),
        (".tran", "garbled .tran card"),
        (".tran 10p", "garbled .tran card"),
        (".tran 10p 10n 0 100p 1p", "garbled .tran card"),
        (".tran 10p ten", "garbled .tran card"),
        (".tran 0 10n", "garbled .tran card"),
        (".tran 10p 10n 10n", "garbled .tran card"),
        (".tran 10p 10n 0 0", "garbled .tran card"),
        (".tran 10p 10n\n.tran 10p 20n", "2 analysis cards"),
        (".dc vsweep 0 1", "garbled .dc card"),
        (".dc vsweep 0 1 -1", "garbled .dc card"),
        ("va a 0 pwl(0 0 10p)\n.tran 10p 10n", "garbled pwl source"),
        ("va a 0 pwl(0 0 10p high)\n.tran 10p 10n", "garbled pwl source"),
        ("va a 0 pwl()\n.tran 10p 10n", "garbled pwl source"),
    ],
)
def test_point_limit_rejects_a_missing_or_garbled_card(text, message):
    with pytest.raises(SimulationError, match=f"^limit: .*{message}"):
        limit(text)


def test_point_limit_refuses_more_than_ngspice_can_count():
    steps = LARGEST_LIMIT // FACTOR
    assert limit(f".tran 1 {steps} 0 1") == FACTOR * steps
    with pytest.raises(SimulationError, match="more than ngspice can count"):
        limit(f".tran 1 {steps + 1} 0 1")


def run_in_one_session(folder: str, names: list[str]) -> list[str]:
    from glean.spice.ngspice import Session

    session = Session(Path(folder))
    outcomes = []
    for name in names:
        try:
            result = session.run((CASES / name).read_text(), name)
            outcomes.append(f"{name}: {result.rows} rows, limit {result.limit}")
        except SimulationError as error:
            outcomes.append(str(error))
    return outcomes


def test_a_halt_does_not_reach_the_next_run(tmp_path):
    names = ["deck_limit_inside.sp", "deck_limit_past.sp", "deck_limit_inside.sp", "deck_limit_at.sp",
             "deck_limit_inside.sp"]
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        outcomes = pool.submit(run_in_one_session, str(tmp_path / "run"), names).result()
    print("\n".join(outcomes))

    inside = "deck_limit_inside.sp: 1990 rows, limit 2000"
    assert outcomes == [
        inside,
        "deck_limit_past.sp: halted at its limit of 1984 points after 1984 rows",
        inside,
        "deck_limit_at.sp: halted at its limit of 1990 points after 1990 rows",
        inside,
    ]
