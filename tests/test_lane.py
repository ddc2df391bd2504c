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
