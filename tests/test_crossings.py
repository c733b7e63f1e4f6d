from pathlib import Path

import pytest

from lahtr import crossings
from lahtr.crossings import CrossingError, Result

CASES = Path(__file__).parent / "cases"


def test_the_fourteen_crossings():
    found = {(c.process, c.temp, c.vdd, c.passives) for c in crossings.CONDITIONS}
    assert found == {("ss", -20, 1.71, "low"), ("ss", -20, 1.71, "high"), ("ff", 105, 1.71, "low"), ("ff", 105, 1.71, "high"),
                     ("sf", 105, 1.71, "low"), ("sf", 105, 1.71, "high"), ("fs", -20, 1.71, "low"), ("fs", -20, 1.71, "high"),
                     ("fs", -20, 1.89, "typ"), ("fs", 105, 1.71, "typ"), ("fs", 105, 1.89, "typ"),
                     ("sf", -20, 1.71, "typ"), ("sf", -20, 1.89, "typ"), ("sf", 105, 1.89, "typ")}
    assert len({c.name for c in crossings.CONDITIONS}) == 14


def test_a_block_deck_takes_the_crossings_header():
    text = crossings.block_deck((CASES / "crossing_block.sp").read_text(), "/run/header.spice", "/project", "/project")
    lines = text.splitlines()
    assert lines[1] == '.include "/run/header.spice"'
    assert '.include "/project/circuits/divider.spice"' in lines
    assert ".include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in lines
    assert not any("temp" in line for line in lines)
    assert ".param tr=75p" in lines and not any("vdd=" in line for line in lines)
    assert "Vdd AVDD 0 {vdd}" in lines


def test_a_deck_that_loads_the_kit_otherwise_fails():
    text = (CASES / "crossing_block.sp").read_text()
    with pytest.raises(CrossingError):
        crossings.block_deck(text.replace(".lib", "* .lib"), "/h", "/p", "/p")
    with pytest.raises(CrossingError):
        crossings.block_deck(text + text.splitlines()[1] + "\n", "/h", "/p", "/p")


def test_a_signoff_deck_keeps_its_title_first():
    text = crossings.signoff_deck("* droop\n.include ../circuits/core.spice\nV1 a 0 1\n", "/r/h.spice", "/r/c.spice",
                                  "/project/benches", "run at ss")
    assert text.splitlines() == ["* run at ss", '.include "/r/h.spice"', '.include "/r/c.spice"',
                                 '.include "/project/circuits/core.spice"', "V1 a 0 1"]
    with pytest.raises(CrossingError):
        crossings.signoff_deck(".include x\n", "/h", "/c", "/b", "t")


def test_figures_are_the_printed_names_and_a_garbled_one_fails():
    deck = (CASES / "crossing_block.sp").read_text()
    names = crossings.printed_names(deck)
    assert names == ["ratio", "skew_ps"]
    output = "vh                  =  1.800000e+00\nratio = 5.500000e-01\nskew_ps = 1.200000e+01\nNo. of Data Rows : 3\n"
    assert crossings.figures(output, names) == {"ratio": 0.55, "skew_ps": 12.0}
    assert crossings.figures(output)["vh"] == 1.8
    with pytest.raises(CrossingError):
        crossings.figures("ratio = 0.55.1\n", names)


def test_errors_are_found():
    assert crossings.errors("Warning: something\nError: unknown subckt: xdut\n") == ["Error: unknown subckt: xdut"]
    assert crossings.errors("decode_errors = 0\nerror_count = 0\n") == []
    assert crossings.errors("doAnalyses: TRAN:  Timestep too small\n")
    assert crossings.errors("Error: measure  tx  when(WHEN) : out of interval\n") == []  # the deck judges its measures


def test_the_table_shows_every_run_failures_too():
    conditions = [crossings.REFERENCE, *crossings.CONDITIONS[:2]]
    results = [Result("divider", "ss_cold_high", {"ratio": 0.55}), Result("divider", "tt", {"ratio": 0.5501, "tau_ns": 1.0}),
               Result("divider", "ss_cold_low", {}, "exit 1")]
    text = crossings.table(results, ["divider", "delay"], conditions)
    rows = [line for line in text.splitlines() if line.startswith("| ") and "condition" not in line]
    assert [row.split(" | ")[0] for row in rows] == ["| tt", "| ss_cold_low", "| ss_cold_high"]
    assert "failed: exit 1" in rows[1]
    assert "### delay" not in text
