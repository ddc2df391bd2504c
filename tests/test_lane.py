import importlib.util
import pathlib

import pytest

from model import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def test_figures_reads_names_and_numbers():
    text = "codes: set by searches\nerrors = 0\nrate_gbps = 1.6002\nbad = \nx = 1e-3 extra\nmv = -2.5e+01\n"
    assert spice.figures(text) == {"errors": 0.0, "rate_gbps": 1.6002, "mv": -25.0}


def test_need_fails_on_a_missing_figure():
    with pytest.raises(spice.SimulationFailed):
        spice.need({"code": 64}, ["code", "code_lo"], "rx_trim.sp")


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
    text = spice.pwl([(0.0, 1), (1e-9, 1), (2e-9, 0), (3e-9, 1)], 1.2, edge_s=80e-12)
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
    text = spice.multiplied_cell(CELL, "top", 7, "_x7")
    assert ".subckt top_x7 y a vdd vss" in text and ".subckt leaf_x7 q a vdd vss" in text
    assert "X1 y a vdd vss leaf_x7" in text
    assert "XN0 q a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=14" in text
    assert "XP0 q a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=7" in text
    assert "C0 q vss {7*4f}" in text
    assert "other" not in text


def test_multiplied_cell_refuses_a_missing_cell_or_a_line_it_cannot_scale():
    with pytest.raises(spice.SimulationFailed):
        spice.multiplied_cell(CELL, "nothere", 7, "_x7")
    with pytest.raises(spice.SimulationFailed):
        spice.multiplied_cell(CELL.replace("C0 q vss 4f", "R0 q vss 1k"), "top", 7, "_x7")


def test_lead_covers_the_pattern_memory_and_the_bus_echo_in_whole_words():
    channel = lane.channel
    length_m = (channel.LEAD_IN_M + (channel.MODULES - 1) * channel.DIMM_PITCH_M + channel.COUPLER_M
                + channel.TAIL_M)
    echo_ui = 2 * length_m * channel.bus_delay_s_per_m() / lane.UI_S
    assert 2 < echo_ui < 20
    assert lane.LEAD_BITS % 8 == 0
    assert lane.LEAD_BITS >= 7 + echo_ui
    assert lane.LEAD_BITS - 8 < 7 + echo_ui


def test_module_terminations_use_the_unit_that_the_bench_measures():
    top = (ROOT / "benches" / "lane_top.sp").read_text()
    assert top.count(f"rppd {lane.RPPD_UNIT} m={{module_units}}") == 2


RUSAGE = (ROOT / "tests" / "cases" / "lane_rusage.log").read_text()


def test_solver_counts_reads_points_and_iterations_not_the_op_or_last_point():
    assert lane.solver_counts(RUSAGE, "lane000") == {"points": 1577, "rejected": 114, "iterations": 5935}


@pytest.mark.parametrize("cut", ["Accepted timepoints = 1577\n", "Transient iterations = 5935\n"])
def test_solver_counts_fail_on_a_missing_count(cut):
    with pytest.raises(lane.SimulationFailed):
        lane.solver_counts(RUSAGE.replace(cut, ""), "lane000")


def test_solver_counts_fail_on_two_runs_in_one_log_or_no_point():
    with pytest.raises(lane.SimulationFailed):
        lane.solver_counts(RUSAGE + RUSAGE, "lane000")
    with pytest.raises(lane.SimulationFailed):
        lane.solver_counts(RUSAGE.replace("Accepted timepoints = 1577", "Accepted timepoints = 0"), "lane000")


def test_stage_costs_join_the_skew_zq_and_model_runs_and_keep_every_other_run():
    cpu = {"zq_dc_pu": 2.5, "skew31": 7.0, "rx_trim": 15.0, "zq_legs": 3.0, "skew15": 6.0, "model_tx": 9.0,
           "skew7": 8.0, "lane000": 500.0, "model_ring": 4.0, "lane128": 520.0, "rppd_unit": 0.5}
    stages = lane.stage_costs(cpu)
    assert stages == {"zq": 5.5, "skew": 21.0, "rx_trim": 15.0, "model": 13.0, "lane000": 500.0, "lane128": 520.0,
                      "rppd_unit": 0.5}
    assert list(stages) == ["zq", "skew", "rx_trim", "model", "lane000", "lane128", "rppd_unit"]
    assert lane.stage_costs({"skewed": 1.0, "zqx": 2.0}) == {"skewed": 1.0, "zqx": 2.0}


