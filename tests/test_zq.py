import importlib.util
import pathlib
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("zq", ROOT / "benches" / "zq.py")
zq = importlib.util.module_from_spec(spec)
spec.loader.exec_module(zq)

SLOTS = [(code, swap) for swap in (0, 1) for code in range(28, 36)]


def probe_lines(bits, swap=0, codes=range(28, 36), vdd=1.2):
    return "\n".join(f"code {code} swap {swap} out_v {vdd * bit:g} dv_mv {code - 31.5:g}" for code, bit in zip(codes, bits))


# deck parameters

def test_with_params_sets_each_value_once():
    deck = "title\n.param phase=0 pucode=32 rzq=240\n.param tstart=20n\nvdd vdd 0 {vdd}\n"
    text = zq.with_params(deck, phase=1, pucode=31, rzq=120)
    assert ".param phase=1 pucode=31 rzq=120\n" in text
    assert ".param tstart=20n" in text


def test_with_params_fails_on_a_missing_or_repeated_name():
    with pytest.raises(zq.SimulationFailed):
        zq.with_params(".param phase=0\n", pucode=3)
    with pytest.raises(zq.SimulationFailed):
        zq.with_params(".param phase=0\n.param phase=1\n", phase=1)


def test_the_bench_decks_take_their_parameters():
    assert ".param phase=1 pucode=31 rzq=120" in zq.with_params((ROOT / "benches" / "zq_dc.sp").read_text(), phase=1, pucode=31, rzq=120)
    assert ".param drv_pd=17 term_pu=40" in zq.with_params((ROOT / "benches" / "zq_legs.sp").read_text(), drv_pd=17, term_pu=40)


# operating points

def test_parse_dc_reads_the_tt_run():
    dv = zq.parse_dc((CASES / "zq_dc_pu_tt.txt").read_text())
    assert len(dv) == 64
    assert dv[0] == pytest.approx(-167.8)
    assert dv[31] < 0 < dv[32]
    assert zq.dc_trip(dv, 0) == 31


def test_parse_dc_fails_on_garbled_missing_or_repeated_lines():
    text = (CASES / "zq_dc_pu_tt.txt").read_text()
    with pytest.raises(zq.SimulationFailed):
        zq.parse_dc(text.replace("code 17 dv_mv", "code 17 dv_mv nan", 1))
    with pytest.raises(zq.SimulationFailed):
        zq.parse_dc("\n".join(line for line in text.split("\n") if not line.startswith("code 40 ")))
    with pytest.raises(zq.SimulationFailed):
        zq.parse_dc(text + "\ncode 40 dv_mv 3.0\n")
    with pytest.raises(zq.SimulationFailed):
        zq.parse_dc("")


def test_dc_trip_follows_the_phase_sense():
    rising = [4.0 * (code - 31.5) for code in range(64)]
    falling = [-value for value in rising]
    assert zq.dc_trip(rising, 0) == 31
    assert zq.dc_trip(falling, 1) == 31
    # the other sense is a node that moves the wrong way
    with pytest.raises(zq.SimulationFailed):
        zq.dc_trip(falling, 0)
    with pytest.raises(zq.SimulationFailed):
        zq.dc_trip(rising, 1)


def test_dc_trip_at_both_ends_of_the_range():
    assert zq.dc_trip([code - 100.0 for code in range(64)], 0) == 63
    assert zq.dc_trip([code + 1.0 for code in range(64)], 0) == -1


def test_dc_trip_fails_on_a_flat_step():
    dv = [4.0 * (code - 31.5) for code in range(64)]
    dv[20] = dv[19]
    with pytest.raises(zq.SimulationFailed):
        zq.dc_trip(dv, 0)


def test_window_sits_around_the_trip_inside_the_range():
    assert zq.window(31, 4) == list(range(28, 36))
    assert zq.window(-1, 4) == list(range(0, 8))
    assert zq.window(63, 4) == list(range(56, 64))
    assert zq.window(2, 4) == list(range(0, 8))
    assert zq.window(31, 32) == list(range(64))


