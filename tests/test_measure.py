import pathlib

import numpy as np
import pytest

from model import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
UI = 625e-12


def square(freq_hz, cycles, edge_s, high=1.0, low=0.0, start_s=0.0):
    """Breakpoints of a square wave with linear edges; rising edges centred on start + k / f."""
    half = 0.5 / freq_hz
    times, volts = [start_s - half], [low]
    for k in range(cycles):
        rise = start_s + k / freq_hz
        times += [rise - edge_s / 2, rise + edge_s / 2, rise + half - edge_s / 2, rise + half + edge_s / 2]
        volts += [low, high, high, low]
    return np.array(times), np.array(volts)


def nrz(bits, one, zero, edge_s, ui_s=UI):
    """Breakpoints of an NRZ stream with linear edges centred on the bit boundaries k * ui."""
    level = np.where(np.asarray(bits) == 1, one, zero)
    times, volts = [0.0], [level[0]]
    for k in range(1, len(level)):
        if level[k] != level[k - 1]:
            times += [k * ui_s - edge_s / 2, k * ui_s + edge_s / 2]
            volts += [level[k - 1], level[k]]
    times.append(len(level) * ui_s)
    volts.append(level[-1])
    return np.array(times), np.array(volts)


# read_wrdata

@pytest.mark.parametrize("name", ["pair", "single", "vecnames"])
def test_wrdata_layouts_give_the_same_columns(name):
    data = measure.read_wrdata(CASES / f"measure_wrdata_{name}.txt", ["a", "b"])
    assert list(data) == ["time", "a", "b"]
    assert np.allclose(data["time"], [0, 1e-10, 2e-10, 3e-10, 4e-10], rtol=0, atol=1e-22)
    assert np.allclose(data["a"], [0.0, 0.3, 0.6, 0.9, 1.2])
    assert np.allclose(data["b"], [1.2, 1.1, 0.5, 0.1, 0.0])


def test_wrdata_names_follow_the_columns():
    data = measure.read_wrdata(CASES / "measure_wrdata_single.txt", ("b", "a"))
    assert list(data) == ["time", "b", "a"]
    assert data["b"][1] == pytest.approx(0.3)
    assert data["a"][1] == pytest.approx(1.1)


@pytest.mark.parametrize("case, names", [
    ("pair", ["a"]), ("pair", ["a", "b", "c"]), ("single", ["a"]), ("single", ["a", "b", "c"]),
    ("skewed", ["a", "b"]), ("short_row", ["a", "b"]), ("text", ["a", "b"]), ("backwards", ["a", "b"]),
    ("missing", ["a", "b"]), ("pair", []), ("pair", ["a", "a"]), ("pair", ["time", "b"]),
])
def test_wrdata_rejects_garbled_input(case, names):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / f"measure_wrdata_{case}.txt", names)


def test_wrdata_rejects_empty_and_non_finite(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    (tmp_path / "nan.txt").write_text(" 0.0 1.0\n 1.0 nan\n")
    for path in ("empty.txt", "nan.txt"):
        with pytest.raises(ValueError):
            measure.read_wrdata(tmp_path / path, ["a"])


# prbs7

def test_prbs7_known_start_and_recurrence():
    bits = measure.prbs7(300)
    assert bits.dtype == np.uint8
    assert "".join(map(str, bits[:21])) == "000000100000110000101"
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_period_and_balance():
    bits = measure.prbs7(127 * 3, seed=0x35)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.count_nonzero(bits[:127]) == 64
    run = max(len(r) for r in "".join(map(str, bits[:127 + 7])).split("0"))
    assert run == 7


def test_prbs7_seed_moves_the_phase_only():
    a, b = measure.prbs7(127), measure.prbs7(127, seed=1)
    assert not np.array_equal(a, b)
    assert any(np.array_equal(np.roll(a, k), b) for k in range(127))


@pytest.mark.parametrize("count, seed", [(10, 0), (10, 128), (10, -1), (10, 1.5), (0, 1), (-3, 1), (2.0, 1)])
def test_prbs7_rejects_bad_seed_or_count(count, seed):
    with pytest.raises(ValueError):
        measure.prbs7(count, seed)


# crossings, period, rate

def test_crossings_of_an_asymmetric_wave():
    # 100 ps rise, 300 ps fall, 0 -> 1 V: 0.25 V is crossed 25 ps into the rise, 225 ps into the fall
    t = np.array([0, 100, 400, 500, 800]) * 1e-12
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    rise = measure.crossings(t, v, 0.25, "rise")
    fall = measure.crossings(t, v, 0.25, "fall")
    assert np.allclose(rise, [25e-12, 425e-12], rtol=0, atol=1e-18)
    assert np.allclose(fall, [325e-12, 725e-12], rtol=0, atol=1e-18)
    both = measure.crossings(t, v, 0.25, "both")
    assert np.allclose(both, [25e-12, 325e-12, 425e-12, 725e-12], rtol=0, atol=1e-18)


def test_crossing_on_a_sample_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert np.array_equal(measure.crossings(t, [-1, 0, 1, 0, -1], 0, "rise"), [1.0])
    assert np.array_equal(measure.crossings(t, [-1, 0, 1, 0, -1], 0, "fall"), [3.0])
    assert measure.crossings(t, [1, 1, 2, 3, 1], 0, "both").size == 0


@pytest.mark.parametrize("edge", ["rising", "up", "", None])
def test_crossings_rejects_bad_edge(edge):
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, edge)


