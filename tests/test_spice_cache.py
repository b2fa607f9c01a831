import json
from pathlib import Path

import pytest

from glean.spice.cache import expand_includes
from glean.spice.runner import Deck, SimulationError, cache_key, ngspice_version, run_decks

CASES = Path(__file__).parent / "cases"

DECK = """* rc through an included load
vin in 0 pulse(0 1 1n 1p 1p 20n 40n)
.include {netlist}
xload in out rcload
.tran 1p 6n
.meas tran cross when v(out)=0.5 rise=1
.end
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "rcload.sp"
    path.write_text((CASES / "deck_rc_netlist.sp").read_text())
    return path


def test_version_names_ngspice():
    assert ngspice_version().startswith("ngspice-")


def test_key_changes_with_the_included_netlist(netlist):
    text = DECK.format(netlist=netlist)
    before = cache_key(text)
    assert cache_key(text) == before

    netlist.write_text(netlist.read_text().replace("r1 in out 1k", "r1 in out 1.1k"))
    assert cache_key(text) != before


def test_key_changes_with_the_deck_text(netlist):
    text = DECK.format(netlist=netlist)
    assert cache_key(text.replace("rise=1", "rise=2")) != cache_key(text)


def test_nested_include_is_expanded(tmp_path, netlist):
    inner = tmp_path / "inner.sp"
    inner.write_text("* first\n")
    outer = tmp_path / "outer.sp"
    outer.write_text(".include inner.sp\n")
    text = DECK.format(netlist=netlist) + f".include {outer}\n"

    assert "* first" in expand_includes(text)
    before = cache_key(text)
    inner.write_text("* second\n")
    assert cache_key(text) != before


def test_lib_lines_are_kept_as_written():
    text = "* deck\n.lib cornerMOSlv.lib mos_tt\n"
    assert expand_includes(text) == text.rstrip("\n")


@pytest.mark.parametrize(
    "line, message",
    [
        (".include rcload.sp", "absolute path"),
        (".inc {missing}", "cannot be read"),
    ],
)
def test_bad_include_raises(tmp_path, line, message):
    text = "* deck\n" + line.format(missing=tmp_path / "nokit.sp") + "\n"
    with pytest.raises(SimulationError, match=message):
        expand_includes(text)


def test_include_loop_raises(tmp_path):
    loop = tmp_path / "loop.sp"
    loop.write_text(f".include {loop}\n")
    with pytest.raises(SimulationError, match="includes itself"):
        expand_includes(f"* deck\n.include {loop}\n")


def test_second_run_is_a_cache_hit(tmp_path, netlist):
    deck = Deck("rc included", DECK.format(netlist=netlist))
    first, first_stats = run_decks([deck], build=tmp_path / "build", progress=False)
    second, second_stats = run_decks([deck], build=tmp_path / "build", progress=False)

    assert second == first
    assert (first_stats.cache_hits, first_stats.runs) == (0, 1)
    assert (second_stats.cache_hits, second_stats.runs) == (1, 0)
    assert second_stats.cpu_seconds == 0
    entry = tmp_path / "build" / "cache" / f"{cache_key(deck.text)}.json"
    assert json.loads(entry.read_text())["measures"] == first[0]


def test_changed_netlist_runs_again(tmp_path, netlist):
    deck = Deck("rc included", DECK.format(netlist=netlist))
    first, _ = run_decks([deck], build=tmp_path / "build", progress=False)
    netlist.write_text(netlist.read_text().replace("r1 in out 1k", "r1 in out 2k"))
    second, stats = run_decks([deck], build=tmp_path / "build", progress=False)

    assert stats.runs == 1
    assert second[0]["cross"] > first[0]["cross"] + 0.5e-9


def test_equal_decks_run_once(tmp_path):
    text = (CASES / "deck_rc.sp").read_text()
    results, stats = run_decks([Deck("a", text), Deck("b", text)], jobs=2, build=tmp_path, progress=False)

    assert results[0] == results[1]
    assert results[0] is not results[1]
    assert (stats.runs, stats.cache_hits) == (1, 1)


def test_failed_run_leaves_no_cache_entry(tmp_path):
    deck = Deck("rc never", (CASES / "deck_rc_never.sp").read_text())
    with pytest.raises(SimulationError):
        run_decks([deck], build=tmp_path, progress=False)
    assert not (tmp_path / "cache" / f"{cache_key(deck.text)}.json").exists()
    assert list((tmp_path / "cache").glob("*")) == []


@pytest.mark.parametrize(
    "content",
    [
        "{not json",
        "{}",
        '{"measures": {"cross": "soon", "peak": 1.0}}',
        '{"measures": {"cross": 1e-9}}',
        '{"measures": {"cross": 1e-9, "peak": 1.0, "extra": 2.0}}',
        '{"measures": {"cross": NaN, "peak": 1.0}}',
        '{"measures": {"cross": null, "peak": 1.0}}',
    ],
)
def test_garbled_cache_entry_raises(tmp_path, content):
    deck = Deck("rc", (CASES / "deck_rc.sp").read_text())
    run_decks([deck], build=tmp_path, progress=False)
    (tmp_path / "cache" / f"{cache_key(deck.text)}.json").write_text(content)
    with pytest.raises(SimulationError, match="cache entry"):
        run_decks([deck], build=tmp_path, progress=False)


def optional_deck(name):
    text = (CASES / name).read_text().replace(".end", ".meas tran may_never when v(out)=2 rise=1\n.end")
    return Deck("rc may", text)


def test_a_failed_optional_measurement_is_cached_as_null(tmp_path):
    deck = optional_deck("deck_rc.sp")
    first, _ = run_decks([deck], build=tmp_path, progress=False)
    second, stats = run_decks([deck], build=tmp_path, progress=False)

    assert first[0]["may_never"] is None
    assert first[0]["cross"] > 1e-9
    assert second == first and stats.cache_hits == 1
    entry = tmp_path / "cache" / f"{cache_key(deck.text)}.json"
    assert json.loads(entry.read_text())["measures"]["may_never"] is None


def test_a_failed_plain_measurement_raises_beside_an_optional_one(tmp_path):
    deck = optional_deck("deck_rc_never.sp")
    with pytest.raises(SimulationError, match="measurement never failed") as error:
        run_decks([deck], build=tmp_path, progress=False)
    assert "may_never" not in str(error.value)


def test_one_deck_from_two_folders_shares_one_entry(tmp_path):
    build = tmp_path / "build"
    decks = []
    for folder in ("project", "copy"):
        netlist = tmp_path / folder / "build" / "netlists" / "rcload.sp"
        netlist.parent.mkdir(parents=True)
        netlist.write_text((CASES / "deck_rc_netlist.sp").read_text())
        decks.append(Deck(f"rc from {folder}", DECK.format(netlist=netlist)))
    assert decks[0].text != decks[1].text

    first, first_stats = run_decks(decks[:1], build=build, progress=False)
    second, second_stats = run_decks(decks[1:], build=build, progress=False)

    assert second == first
    assert (first_stats.runs, second_stats.cache_hits, second_stats.runs) == (1, 1, 0)
    assert len(list((build / "cache").glob("*.json"))) == 1