# decisions and the model

def test_parse_decisions_reads_the_tt_run():
    found = zq.parse_decisions((CASES / "zq_probe_pu_tt.txt").read_text(), 1.2, SLOTS)
    assert [found[(code, 0)][0] for code in range(28, 36)] == [0, 0, 0, 0, 1, 1, 1, 1]
    assert [found[(code, 1)][0] for code in range(28, 36)] == [0, 0, 0, 0, 1, 1, 1, 1]
    assert found[(31, 0)][1] == pytest.approx(-2.4631)
    assert found[(32, 1)][1] == pytest.approx(0.9618)


def test_parse_decisions_takes_lines_in_any_order():
    text = (CASES / "zq_probe_pu_tt.txt").read_text()
    lines = text.split("\n")
    assert zq.parse_decisions("\n".join(reversed(lines)), 1.2, SLOTS) == zq.parse_decisions(text, 1.2, SLOTS)


def test_parse_decisions_fails_on_no_decision_missing_or_garbled_lines():
    text = (CASES / "zq_probe_pu_tt.txt").read_text()
    with pytest.raises(zq.SimulationFailed):
        zq.parse_decisions(text.replace("code 32 swap 0 out_v 1.19835", "code 32 swap 0 out_v 0.61"), 1.2, SLOTS)
    with pytest.raises(zq.SimulationFailed):
        zq.parse_decisions(text.replace("code 33 swap 1 out_v", "code 33 swap 1 outv"), 1.2, SLOTS)
    with pytest.raises(zq.SimulationFailed):
        zq.parse_decisions("\n".join(line for line in text.split("\n") if not line.startswith("code 35 swap 1")), 1.2, SLOTS)
    with pytest.raises(zq.SimulationFailed):
        zq.parse_decisions(text + "\ncode 36 swap 0 out_v 1.2 dv_mv 15\n", 1.2, SLOTS)


def test_model_table_extends_the_probed_codes_for_the_pull_up():
    found = zq.parse_decisions((CASES / "zq_probe_pu_tt.txt").read_text(), 1.2, SLOTS)
    table = zq.model_table(found, 0, list(range(28, 36)))
    for swap in (0, 1):
        assert table[swap] == [0] * 32 + [1] * 32


def test_model_table_has_the_pull_down_the_other_way():
    found = zq.parse_decisions((CASES / "zq_probe_pd_tt.txt").read_text(), 1.2, SLOTS)
    table = zq.model_table(found, 1, list(range(28, 36)))
    for swap in (0, 1):
        assert table[swap] == [1] * 32 + [0] * 32


def test_model_table_asks_for_more_codes_while_an_end_is_unsettled():
    decisions = {(code, swap): (int(code >= 28), 0.0) for swap in (0, 1) for code in range(28, 36)}
    assert zq.model_table(decisions, 0, list(range(28, 36))) is None
    decisions = {(code, swap): (0, 0.0) for swap in (0, 1) for code in range(28, 36)}
    assert zq.model_table(decisions, 0, list(range(28, 36))) is None
    # at the end of the range no code lies beyond: the unmeetable resistor
    decisions = {(code, swap): (0, 0.0) for swap in (0, 1) for code in range(56, 64)}
    assert zq.model_table(decisions, 0, list(range(56, 64))) == {0: [0] * 64, 1: [0] * 64}


def test_model_table_fails_on_a_decision_that_turns_twice_or_backwards():
    bits = [0, 0, 1, 0, 1, 1, 1, 1]
    decisions = {(code, swap): (bit, 0.0) for swap in (0, 1) for code, bit in zip(range(28, 36), bits)}
    with pytest.raises(zq.SimulationFailed):
        zq.model_table(decisions, 0, list(range(28, 36)))
    decisions = {(code, swap): (int(code < 32), 0.0) for swap in (0, 1) for code in range(28, 36)}
    with pytest.raises(zq.SimulationFailed):
        zq.model_table(decisions, 0, list(range(28, 36)))