def test_rate_of_an_800_mhz_strobe_is_1_6_gbps():
    t, v = square(800e6, 12, 40e-12, high=1.2, low=0.0)
    assert measure.period_s(t, v, 0.6) == pytest.approx(1.25e-9, rel=1e-9)
    assert measure.rate_gbps_from_strobe(t, v, 0.6) == pytest.approx(1.6, rel=1e-9)


def test_period_skip_drops_a_slow_start():
    t, v = square(800e6, 10, 40e-12)
    t = np.concatenate(([t[0] - 2e-9, t[0] - 1.9e-9, t[0] - 1.5e-9], t))
    v = np.concatenate(([0.0, 1.0, 1.0], v))   # an early edge 2.75 ns before the first
    assert measure.period_s(t, v, 0.5, skip=1) == pytest.approx(1.25e-9, rel=1e-9)
    assert measure.period_s(t, v, 0.5) > 1.3e-9


def test_period_needs_three_crossings():
    t, v = square(800e6, 3, 40e-12)
    assert measure.period_s(t, v, 0.5) == pytest.approx(1.25e-9, rel=1e-9)
    for skip in (1, 5):
        with pytest.raises(ValueError):
            measure.period_s(t, v, 0.5, skip=skip)
    with pytest.raises(ValueError):
        measure.period_s(t, v, 0.5, skip=-1)


@pytest.mark.parametrize("t, v", [
    ([0, 1, 1, 2], [0, 1, 0, 1]), ([0, 2, 1, 3], [0, 1, 0, 1]), ([0, 1, 2], [0, 1]),
    ([], []), ([0, 1, 2], [0, np.nan, 1]), ([0, 1, 2], ["0", "x", "1"]), ([[0, 1], [2, 3]], [[0, 1], [0, 1]]),
])
def test_traces_reject_garbled_input(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "both")


# sampling and bits

def test_sample_at_reads_known_bits():
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    t, v = nrz(bits, 0.3, -0.3, 100e-12)
    got = measure.sample_at(t, v, (np.arange(8) + 0.5) * UI, 0.0)
    assert got.dtype == np.uint8
    assert np.array_equal(got, bits)
    assert np.array_equal(measure.sample_at(t, v, (np.arange(8) + 0.5) * UI, 0.35), np.zeros(8))
    assert np.array_equal(measure.sample_at(t, v, [0.0, 8 * UI], 0.0), [1, 0])


@pytest.mark.parametrize("instants", [[-1e-12], [8 * UI + 1e-12], [], [np.nan]])
def test_sample_at_rejects_instants_outside_the_record(instants):
    t, v = nrz([1, 0, 0, 1, 1, 0, 1, 0], 0.3, -0.3, 100e-12)
    with pytest.raises(ValueError):
        measure.sample_at(t, v, instants, 0.0)


def test_words_to_bits_keeps_column_0_first():
    words = np.zeros((2, 8), dtype=np.uint8)
    words[0, 0] = 1
    words[1, 6] = 1
    assert "".join(map(str, measure.words_to_bits(words))) == "1000000000000010"


@pytest.mark.parametrize("words", [np.zeros((2, 7)), np.zeros(8), np.zeros((0, 8)), np.full((1, 8), 2)])
def test_words_to_bits_rejects_bad_shape_or_values(words):
    with pytest.raises(ValueError):
        measure.words_to_bits(words)


# alignment and errors

SENT = measure.prbs7(400)


def test_align_positive_shift():
    found = measure.align_bits(SENT, SENT[5:305], 64)
    assert (found.shift, found.inverted, found.errors, found.bits) == (5, False, 0, 300)