def test_logic_codes_search_zq_once_for_the_codes_and_the_model(monkeypatch, tmp_path):
    import types
    from model import link
    searches, calibrated, model_searches = [], [], []
    found = {"logic": {"pu_code": 30, "pd_code": 34, "zq_err": 0}, "legs": {"ron_ohm": 49.0, "rtt_ohm": 51.0}}

    def search(setting):
        searches.append(setting)
        return found

    def calibrate(setting, given=None):
        calibrated.append(given)
        return {"drv_pd": given["logic"]["pd_code"], "term_pu": given["logic"]["pu_code"],
                "ron_ohm": given["legs"]["ron_ohm"], "rtt_ohm": given["legs"]["rtt_ohm"]}

    def model_run(setting, cal=0, seeds=(), zq_search=None):
        model_searches.append(zq_search.result())
        return {"pda_margin_mv": 40.0, "module_cap_ff": 530.0, "pad_cap_ff": 230.0}, {}

    monkeypatch.setattr(lane, "zq", types.SimpleNamespace(search=search, calibrate=calibrate))
    monkeypatch.setattr(link, "run", model_run)
    monkeypatch.setattr(link, "trained_codes", lambda setting, folder, figures: {"dac": [64] * 8 + [62], "delay": 13,
                                                                                 "cal": 0})
    monkeypatch.setattr(lane, "rppd_unit_ohm", lambda setting: 3900.0)
    monkeypatch.setattr(lane, "clk200_first_edge_s", lambda setting: 4e-9)
    setting = types.SimpleNamespace(folder=tmp_path, cpu_s={})
    codes, first, figures = lane.logic_codes(setting)
    assert len(searches) == 1
    assert calibrated == [found] and model_searches == [found]
    assert (codes["ron_code"], codes["rtt_code"], codes["rtt_ohm"]) == (34, 30, 51.0)
    assert codes["module_units"] == round(3900.0 / 51.0) and first == 4e-9 and figures["pda_margin_mv"] == 40.0
    assert codes["module_extra_ff"] == pytest.approx(300.0)


def test_module_stand_in_adds_the_load_beyond_its_pad_and_refuses_less():
    assert lane.module_extra_ff({"module_cap_ff": 528.7, "pad_cap_ff": 226.5}) == pytest.approx(302.2)
    with pytest.raises(lane.SimulationFailed):
        lane.module_extra_ff({"module_cap_ff": 200.0, "pad_cap_ff": 226.5})
    with pytest.raises(KeyError):
        lane.module_extra_ff({"pad_cap_ff": 226.5})


def lane_deck_lines(tmp_path, **change):
    """The lane deck's lines for a small cells' netlist and the codes given over a default set."""
    import types
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("sampler", "rx_fe", "ser84")))
    setting = types.SimpleNamespace(netlist=netlist)
    codes = {"ron_code": 32, "rtt_code": 32, "dac_code": 64, "dac_strobe_code": 62, "delay_code": 13, "cal": 0,
             "module_units": 78, "module_extra_ff": 302.2, **change}
    return lane.lane_body(setting, codes, [], 20e-9, ["v(cks)"]).split("\n")


def test_module_stand_in_takes_the_extra_capacitance_as_a_parameter(tmp_path):
    lines = lane_deck_lines(tmp_path)
    assert ".param module_units=78 module_extra=302.2f" in lines
    top = (ROOT / "benches" / "lane_top.sp").read_text()
    assert top.count("vss {module_extra}") == 2


def test_stage_costs_refuse_a_negative_time():
    with pytest.raises(lane.SimulationFailed):
        lane.stage_costs({"legs": 2.5, "lane000": -1.0})


