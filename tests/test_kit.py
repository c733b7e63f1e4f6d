import pytest

from lahtr import kit
from lahtr.kit import KitError

ROOT = kit.Path(__file__).parent.parent


def includes(text):
    return [line.split("/")[-1] for line in text.splitlines() if line.startswith(".include")]


def test_a_header_loads_the_corner_and_passives_named():
    text = kit.header("ss", -20, 1.71, "high", "high", params={"vref": 0.935})
    files = includes(text)
    assert files[:3] == ["parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice"]
    assert files[-4:] == ["ss.spice", "specialized_cells.spice", "res_high__cap_high.spice", "res_high__cap_high__lin.spice"]
    assert ".param MC_MM_SWITCH=0" in text and ".temp -20" in text and ".param vdd=1.71" in text and ".param vref=0.935" in text
    low = kit.header("ff", 105, 1.71, "low", "low")
    assert "parameters_res_low.spice" in includes(low) and "res_low__cap_low.spice" in includes(low)
    typical = includes(kit.header("tt", 27, 1.8))
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_a_mismatch_header_switches_mismatch_on_at_its_seed():
    text = kit.header("tt", 27, 1.8, seed=7, mismatch=True)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text


def test_an_unknown_corner_fails():
    with pytest.raises(KitError):
        kit.header("nokit", 27, 1.8)
    with pytest.raises(KitError):
        kit.header("tt", 27, 1.8, res="medium")


def test_cells_hold_each_own_cell_and_the_kit_cells_they_use_once():
    text = kit.cells(["divider", "trim_decode", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_1"], ROOT)
    assert text.count(".subckt divider ") == 1 and text.count(".subckt trim_decode ") == 1
    assert text.lower().count(".subckt sky130_fd_sc_hd__dfxtp_1 ") == 1
    with pytest.raises(KitError):
        kit.cells(["nosuch_block"], ROOT)
    with pytest.raises(KitError):
        kit.cells(["sky130_fd_sc_hd__nosuch_1"], ROOT)


def test_bench_cells_and_corners_come_from_the_configuration():
    names, pattern = kit.bench_cells(ROOT / "signoff" / "lahtr.toml", "trim")
    assert pattern == "circuits/{cell}.spice"
    assert "core" in names and "first_stage" in names and "trim_array" in names  # the drawn core as its schematic
    with pytest.raises(KitError):
        kit.bench_cells(ROOT / "signoff" / "lahtr.toml", "nosuch")
    corner = kit.corner("signoff/lahtr.toml", "ss", ROOT)
    assert (corner["process"], corner["vdd"], corner["temp"], corner["res"]) == ("ss", 1.71, -20.0, "high")
    with pytest.raises(KitError):
        kit.corner("signoff/lahtr.toml", "nokit", ROOT)