def test_trip_mv_is_midway_between_the_codes_beside_the_turn():
    found = zq.parse_decisions((CASES / "zq_probe_pu_tt.txt").read_text(), 1.2, SLOTS)
    assert zq.trip_mv(found, list(range(28, 36)), 0) == pytest.approx((-2.4631 + 1.1657) / 2)
    assert zq.trip_mv(found, list(range(28, 36)), 1) == pytest.approx((-2.7024 + 0.9618) / 2)
    flat = {(code, 0): (0, -1.0) for code in range(56, 64)}
    assert zq.trip_mv(flat, list(range(56, 64)), 0) is None


def test_table_text_orders_case_phase_swap_code():
    case = {0: {0: [0] * 64, 1: [1] * 64}, 1: {0: [0] * 63 + [1], 1: [1] + [0] * 63}}
    lines = zq.table_text([case]).split()
    assert len(lines) == 256
    assert lines[0:64] == ["0"] * 64
    assert lines[64:128] == ["1"] * 64
    assert lines[128 + 63] == "1" and lines[128 + 62] == "0"
    assert lines[192] == "1" and lines[193] == "0"
    with pytest.raises(zq.SimulationFailed):
        zq.table_text([{0: {0: [0] * 63, 1: [0] * 64}, 1: {0: [0] * 64, 1: [0] * 64}}])
    with pytest.raises(zq.SimulationFailed):
        zq.table_text([{0: {0: [0] * 63 + [2], 1: [0] * 64}, 1: {0: [0] * 64, 1: [0] * 64}}])


def test_parse_trace_keeps_each_change_of_code():
    text = "trace 0 7 0 0 32\ntrace 0 8 0 0 32\ntrace 0 15 0 0 16\ntrace 0 23 0 1 16\nnoise\ntrace 1 99 1 0 16\n"
    assert zq.parse_trace(text) == [(0, 7, 0, 0, 32), (0, 15, 0, 0, 16), (0, 23, 0, 1, 16), (1, 99, 1, 0, 16)]


# the logic on a known model (Icarus)

def threshold_table(phase, strong_from):
    """cmp = 1 from code strong_from up for the pull-up, below it for the pull-down."""
    return [int(code >= strong_from) if phase == 0 else int(code < strong_from) for code in range(64)]


def logic_setting(tmp_path):
    return types.SimpleNamespace(folder=tmp_path, cpu_s={})


def test_logic_keeps_the_rounded_mean_of_both_swaps(tmp_path):
    case = {0: {0: threshold_table(0, 33), 1: threshold_table(0, 30)},
            1: {0: threshold_table(1, 41), 1: threshold_table(1, 44)}}
    found = zq.run_logic(logic_setting(tmp_path), "logic", [case])
    # pull-up searches end at 32 and 29, pull-down at 40 and 43
    assert found["pu_code"] == 31
    assert found["pd_code"] == 42
    assert found["zq_err"] == 0
    assert found["cycles"] == 192


def test_logic_swapped_offsets_give_the_same_code(tmp_path):
    case = {0: {0: threshold_table(0, 30), 1: threshold_table(0, 33)},
            1: {0: threshold_table(1, 44), 1: threshold_table(1, 41)}}
    found = zq.run_logic(logic_setting(tmp_path), "logic", [case])
    assert (found["pu_code"], found["pd_code"]) == (31, 42)


def test_logic_unmeetable_resistor_sets_zq_err_and_keeps_the_codes(tmp_path):
    good = {0: {0: threshold_table(0, 26), 1: threshold_table(0, 26)},
            1: {0: threshold_table(1, 37), 1: threshold_table(1, 37)}}
    # too strong a resistor: zq stays below the reference at every code
    unmet = {0: {0: [0] * 64, 1: [0] * 64}, 1: good[1]}
    found = zq.run_logic(logic_setting(tmp_path), "logic", [good, unmet])
    assert (found["pu_code"], found["pd_code"], found["zq_err"]) == (25, 36, 0)
    assert (found["err_pu_code"], found["err_pd_code"], found["err_zq_err"]) == (25, 36, 1)


