import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def test_figures_reads_names_and_numbers():
    text = "codes: set by searches\nerrors = 0\nrate_gbps = 1.6002\nbad = \nx = 1e-3 extra\nmv = -2.5e+01\n"
    assert lane.figures(text) == {"errors": 0.0, "rate_gbps": 1.6002, "mv": -25.0}


def test_need_fails_on_a_missing_figure():
    with pytest.raises(lane.SimulationFailed):
        lane.need({"code": 64}, ["code", "code_lo"], "rx_trim.sp")


@pytest.mark.parametrize("slope_s", [14e-12, 26e-12])
def test_code_nearest_finds_half_a_ui(slope_s):
    skew = lambda code: 120e-12 + slope_s * code
    code = lane.code_nearest(skew, 312.5e-12)
    assert abs(skew(code) - 312.5e-12) <= slope_s / 2
    assert code == round((312.5e-12 - 120e-12) / slope_s)


def test_code_nearest_takes_the_nearer_of_two_in_both_orders():
    skew = lambda code: 100e-12 + 20e-12 * code
    assert lane.code_nearest(skew, 311e-12) == 11
    assert lane.code_nearest(skew, 299e-12) == 10


def test_code_nearest_stops_at_the_ends():
    assert lane.code_nearest(lambda code: 1e-9 + code * 1e-12, 312.5e-12) == 0
    assert lane.code_nearest(lambda code: code * 1e-12, 312.5e-12) == 63


def test_code_bits_are_binary_lsb_first():
    assert lane.bits_of(41, 6) == [1, 0, 0, 1, 0, 1]
    nodes = lane.code_nodes("pu", 41, 6, "0", low="vcode")
    assert [nodes[f"pu{bit}"] for bit in range(6)] == ["0", "vcode", "vcode", "0", "vcode", "0"]


def test_pwl_holds_levels_and_adds_real_edges():
    text = lane.pwl([(0.0, 1), (1e-9, 1), (2e-9, 0), (3e-9, 1)], 1.2, edge_s=80e-12)
    assert text == "pwl(0 1.2 2.0000e-09 1.2 2.0800e-09 0 3.0000e-09 0 3.0800e-09 1.2)"


def test_word_sources_need_an_edge_for_every_word():
    with pytest.raises(lane.SimulationFailed):
        lane.word_sources([[0] * 8] * 4, [1e-9, 6e-9], 1.2)


def test_word_timing_check_catches_a_moved_clock():
    planned = [4e-9 + 5e-9 * k for k in range(4)]
    import numpy
    lane.check_word_timing(numpy.array(planned), planned)
    with pytest.raises(lane.SimulationFailed):
        lane.check_word_timing(numpy.array([p + 1e-9 for p in planned]), planned)


def test_word_sources_drive_the_kit_inverters_with_the_complement():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 1]]
    lines = lane.word_sources(words, [1e-9, 6e-9, 11e-9], 1.2)
    assert lines[0] == "vword0 wd0 0 pwl(0 0 6.1500e-09 0 6.2300e-09 1.2)"
    assert lines[7] == "vword7 wd7 0 pwl(0 1.2 6.1500e-09 1.2 6.2300e-09 0)"


CELL = """* two-level cell
.subckt leaf q a vdd vss
XN0 q a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XP0 q a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
C0 q vss 4f
.ends leaf
.subckt top y a vdd vss
* wire
X1 y a vdd vss leaf
.ends top
.subckt other y vdd vss
.ends other
"""


def test_multiplied_cell_scales_every_device_and_wire_load():
    text = lane.multiplied_cell(CELL, "top", 7, "_x7")
    assert ".subckt top_x7 y a vdd vss" in text and ".subckt leaf_x7 q a vdd vss" in text
    assert "X1 y a vdd vss leaf_x7" in text
    assert "XN0 q a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=14" in text
    assert "XP0 q a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=7" in text
    assert "C0 q vss {7*4f}" in text
    assert "other" not in text


def test_multiplied_cell_refuses_a_missing_cell_or_a_line_it_cannot_scale():
    with pytest.raises(lane.SimulationFailed):
        lane.multiplied_cell(CELL, "nothere", 7, "_x7")
    with pytest.raises(lane.SimulationFailed):
        lane.multiplied_cell(CELL.replace("C0 q vss 4f", "R0 q vss 1k"), "top", 7, "_x7")


def test_lead_covers_the_pattern_memory_and_the_bus_echo_in_whole_words():
    echo_ui = 2 * 0.3759 * lane.channel.bus_delay_s_per_m() / lane.UI_S
    assert lane.LEAD_BITS % 8 == 0
    assert lane.LEAD_BITS >= 7 + echo_ui
    assert lane.LEAD_BITS - 8 < 7 + echo_ui
    assert lane.LEAD_BITS == 16


def test_module_terminations_use_the_unit_that_the_bench_measures():
    top = (ROOT / "benches" / "lane_top.sp").read_text()
    assert top.count(f"rppd {lane.RPPD_UNIT} m={{module_units}}") == 2