def test_align_negative_shift():
    received = np.concatenate(([1, 0, 1, 1, 0], SENT[:295])).astype(np.uint8)
    found = measure.align_bits(SENT, received, 64)
    assert (found.shift, found.inverted, found.errors, found.bits) == (-5, False, 0, 295)


def test_align_negative_shift_places_errors_in_received():
    received = np.concatenate(([1, 0, 1, 1, 0], SENT[:295])).astype(np.uint8)
    received[[5, 40]] ^= 1
    found = measure.align_bits(SENT, received, 64)
    assert (found.shift, found.errors) == (-5, 2)
    assert np.array_equal(found.positions, [5, 40])


def test_align_takes_the_nearest_of_equal_prbs_periods():
    sent = measure.prbs7(127 * 3)
    found = measure.align_bits(sent, sent[130:230], 64)
    assert (found.shift, found.errors, found.bits) == (3, 0, 100)
    found = measure.align_bits(sent[130:230], sent, 64)
    assert (found.shift, found.errors, found.bits) == (-3, 0, 100)


def test_align_longer_received_than_sent():
    received = np.concatenate((np.zeros(9, np.uint8), SENT[:100], np.ones(200, np.uint8)))
    found = measure.align_bits(SENT[:100], received, 64)
    assert (found.shift, found.errors, found.bits) == (-9, 0, 100)


def test_align_reports_an_inverted_stream():
    found = measure.align_bits(SENT, 1 - SENT[5:305], 64)
    assert (found.shift, found.inverted, found.errors) == (5, True, 0)


def test_align_finds_three_planted_errors():
    received = SENT[5:305].copy()
    received[[17, 100, 250]] ^= 1
    found = measure.align_bits(SENT, received, 64)
    assert (found.shift, found.inverted, found.errors, found.bits) == (5, False, 3, 300)
    assert np.array_equal(found.positions, [17, 100, 250])
    assert (found["shift"], found["inverted"], found["errors"]) == (5, False, 3)
    with pytest.raises(KeyError):
        found["__init__"]


def test_align_does_not_hide_errors_behind_a_shorter_overlap():
    # a shift of one PRBS period leaves out the damaged tail with 0 errors, but compares fewer bits
    sent = measure.prbs7(127 * 4)
    received = sent.copy()
    received[[-3, -10, -20]] ^= 1
    found = measure.align_bits(sent, received, 64)
    assert (found.shift, found.errors, found.bits) == (0, 3, 127 * 4)


def test_align_needs_the_overlap():
    with pytest.raises(ValueError):
        measure.align_bits(SENT[:50], SENT[:50], 64)
    for bad in ([], [0, 2, 1], np.zeros((8, 8))):
        with pytest.raises(ValueError):
            measure.align_bits(SENT, bad, 1)


def test_count_errors_over_a_window():
    received = SENT[5:305].copy()
    received[[17, 100, 250]] ^= 1       # sent indices 22, 105, 255
    assert measure.count_errors(SENT, received, 5, 5, 300) == 3
    assert measure.count_errors(SENT, received, 5, 23, 200) == 1
    assert measure.count_errors(SENT, received, 5, 106, 149) == 0
    assert measure.count_errors(SENT, received, 5, 255, 1) == 1


@pytest.mark.parametrize("shift, start, count", [(5, 4, 10), (5, 300, 6), (5, 5, 0), (-5, 390, 20), (5.0, 5, 10)])
def test_count_errors_rejects_an_uncovered_window(shift, start, count):
    with pytest.raises(ValueError):
        measure.count_errors(SENT, SENT[5:305], shift, start, count)


# energy

def test_energy_of_a_constant_current():
    t = np.linspace(0, 5e-9, 11)
    i = np.full(t.size, 10e-3)
    assert measure.energy_j(t, i, 1.2, 1e-9, 3e-9) == pytest.approx(24e-12, rel=1e-12)
    assert measure.energy_j(t, i, np.full(t.size, 1.2), 1.05e-9, 3.3e-9) == pytest.approx(27e-12, rel=1e-12)


def test_energy_of_a_ramp_takes_the_window_not_the_record():
    t = np.linspace(0, 4e-9, 9)
    i = t * 1e7                              # 0 -> 40 mA
    # integral of 1 V * 1e7 t from 1 to 3 ns = 0.5e7 (9 - 1) 1e-18
    assert measure.energy_j(t, i, 1.0, 1e-9, 3e-9) == pytest.approx(40e-12, rel=1e-12)
    assert measure.energy_j(t, -i, 1.0, 1e-9, 3e-9) == pytest.approx(-40e-12, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 6e-9), (3e-9, 1e-9), (2e-9, 2e-9)])
