"""The logic bench's own measurements: PRBS7 words, latency search, results and reset-log parsing,
the training trace, the figures' loader, the replica's crossing codes and the corners' settings."""

import json
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic as bench  # noqa: E402
from model import corners  # noqa: E402
from model.bitlane import BitLane  # noqa: E402
from tb import figures, prbs, zq_codes  # noqa: E402
from tb.plot_trace import read_trace  # noqa: E402

FIGURES = ROOT / "tests" / "cases" / "link_bitlane_figures.json"

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="corner_tt" classname="tb.test_couple" time="9.5" />
    <testcase name="zq_unmeetable" classname="tb.test_couple" time="8.8">
      <failure message="AssertionError: assert (63 &lt; 63)" />
    </testcase>
    <testcase name="no_strobe" classname="tb.test_couple" time="0.8"><skipped /></testcase>
  </testsuite>
</testsuites>
"""

MODULE = """import cocotb


def shared_setup():
    pass


@cocotb.test()
async def first_case(dut):
    pass


async def not_a_case(dut):
    pass


@cocotb.test(timeout_time=10)
async def second_case(dut):
    pass
"""

TRACE = """cycle,dac0,dac1,dac2,dac3,dac4,dac5,dac6,dac7,dac8,dly,term_pu,drv_pd,cal
10,64,64,64,64,64,64,64,64,64,0,32,32,0
220,0,0,0,0,0,0,0,0,0,0,31,33,1
900,60,59,63,66,66,63,66,67,63,38,31,33,1
"""


# PRBS7

def test_prbs7_opens_with_seven_ones_then_six_zeros():
    assert prbs.prbs7_bits(0x7F, 16) == [1] * 7 + [0] * 6 + [1, 0, 0]


def test_prbs7_period_and_balance():
    bits = prbs.prbs7_bits(0x55, 254)
    assert bits[:127] == bits[127:]
    assert all(bits[:period] != bits[period:2 * period] for period in range(1, 127) if 127 % period == 0)
    assert sum(bits[:127]) == 64


def test_prbs7_rejects_the_zero_state():
    with pytest.raises(ValueError):
        prbs.prbs7_bits(0, 8)


def test_words_put_bit_zero_first():
    assert prbs.pack_words([1] + [0] * 15) == [1]
    assert prbs.pack_words([0] * 15 + [1]) == [0x8000]
    assert prbs.prbs7_words(0x7F, 1) == [0b0010_0000_0111_1111]
    with pytest.raises(ValueError):
        prbs.pack_words([1, 0, 1])


def test_latency_found_with_its_errors():
    sent = prbs.prbs7_words(0x7F, 40)
    received = [0, 0, 0] + sent + [0] * 5
    received[10] ^= 0b101
    latency, errors, compared = prbs.best_latency(sent, received, 8)
    assert (latency, errors, compared) == (3, 2, 40)


def test_latency_picks_fewest_errors_in_either_order():
    sent = [0xFFFF] * 4 + [0x0000] * 4
    early = [0xFFFF] * 4 + [0x0001] * 4 + [0] * 4       # one bit a word wrong at latency 0
    late = [0, 0] + [0xFFFF] * 4 + [0x0000] * 6        # exact at latency 2
    assert prbs.best_latency(sent, early, 2)[:2] == (0, 4)
    assert prbs.best_latency(sent, late, 2)[:2] == (2, 0)


def test_latency_needs_words():
    with pytest.raises(ValueError):
        prbs.best_latency([1, 2, 3], [1, 2], 4)
    with pytest.raises(ValueError):
        prbs.bit_errors([1], [1], 3)


# results and the reset log

def test_case_results_pass_fail_and_skip(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert bench.case_results(path) == {"corner_tt": True, "zq_unmeetable": False, "no_strobe": False}


def test_case_results_garbled_or_missing(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(bench.BenchFailed):
        bench.case_results(path)
    with pytest.raises(bench.BenchFailed):
        bench.case_results(tmp_path / "none.xml")


def test_tally_counts_a_missing_case_as_a_failure():
    rows, failures = bench.tally(["a", "b", "c"], [{"a": True}, {"b": True}])
    assert rows == [("a", True), ("b", True), ("c", None)] and failures == 1
    rows, failures = bench.tally(["a", "b"], [{"b": False}, {"a": True}])
    assert failures == 1
    with pytest.raises(bench.BenchFailed):
        bench.tally(["a"], [{"a": True}, {"a": True}])
    with pytest.raises(bench.BenchFailed):
        bench.tally(["a"], [{"a": True, "z": True}])


def test_case_names_are_the_decorated_coroutines(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text(MODULE)
    assert bench.case_names(path) == ["first_case", "second_case"]
    path.write_text("def plain():\n    pass\n")
    with pytest.raises(bench.BenchFailed):
        bench.case_names(path)


def test_bench_module_holds_the_required_cases():
    names = bench.case_names()
    assert len(names) >= 6
    for needed in ("corner_tt", "zq_unmeetable", "no_strobe", "strobe_slip", "drift_retrain", "slow_delay_steps",
                   "offset_near_end", "exact_2x_clocks", "offsets_beyond_threshold", "warm_retrain_tt"):
        assert needed in names


def test_unknown_outputs_read_and_checked():
    assert bench.unknown_outputs("outputs_checked = 21\nunknown_outputs = 0\n") == 0
    assert bench.unknown_outputs("unknown after reset: dac_o\noutputs_checked = 21\nunknown_outputs = 2\n") == 2
    for text in ("outputs_checked = 21\n", "unknown_outputs = 0\n", "outputs_checked = 0\nunknown_outputs = 0\n",
                 "outputs_checked = 21\nunknown_outputs = 0\nunknown_outputs = 0\n"):
        with pytest.raises(bench.BenchFailed):
            bench.unknown_outputs(text)


# training trace

def test_trace_read(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(TRACE)
    trace = read_trace(path)
    assert trace["cycle"] == [10, 220, 900]
    assert trace["dac1"][-1] == 59 and trace["dly"][-1] == 38


def test_trace_missing_columns_or_rows(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text("cycle,dac0,dly\n10,64,0\n")
    with pytest.raises(ValueError):
        read_trace(path)
    path.write_text(TRACE.splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        read_trace(path)


# figures

def corner_file(folder, corner, **changes):
    found = json.loads(FIGURES.read_text())
    found.update(corner=corner, **changes)
    return figures.write(folder, corner, found)


def test_figures_read_from_the_named_folder(tmp_path, monkeypatch):
    for corner in ("tt", "ss"):
        corner_file(tmp_path, corner, warm_window_move_codes=-2.5, warm_temp_c=100.0)
    monkeypatch.setenv(figures.FOLDER, str(tmp_path))
    found, source = figures.load("ss")
    assert found["corner"] == "ss" and source == str(tmp_path / "lane_figures_ss.json")
    assert figures.window_move_codes(found) == (-2.5, 100.0)
    assert figures.with_delay_step(found, 13e-12)["delay_s"][2] == pytest.approx(26e-12)


def test_figures_missing_corner_file_or_folder_fail(tmp_path, monkeypatch):
    corner_file(tmp_path, "tt")
    monkeypatch.setenv(figures.FOLDER, str(tmp_path))
    with pytest.raises(FileNotFoundError):
        figures.load("ff")
    with pytest.raises(FileNotFoundError):
        figures.load("nokit_corner")
    monkeypatch.setenv(figures.FOLDER, str(tmp_path / "none"))
    with pytest.raises(FileNotFoundError):
        figures.load("tt")
    monkeypatch.delenv(figures.FOLDER)
    with pytest.raises(FileNotFoundError):
        figures.load("tt")


def test_figures_of_another_corner_or_without_the_window_move_fail(tmp_path):
    path = corner_file(tmp_path, "tt")
    path.rename(tmp_path / "lane_figures_ff.json")
    with pytest.raises(ValueError):
        figures.load("ff", tmp_path)
    corner_file(tmp_path, "tt")
    found, _ = figures.load("tt", tmp_path)
    with pytest.raises(KeyError):
        figures.window_move_codes(found)
    with pytest.raises(ValueError):
        figures.window_move_codes(dict(found, warm_window_move_codes=float("nan"), warm_temp_c=100.0))


# the replica's codes

def test_crossing_code_rising_and_falling():
    rising = [0.1 * code for code in range(10)]
    assert zq_codes.crossing_code(rising, 0.43) == 4
    assert zq_codes.crossing_code(rising, 0.47) == 5
    assert zq_codes.crossing_code(rising[::-1], 0.43) == 5
    assert zq_codes.crossing_code(rising[::-1], 0.47) == 4
    assert zq_codes.crossing_code(rising, 0.4) == 4


@pytest.mark.parametrize("levels", [[0.1, 0.2, 0.3], [0.9, 0.8, 0.7], [0.1, 0.9, 0.1], [0.1, float("nan"), 0.9], [0.1]])
def test_crossing_code_fails_without_one_crossing(levels):
    with pytest.raises(ValueError):
        zq_codes.crossing_code(levels, 0.5)


def test_replica_codes_known_answer():
    # 50 ohm a termination unit puts two pull-up units against 240 ohm at 2/3 vdd (4.8 units a
    # group); a pull-down unit equal to the pull-up's puts mid there too
    found = json.loads(FIGURES.read_text())
    found.update(term_ohm=[70.0 - code for code in range(64)], drv_ohm=[80.0 - code for code in range(64)],
                 zq_units=4.8, rzq_ohm=240.0)
    lane = BitLane(found)
    assert zq_codes.pull_up_code(lane) == 20
    assert zq_codes.pull_down_code(lane, 20) == 30
    assert zq_codes.pull_down_code(lane, 10) == 20
    lane.set_rzq(120.0)
    assert zq_codes.pull_up_code(lane) == 45
    lane.set_rzq(20.0)
    with pytest.raises(ValueError):
        zq_codes.pull_up_code(lane)


# the corners' settings

def test_window_middle_and_move():
    assert bench.window_middle_codes(61, 66) == 63.5
    with pytest.raises(bench.BenchFailed):
        bench.window_middle_codes(66, 61)
    warm = {-1: {"forcing_code": 58}, 1: {"forcing_code": 64}}
    assert bench.window_move_codes({"window_codes": [61, 66]}, warm) == -2.5
    assert bench.window_move_codes({"window_codes": [55, 62]}, warm) == 2.5


def test_hottest_corner_and_its_header():
    assert corners.hottest() == 100.0
    hot = corners.header("ff", temp=100.0)
    assert ".temp 100" in hot and "mos_ff" in hot and "res_bcs" in hot and ".param vdd=1.26" in hot
    assert ".temp 0" in corners.header("ff")


def signoff_environment(monkeypatch, folder, corner="tt", kc="0.305"):
    for name in ("header", "netlist"):
        (folder / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_KC", kc)
    monkeypatch.setenv("SIGNOFF_KL", "0.165")
    monkeypatch.setenv("LANE_JOBS", "3")


def test_corner_setting_under_signoff(tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path)
    spice, link, _ = bench.model_modules()
    setting, source = bench.corner_setting(spice, tmp_path, [])
    assert setting.corner == "tt" and setting.header == tmp_path / "header.spice" and "$SIGNOFF_HEADER" in source
    assert setting.netlist == tmp_path / "netlist.spice" and setting.folder == tmp_path / "model_tt"
    assert link.corner_params(setting) == (0.305, 0.165)
    hot = bench.warm_setting(setting, 100.0)
    assert hot.folder == tmp_path / "model_tt_100c" and hot.vdd == 1.2
    assert ".temp 100" in hot.header.read_text() and "mos_tt" in hot.header.read_text()
    assert ".ic" not in hot.header.read_text()
    hot.cpu_s["run"] = 1.0
    assert setting.cpu_s == {}


@pytest.mark.parametrize("corner, kc", [("nokit_corner", "0.305"), ("tt", "0.34")])
def test_corner_settings_refuse_an_unknown_corner_or_another_coupler(tmp_path, monkeypatch, corner, kc):
    signoff_environment(monkeypatch, tmp_path, corner, kc)
    spice, _, _ = bench.model_modules()
    with pytest.raises(bench.BenchFailed):
        bench.corner_setting(spice, tmp_path, [])


def test_sibling_needs_a_header_and_supply_with_its_corner(tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path)
    spice, _, _ = bench.model_modules()
    setting = spice.Setting("tt")
    with pytest.raises(ValueError):
        setting.sibling(tmp_path / "a", "ss")
    with pytest.raises(ValueError):
        setting.sibling(tmp_path / "b", header_text="* ss\n")


# training driver

def test_training_run_must_hold_one_passing_case(tmp_path):
    from tb import train

    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="train_once" /></testsuite></testsuites>')
    assert train.passed(path) is True
    path.write_text('<testsuites><testsuite><testcase name="train_once"><failure /></testcase>'
                    '</testsuite></testsuites>')
    assert train.passed(path) is False
    path.write_text('<testsuites><testsuite><testcase name="a" /><testcase name="b" /></testsuite></testsuites>')
    with pytest.raises(RuntimeError):
        train.passed(path)
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(ElementTree.ParseError):
        train.passed(path)


GOOD_CODES = {"drv_pd": 31, "term_pu": 30, "dac": [62, 63, 62, 62, 63, 62, 62, 62, 61], "delay": 13, "cal": 1,
              "zq_err": 0, "strobe_err": 0, "train_err": 0, "cycles": 4514, "traffic_bits": 20480,
              "traffic_errors": 0}


def test_trained_codes_read_back(tmp_path):
    from model import link

    path = tmp_path / "codes.json"
    path.write_text(json.dumps(GOOD_CODES))
    codes = link.read_trained_codes(path)
    assert codes["dac"][8] == 61 and codes["dac"][0] == 62 and codes["delay"] == 13 and codes["cal"] == 1


@pytest.mark.parametrize("change", [{"train_err": 1}, {"strobe_err": 1}, {"zq_err": 1}, {"dac": [62] * 8},
                                    {"dac": [62] * 8 + [128]}, {"delay": 64}, {"cal": 2}, {"drv_pd": -1},
                                    {"delay": 13.0}, {"traffic_errors": 3}, {"traffic_bits": 0}])
def test_trained_codes_refuse_a_failed_training_or_a_bad_code(tmp_path, change):
    from model import link

    path = tmp_path / "codes.json"
    path.write_text(json.dumps({**GOOD_CODES, **change}))
    with pytest.raises(link.ModelError):
        link.read_trained_codes(path)


def test_trained_codes_refuse_a_missing_or_garbled_file(tmp_path):
    from model import link

    with pytest.raises(link.ModelError):
        link.read_trained_codes(tmp_path / "none.json")
    path = tmp_path / "codes.json"
    path.write_text('{"dac": [62, 63')
    with pytest.raises(link.ModelError):
        link.read_trained_codes(path)
    codes = dict(GOOD_CODES)
    del codes["delay"]
    path.write_text(json.dumps(codes))
    with pytest.raises(link.ModelError):
        link.read_trained_codes(path)