def test_cpu_per_bit_known_answer_and_refusals():
    assert lane.cpu_per_bit(1270.0, 254) == pytest.approx(5.0)
    assert lane.cpu_per_bit(1270.0, 127) == pytest.approx(10.0)
    with pytest.raises(lane.SimulationFailed):
        lane.cpu_per_bit(1270.0, 0)
    with pytest.raises(lane.SimulationFailed):
        lane.cpu_per_bit(0.0, 254)


def test_bench_cpu_counts_a_waited_child():
    import os
    import subprocess
    import sys
    before = lane.bench_cpu_s()
    child = subprocess.Popen([sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass"])
    os.wait4(child.pid, 0)
    assert 0.25 < lane.bench_cpu_s() - before < 1.0


def test_one_run_counts_both_periods_after_one_lead():
    assert lane.measure.counted_windows(lane.PRBS_BITS, 1) == [(0, 254)]


def test_two_pieces_tile_both_periods_with_one_lead_each():
    assert lane.measure.counted_windows(lane.PRBS_BITS, 2) == [(0, 128), (128, 254)]


def test_lane_deck_asks_ngspice_for_its_solver_counts_after_the_transient(tmp_path):
    lines = lane_deck_lines(tmp_path)
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran + 1] == "rusage all"
    assert lines[tran + 2].startswith("wrdata ")


def test_lane_deck_gives_each_receiver_its_own_dac_code(tmp_path):
    lines = lane_deck_lines(tmp_path, dac_code=65, dac_strobe_code=48, cal=1)
    data = next(line for line in lines if line.startswith("xrxd ")).split()
    strobe = next(line for line in lines if line.startswith("xrxs ")).split()
    # rxfront: q qb padp padn cal c0..c6 pu0..pu5 vdd vss, codes lsb first
    assert data[6:13] == ["vcode", "0", "0", "0", "0", "0", "vcode"]
    assert strobe[6:13] == ["0", "0", "0", "0", "vcode", "vcode", "0"]


RX_STUB = """.subckt rx_fe q qb inp inn cal ofp ofn vdd vss
XP7 xp rpb vdd vdd sg13_lv_pmos w=1u l=0.13u
XN20 fp xp vss vss sg13_lv_nmos w=0.5u l=0.13u
XN10 xn rn vss vss sg13_lv_nmos w=0.5u l=0.13u
XN36 snb xn sn1 vss sg13_lv_nmos w=0.8u l=0.13u
.ends rx_fe
.subckt other a p2 pd
.ends other
"""


def test_rest_state_holds_the_armed_latches_and_low_q():
    lines = spice.rest_state(RX_STUB, [("xrxd.xfe", "qd", "qdb")])
    assert lines == [".ic v(xrxd.xfe.xp)={vdd} v(xrxd.xfe.rpb)={vdd} v(xrxd.xfe.snb)={vdd} "
                     "v(xrxd.xfe.fp)=0 v(xrxd.xfe.xn)=0 v(xrxd.xfe.rn)=0 v(qd)=0 v(qdb)={vdd}"]


def test_rest_state_covers_the_real_receiver_and_each_instance():
    text = (ROOT / "spice" / "rx_fe.sp").read_text()
    lines = spice.rest_state(text, [("xrxd.xfe", "qd", "qdb"), ("xrxs.xfe", "qs", "qsb")])
    assert len(lines) == 2
    assert lines[1].count("xrxs.xfe.") == len(spice.REST_HIGH) + len(spice.REST_LOW)
    assert "v(xrxs.xfe.sp)=0" in lines[1] and "v(xrxs.xfe.snb)={vdd}" in lines[1] and "v(qsb)={vdd}" in lines[1]


def test_rest_state_needs_the_receiver():
    with pytest.raises(spice.SimulationFailed):
        spice.rest_state(RX_STUB.replace("rx_fe", "rx_old"), [("xrxd.xfe", "qd", "qdb")])


@pytest.mark.parametrize("line", ["Syntax error parsing breakpoint specification", "Error: no such vector v(x)",
                                  "OSDI(debug) n.x1: WARNING: ... Error: Transient op failed, timestep too small",
                                  "fatal: out of memory", "doAnalyses: TRAN:  Timestep too small"])
def test_error_pattern_catches_every_ngspice_error_line(line):
    assert spice.ERROR.search(f"Note: starting\n{line}\nerrors = 0\n")


@pytest.mark.parametrize("line", ["errors = 0", "match_error_ps = 3.1", "pda_error_pct = 1.9",
                                  "OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"])
def test_error_pattern_passes_figures_and_warnings(line):
    assert not spice.ERROR.search(f"Note: starting\n{line}\n")


SER84 = (ROOT / "spice" / "ser84.sp").read_text()


def test_serializer_stand_in_keeps_the_clock_inverters_and_ties_the_word():
    text, kept = lane.serializer_stand_in(SER84, [1, 0, 1, 0, 1, 0, 1, 0])
    assert kept == ["XN0", "XP0", "XN1", "XP1", "C1", "C2"]
    lines = text.split("\n")
    assert lines[0] == ".subckt ser84_strobe q0 q1 q2 q3 ck0 ck2 vdd vss"
    assert [line for line in lines if line.startswith("vtie")] == [
        "vtieq0 q0 vdd 0", "vtieq1 q1 vss 0", "vtieq2 q2 vdd 0", "vtieq3 q3 vss 0"]
    assert not any(line.split()[0].lower() in ("xdiv", "xh5", "xm0", "xf0", "c3", "c6") for line in lines[1:-1])
    gates = {line.split()[2] for line in lines if line.startswith("X")}
    assert gates == {"ck0", "ck2"}


def test_serializer_stand_in_follows_the_word_in_both_orders():
    text, _ = lane.serializer_stand_in(SER84, [0, 1, 0, 1, 0, 1, 0, 1])
    assert "vtieq0 q0 vss 0" in text and "vtieq1 q1 vdd 0" in text and "vtieq3 q3 vdd 0" in text


@pytest.mark.parametrize("word", [[1, 1, 0, 0, 0, 0, 1, 1], [1, 0, 1, 0], [1, 0, 1, 0, 1, 0, 1, 1]])
def test_serializer_stand_in_refuses_a_word_whose_outputs_would_move(word):
    with pytest.raises(lane.SimulationFailed):
        lane.serializer_stand_in(SER84, word)


def test_serializer_stand_in_refuses_a_missing_cell_or_clock_load():
    with pytest.raises(lane.SimulationFailed):
        lane.serializer_stand_in(CELL, [1, 0, 1, 0, 1, 0, 1, 0])
    unclocked = SER84.replace("c0 ck2 v", "c0 ckx v").replace("c2 ck0 v", "c2 ckx v")
    with pytest.raises(lane.SimulationFailed):
        lane.serializer_stand_in(unclocked, [1, 0, 1, 0, 1, 0, 1, 0])


def serializer_setting(tmp_path):
    import types
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SER84)
    return types.SimpleNamespace(netlist=netlist, vdd=1.2)