def test_energy_rejects_a_window_outside_the_record(start, stop):
    t = np.linspace(0, 5e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_j(t, np.ones(t.size), 1.2, start, stop)


def test_energy_rejects_a_garbled_supply():
    t = np.linspace(0, 5e-9, 11)
    for volts in (np.ones(5), np.nan, "1.2V"):
        with pytest.raises(ValueError):
            measure.energy_j(t, np.ones(t.size), volts, 1e-9, 2e-9)


def test_energy_per_bit():
    assert measure.energy_pj_per_bit(2e-9, 0.8e-9, 100) == pytest.approx(21.0)
    assert measure.energy_pj_per_bit(0.8e-9, 2e-9, 100) == pytest.approx(10.5)
    assert measure.energy_pj_per_bit(2e-9, 0.8e-9, 100, strobe_share=0.5) == pytest.approx(24.0)


@pytest.mark.parametrize("data, strobe, bits, share", [
    (-2e-9, 1e-9, 100, 0.125), (2e-9, -1e-9, 100, 0.125), (0.0, 1e-9, 100, 0.125), (2e-9, 1e-9, 0, 0.125),
    (np.nan, 1e-9, 100, 0.125), (2e-9, 1e-9, 100, 2.0), (2e-9, 1e-9, 100.0, 0.125),
])
def test_energy_per_bit_rejects_bad_input(data, strobe, bits, share):
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(data, strobe, bits, share)


# pulse peaks

@pytest.mark.parametrize("high, low", [(0.020, -0.030), (0.030, -0.020)])
def test_pulse_peaks_in_both_orders(high, low):
    t = np.array([0, 100, 200, 300, 400]) * 1e-12
    v = np.array([0.0, high, 0.0, low, 0.0])
    assert measure.pulse_peaks(t, v) == pytest.approx((high, 100e-12, low, 300e-12))
    assert measure.pulse_peaks(t, v[::-1]) == pytest.approx((high, 300e-12, low, 100e-12))


def test_pulse_peaks_rejects_empty():
    with pytest.raises(ValueError):
        measure.pulse_peaks([], [])


# eye

BITS = measure.prbs7(64)


def test_eye_folds_every_ui():
    t, v = nrz(BITS, 1.0, -0.5, 150e-12)
    phase, traces = measure.eye(t, v, UI, 0.5 * UI)
    assert phase.size == 129 and phase[-1] == pytest.approx(2 * UI)
    assert traces.shape == (62, 129)
    assert np.allclose(traces[:, 64], np.where(BITS[1:63] == 1, 1.0, -0.5))
    assert np.allclose(traces[7], np.interp(7.5 * UI + phase, t, v))


@pytest.mark.parametrize("one, zero", [(1.0, -0.5), (0.5, -1.0)])
def test_eye_opening_of_an_offset_eye(one, zero):
    # threshold 0 is crossed tr / 6 off the boundary, late on one edge and early on the other
    t, v = nrz(BITS, one, zero, 150e-12)
    for t0 in (0.5 * UI, 0.0):
        height, width = measure.eye_opening(*measure.eye(t, v, UI, t0))
        assert height == pytest.approx(1.0, abs=1e-9)
        assert width == pytest.approx(UI - 50e-12, abs=0.5e-12)


def test_eye_opening_around_a_threshold_at_mid_swing():
    t, v = nrz(BITS, 1.0, -0.5, 150e-12)
    height, width = measure.eye_opening(*measure.eye(t, v, UI, 0.5 * UI), threshold_v=0.25)
    assert height == pytest.approx(1.5, abs=1e-9)
    assert width == pytest.approx(UI, abs=0.5e-12)


def test_eye_opening_rejects_a_closed_or_one_sided_eye():
    phase = np.linspace(0, 2 * UI, 9)
    closed = np.array([np.ones(9), -np.ones(9), np.zeros(9)])
    with pytest.raises(ValueError):
        measure.eye_opening(phase, closed)
    with pytest.raises(ValueError):
        measure.eye_opening(phase, np.ones((3, 9)))
    with pytest.raises(ValueError):
        measure.eye_opening(phase, np.array([np.ones(9), -np.ones(9)]))   # never closes
    for bad in (np.ones((3, 8)), np.ones(9), np.full((3, 9), np.nan)):
        with pytest.raises(ValueError):
            measure.eye_opening(phase, bad)


@pytest.mark.parametrize("ui, t0", [(0.0, 0.0), (-UI, 0.0), (UI, -1e-12), (UI, 63 * UI)])
def test_eye_rejects_bad_ui_or_start(ui, t0):
    t, v = nrz(BITS, 1.0, -0.5, 150e-12)
    with pytest.raises(ValueError):
        measure.eye(t, v, ui, t0)


def test_plot_eye_is_a_small_png(tmp_path):
    t, v = nrz(BITS, 0.03, -0.03, 150e-12)
    path = tmp_path / "eye.png"
    measure.plot_eye(path, *measure.eye(t, v, UI, 0.5 * UI), "eye, tt", (9.4, -9.4), "pulse threshold")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < len(data) < 100_000
    with pytest.raises(ValueError):
        measure.plot_eye(tmp_path / "bad.png", np.arange(3), np.ones((2, 4)), "bad")


# pieces of the lane

@pytest.mark.parametrize("total, pieces", [(254, 4), (254, 3), (254, 1), (64, 8), (9, 2)])
def test_counted_windows_tile_once_from_word_boundaries(total, pieces):
    windows = measure.counted_windows(total, pieces)
    covered = [bit for start, stop in windows for bit in range(start, stop)]
    assert covered == list(range(total))
    assert all(start % 8 == 0 for start, _ in windows)
    assert len(windows) <= pieces


def test_counted_windows_split_254_in_four():
    assert measure.counted_windows(254, 4) == [(0, 64), (64, 128), (128, 192), (192, 254)]


@pytest.mark.parametrize("total, pieces", [(0, 4), (254, 0), (254.0, 4), ("254", 4)])
def test_counted_windows_reject_bad_counts(total, pieces):
    with pytest.raises(ValueError):
        measure.counted_windows(total, pieces)


def test_prbs7_slice_is_the_endless_stream():
    period = measure.prbs7(127)
    assert np.array_equal(measure.prbs7_slice(0, 254), measure.prbs7(254))
    assert np.array_equal(measure.prbs7_slice(120, 20), np.concatenate((period[120:], period[:13])))
    assert np.array_equal(measure.prbs7_slice(-16, 16), period[-16:])
    assert not np.array_equal(measure.prbs7_slice(-16, 16), period[:16])


def test_window_errors_counts_only_the_window():
    sent = measure.prbs7_slice(-16, 96)
    received = np.concatenate(([1, 0, 1], sent))
    received[3 + 5] ^= 1           # in the lead, not counted
    received[3 + 16 + 10] ^= 1     # in the window
    received[3 + 16 + 11] ^= 1
    errors, found = measure.window_errors(sent, received, 16, 64)
    assert (errors, found.shift, found.inverted) == (2, -3, False)


def test_window_errors_counts_an_inverted_record_as_all_wrong():
    sent = measure.prbs7_slice(0, 96)
    errors, found = measure.window_errors(sent, 1 - sent, 16, 64)
    assert errors == 64 and found.inverted


def test_window_errors_refuses_a_record_that_ends_inside_the_window():
    sent = measure.prbs7_slice(0, 96)
    with pytest.raises(ValueError):
        measure.window_errors(sent, sent[:60], 16, 64)
    with pytest.raises(ValueError):
        measure.window_errors(sent, sent[30:], 16, 64)


@pytest.mark.parametrize("received", [[], [0, 2, 1], np.ones((4, 8))])
def test_window_errors_rejects_a_garbled_record(received):
    with pytest.raises(ValueError):
        measure.window_errors(measure.prbs7_slice(0, 96), received, 16, 64)


def piece(errors=0, bits=64, rate=1.6, data=1e-9, strobe=8e-10):
    return measure.Piece(errors, bits, rate, data, strobe)


def test_lane_totals_add_pieces_and_keep_the_slowest_rate_in_both_orders():
    slow, fast = piece(errors=1, rate=1.59), piece(bits=62, rate=1.61, data=2e-9)
    for order in ([slow, fast], [fast, slow]):
        totals = measure.lane_totals(order)
        assert totals["errors"] == 1 and totals["bits"] == 126
        assert totals["rate_gbps"] == 1.59
        assert totals["energy_pj_per_bit"] == pytest.approx((3e-9 + 1.6e-9 / 8) / 126 * 1e12)


def test_lane_totals_reject_no_or_broken_pieces():
    with pytest.raises(ValueError):
        measure.lane_totals([])
    with pytest.raises(ValueError):
        measure.lane_totals([piece(rate=float("nan"))])
    with pytest.raises(ValueError):
        measure.lane_totals([piece(bits=0)])