def test_logic_too_weak_a_resistor_ends_at_code_0(tmp_path):
    good = {0: {0: threshold_table(0, 26), 1: threshold_table(0, 26)},
            1: {0: threshold_table(1, 37), 1: threshold_table(1, 37)}}
    unmet = {0: {0: [1] * 64, 1: [1] * 64}, 1: good[1]}
    found = zq.run_logic(logic_setting(tmp_path), "logic", [good, unmet])
    assert (found["err_pu_code"], found["err_zq_err"]) == (25, 1)


def test_logic_fails_on_a_short_table(tmp_path, monkeypatch):
    case = {0: {0: [0] * 64, 1: [0] * 64}, 1: {0: [0] * 64, 1: [0] * 64}}
    monkeypatch.setattr(zq, "table_text", lambda cases: "0\n" * 100)
    with pytest.raises(zq.SimulationFailed):
        zq.run_logic(logic_setting(tmp_path), "logic", [case])


# decks at a setting

def netlist_setting(tmp_path, cells):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
    return types.SimpleNamespace(netlist=netlist, folder=tmp_path, cpu_s={}, vdd=1.2)


def test_deck_body_gives_cell_includes_to_the_netlist_and_keeps_the_replica(tmp_path):
    setting = netlist_setting(tmp_path, ["drv", "drv_leg", "term", "term_leg", "pad", "zq_cmp"])
    body = zq.deck_body(setting, ROOT / "benches" / "zq_dc.sp")
    assert f".include {ROOT}/spice/zq_rep.sp" in body
    for cell in ("drv", "term", "pad", "zq_cmp"):
        assert f"spice/{cell}.sp" not in body
    assert "$ROOT" not in body
    assert zq.replica_include(setting) == f".include {ROOT}/spice/zq_rep.sp"


def test_deck_body_keeps_a_cell_the_netlist_lacks(tmp_path):
    setting = netlist_setting(tmp_path, ["drv", "drv_leg", "term", "term_leg", "pad"])
    body = zq.deck_body(setting, ROOT / "benches" / "zq_dc.sp")
    assert f".include {ROOT}/spice/zq_cmp.sp" in body
    with pytest.raises(zq.SimulationFailed):
        zq.check_cells(setting)


def test_probe_deck_holds_each_code_one_cycle_swap_low_then_high(tmp_path):
    setting = netlist_setting(tmp_path, ["drv", "drv_leg", "term", "term_leg", "pad", "zq_cmp", "zq_rep"])
    body = zq.probe_body(setting, 1, 41, 240, [30, 31])
    assert zq.replica_include(setting) == ""
    echoes = [line for line in body.split("\n") if line.startswith("echo")]
    assert [line.split()[1:5] for line in echoes] == [['"code', "30", "swap", "0"], ['"code', "31", "swap", "0"],
                                                      ['"code', "30", "swap", "1"], ['"code', "31", "swap", "1"]]
    # pull-down lines swept, pull-up lines held at 41 = 101001b, active high
    assert "vpu0 pus0 0 1.2" in body and "vpu1 pus1 0 0" in body and "vpu5 pus5 0 1.2" in body
    # code 30 = 011110b: bit 0 low, bit 1 high from the start; code 31 turns bit 0 on one cycle later
    assert "vpd1 pds1 0 pwl(0 1.2)" in body
    assert "vpd0 pds0 0 pwl(0 0 3.0150e-08 0 3.0200e-08 1.2 4.0150e-08 1.2 4.0200e-08 0 5.0150e-08 0 5.0200e-08 1.2)" in body
    assert "vphase pp 0 1.2" in body