CHECKED = "clock_skew_s = 7.2e-14\nleft_out_w = 3.48e-05\nclock_load_w = -2.9e-10\nwhole_w = 4.85e-05\n"


def test_serializer_check_reads_its_run(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(lane, "run_ngspice", lambda setting, name, body: decks.append(body) or CHECKED)
    found = lane.serializer_check(serializer_setting(tmp_path))
    assert found["left_out_w"] == pytest.approx(3.48e-5) and found["clock_skew_s"] == pytest.approx(7.2e-14)
    assert found["kept"] == ["XN0", "XP0", "XN1", "XP1", "C1", "C2"]
    deck = decks[0].split("\n")
    assert any(line.startswith("xserw ") and line.endswith(" ser84") for line in deck)
    assert any(line.startswith("xsers ") and line.endswith(" ser84_strobe") for line in deck)
    assert "meas tran charge_serw integ i(vsupserw) from=6.0000e-09 to=1.6000e-08" in deck


@pytest.mark.parametrize("text", [CHECKED.replace("7.2e-14", "6e-13"), CHECKED.replace("left_out_w = 3.48e-05\n", ""),
                                  CHECKED.replace("3.48e-05", "5.1e-05"), CHECKED.replace("3.48e-05", "-1e-06"),
                                  CHECKED.replace("whole_w = 4.85e-05", "whole_w = ")])
def test_serializer_check_fails_on_a_moved_clock_a_missing_figure_or_an_odd_power(monkeypatch, tmp_path, text):
    monkeypatch.setattr(lane, "run_ngspice", lambda setting, name, body: text)
    with pytest.raises(lane.SimulationFailed):
        lane.serializer_check(serializer_setting(tmp_path))


def test_left_out_power_is_added_to_its_supply_over_the_counted_bits():
    energy = {name: 1e-12 for name in lane.SUPPLIES}
    piece = {"window": (8, 16), "energy": energy, "piece": lane.measure.Piece(0, 8, 1.6, 4e-12, 4e-12)}
    added = lane.with_left_out(piece, {"vtxs": 1e-3})
    # 1 mW over 8 bits of 625 ps
    assert added["energy"]["vtxs"] == pytest.approx(1e-12 + 5e-12)
    assert added["energy"]["vtxd"] == pytest.approx(1e-12)
    assert added["piece"].energy_strobe_j == pytest.approx(9e-12)
    assert added["piece"].energy_data_j == pytest.approx(4e-12)
    assert piece["energy"]["vtxs"] == 1e-12


def test_left_out_energy_a_bit_counts_the_strobe_at_its_share():
    assert lane.left_out_pj_per_bit({"vtxs": 8e-6}) == pytest.approx(8e-6 * 625e-12 / 8 * 1e12)
    assert lane.left_out_pj_per_bit({"vrxd": 8e-6}) == pytest.approx(8e-6 * 625e-12 * 1e12)


def test_lane_deck_sends_the_strobe_through_the_serializer_stand_in(tmp_path):
    lines = lane_deck_lines(tmp_path)
    strobe = next(line for line in lines if line.startswith("xtxs ")).split()
    data = next(line for line in lines if line.startswith("xtxd ")).split()
    assert strobe[-1] == "txstrobe" and data[-1] == "txbit"
    assert ".subckt ser84_strobe q0 q1 q2 q3 ck0 ck2 vdd vss" in lines
    assert not any("tiehi" in line or "tielo" in line for line in lines)
    top = (ROOT / "benches" / "lane_top.sp").read_text()
    assert "xser q0 q1 q2 q3 ck0 ck2 vdd vss ser84_strobe" in top



def rises_s(line, until_s=12e-9):
    """Start times of the rising edges of a phase source's pulse, and its level at t = 0."""
    import re
    low, high, delay, rise, fall, width, period = re.search(r"pulse\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)", line).groups()
    delay, width, period = float(delay), float(width), float(period)
    edge = 50e-12
    assert (rise, fall) == ("50p", "50p")
    first = delay if low == "0" else delay + edge + width
    starts = []
    while first < until_s:
        starts.append(round(first * 1e12))
        first += period
    return starts, low != "0"


def test_phases_run_from_the_start_on_their_own_edges():
    sources = [line for line in lane.phase_sources() if line.startswith("vph")]
    period = 4 * lane.UI_S
    for phase, line in enumerate(sources):
        starts, high = rises_s(line)
        first = (lane.PHASE_START_S + phase * lane.UI_S) % period
        assert starts == [round((first + n * period) * 1e12) for n in range(len(starts))]
        # high at t = 0 when the last rise before it lies within half a period
        assert high == (first > period / 2)
    assert [rises_s(line)[1] for line in sources] == [False, True, True, False]


def test_pieces_follow_the_cap():
    assert [lane.pieces_for(jobs) for jobs in (1, 2, 3, 4, 8, 0)] == [1, 1, 1, 2, 2, 2]
