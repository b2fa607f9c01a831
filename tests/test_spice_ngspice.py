import pytest

from glean.spice.ngspice import Output, SimulationError, measure_names, read_measures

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
    from pathlib import Path

    from glean.spice.ngspice import Session

    try:
        Session(Path(folder), Path(spiceinit))
    except SimulationError as error:
        return str(error)
    return "started"


def test_session_start_up_fails_on_a_bad_spiceinit(tmp_path):
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor

    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("osdi 'nokit_models.osdi'\n")
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        message = pool.submit(start_session, str(tmp_path / "run"), str(spiceinit)).result()
    assert message.startswith("ngspice start-up failed")
    assert "nokit_models.osdi" in message
