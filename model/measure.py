"""Measurements on the lane's waveforms: traces, rate, bits, energy, pulse peaks and eyes.

Every function raises ValueError on missing, empty, non-finite or garbled input, and never returns a
figure it could not measure.
"""

import dataclasses
import pathlib
import textwrap

import numpy as np


def _vector(values, what, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{what}: need a 1-D array of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: non-finite value")
    return array


def _scalar(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not a number") from None
    if not np.isfinite(number):
        raise ValueError(f"{what}: not finite")
    return number


def _integer(value, what, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{what}: not an integer")
    if value < minimum:
        raise ValueError(f"{what}: below {minimum}")
    return int(value)


def _trace(time_s, volts):
    time_s = _vector(time_s, "time", 2)
    volts = _vector(volts, "signal", 2)
    if time_s.size != volts.size:
        raise ValueError("time and signal differ in length")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time is not increasing")
    return time_s, volts


def _bits(values, what):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what}: need a non-empty 1-D bit array")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{what}: bits must be 0 or 1")
    return array.astype(np.uint8)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {"time": t, name: values, ...}.

    Both layouts: a time column before every vector (the default), or one time column
    (set wr_singlescale). A header line from set wr_vecnames is skipped. Real vectors only.
    """
    names = [names] if isinstance(names, str) else list(names)
    usable = all(isinstance(name, str) and name and name != "time" for name in names)
    if not names or not usable or len(set(names)) != len(names):
        raise ValueError("names: need distinct vector names other than 'time'")
    if not isinstance(path, (str, pathlib.PurePath)) or not pathlib.Path(path).is_file():
        raise ValueError(f"{path}: no such file")
    path = pathlib.Path(path)
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if lines and lines[0][0].lower() == "time":
        header = lines.pop(0)
        if lines and len(header) != len(lines[0]):
            raise ValueError(f"{path}: header has {len(header)} names for {len(lines[0])} columns")
    if not lines:
        raise ValueError(f"{path}: no data")
    width = len(lines[0])
    for number, row in enumerate(lines, 1):
        if len(row) != width:
            raise ValueError(f"{path}: data row {number} has {len(row)} columns, not {width}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: text in a number column") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    paired = width % 2 == 0 and np.array_equal(table[:, 0::2], np.repeat(table[:, :1], width // 2, 1))
    if paired and width == 2 * len(names):
        time_s, values = table[:, 0], table[:, 1::2]
    elif not paired and width == 1 + len(names):
        time_s, values = table[:, 0], table[:, 1:]
    else:
        layout = f"{width // 2} vectors with their own time" if paired else f"{width} columns"
        raise ValueError(f"{path}: {layout} do not fit {len(names)} names")
    if time_s.size < 2 or np.any(np.diff(time_s) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return {"time": time_s, **{name: values[:, k] for k, name in enumerate(names)}}


def prbs7(count, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1: each new bit is b6 xor b5 of the register, shifted in at b0 and sent."""
    count = _integer(count, "count", 1)
    seed = _integer(seed, "seed", 1)
    if seed > 0x7F:
        raise ValueError("seed: a PRBS7 register holds 7 bits")
    period = np.empty(127, dtype=np.uint8)
    state = seed
    for k in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        period[k] = bit
    return np.resize(period, count)


def crossings(time_s, volts, level_v, edge):
    """Interpolated times where the signal crosses the level (none: an empty array).

    A sample on the level counts as above it.
    """
    time_s, volts = _trace(time_s, volts)
    over = volts - _scalar(level_v, "level")
    above = over >= 0
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    pick = {"rise": rise, "fall": fall, "both": rise | fall}.get(edge)
    if pick is None:
        raise ValueError(f"edge: {edge!r} is not rise, fall or both")
    k = np.flatnonzero(pick)
    return time_s[k] - over[k] * (time_s[k + 1] - time_s[k]) / (over[k + 1] - over[k])


def period_s(time_s, volts, level_v, skip=0):
    """Mean period between rising crossings, after the first `skip` of them."""
    times = crossings(time_s, volts, level_v, "rise")[_integer(skip, "skip", 0):]
    if times.size < 3:
        raise ValueError(f"period: {times.size} rising crossings left, need 3")
    return (times[-1] - times[0]) / (times.size - 1)


def rate_gbps_from_strobe(time_s, volts, level_v, skip=0):
    """Data rate of a half-rate strobe: one bit an edge, two bits a period."""
    return 2.0 / period_s(time_s, volts, level_v, skip) / 1e9


def sample_at(time_s, volts, times_s, level_v):
    """Logic values at the given instants: 1 above the level, 0 at or below it."""
    time_s, volts = _trace(time_s, volts)
    times_s = _vector(np.atleast_1d(times_s), "instants")
    if times_s.min() < time_s[0] or times_s.max() > time_s[-1]:
        raise ValueError("instants: outside the record")
    return (np.interp(times_s, time_s, volts) > _scalar(level_v, "level")).astype(np.uint8)


def words_to_bits(words):
    """(N, 8) words, column 0 the earliest bit, as one bit stream."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 8 or words.shape[0] == 0:
        raise ValueError("words: need an (N, 8) array")
    return _bits(words.reshape(-1), "words")


def _correlation(a, b):
    """sum over i of a[i + s] * b[i], for s = -(len(b) - 1) .. len(a) - 1, by FFT; integer inputs."""
    size = a.size + b.size - 1
    return np.rint(np.fft.irfft(np.fft.rfft(a, size) * np.fft.rfft(b[::-1], size), size))


@dataclasses.dataclass(frozen=True)
class Alignment:
    shift: int          # received[i] is sent[i + shift]
    inverted: bool      # received is the complement of sent
    errors: int
    bits: int           # number compared
    positions: np.ndarray  # received indices of the errors

    def __getitem__(self, key):
        if key not in self.__dataclass_fields__:
            raise KeyError(key)
        return getattr(self, key)


def align_bits(sent, received, min_overlap):
    """Shift and polarity at the correlation peak over overlaps of at least min_overlap bits.

    Peak of (agreements - mismatches): at equal overlap that is the fewest mismatches, and a
    shorter overlap can't win by leaving errors out. Ties go to the smaller |shift|, then true polarity.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    min_overlap = _integer(min_overlap, "min_overlap", 1)
    if min(sent.size, received.size) < min_overlap:
        raise ValueError(f"align: no shift leaves {min_overlap} bits to compare")
    shifts = np.arange(-(received.size - 1), sent.size)
    overlap = _correlation(np.ones(sent.size), np.ones(received.size))
    score = _correlation(2.0 * sent - 1, 2.0 * received - 1)
    candidates = np.flatnonzero(overlap >= min_overlap)
    strength = np.abs(score[candidates])
    ties = candidates[strength == strength.max()]
    ties = ties[np.lexsort((score[ties] < 0, np.abs(shifts[ties])))]
    k = ties[0]
    shift, inverted = int(shifts[k]), bool(score[k] < 0)
    first, last = max(0, -shift), min(received.size, sent.size - shift)
    wrong = received[first:last] != (sent[first + shift:last + shift] ^ np.uint8(inverted))
    positions = first + np.flatnonzero(wrong)
    return Alignment(shift, inverted, int(positions.size), last - first, positions)


def count_errors(sent, received, shift, start, count):
    """Mismatches over sent[start:start + count] against received at received[i] = sent[i + shift]."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    shift = _integer(shift, "shift", -received.size)
    start = _integer(start, "start", 0)
    count = _integer(count, "count", 1)
    if start + count > sent.size:
        raise ValueError("count_errors: sent stream is shorter than the window")
    if start - shift < 0 or start + count - shift > received.size:
        raise ValueError("count_errors: received stream does not cover the window")
    window = sent[start:start + count]
    return int(np.count_nonzero(window != received[start - shift:start + count - shift]))


def energy_j(time_s, current_a, volts_v, t_start_s, t_stop_s):
    """Supply energy, the integral of V * I over [t_start, t_stop] by trapezoids.

    I is positive into the circuit from the supply: ngspice's source current is negative
    when the source delivers power, so pass -i(vsupply). volts_v is a trace or a constant.
    """
    time_s, current_a = _trace(time_s, current_a)
    if np.ndim(volts_v) == 0:
        volts_v = np.full(time_s.shape, _scalar(volts_v, "supply voltage"))
    volts_v = _vector(volts_v, "supply voltage")
    if volts_v.size != time_s.size:
        raise ValueError("supply voltage and time differ in length")
    t_start_s = _scalar(t_start_s, "t_start")
    t_stop_s = _scalar(t_stop_s, "t_stop")
    if not time_s[0] <= t_start_s < t_stop_s <= time_s[-1]:
        raise ValueError("energy: window is empty or outside the record")
    inside = (time_s > t_start_s) & (time_s < t_stop_s)
    grid = np.concatenate(([t_start_s], time_s[inside], [t_stop_s]))
    power_w = np.interp(grid, time_s, volts_v) * np.interp(grid, time_s, current_a)
    return float(np.trapezoid(power_w, grid))


def energy_pj_per_bit(e_data_j, e_strobe_j, bits, strobe_share=1 / 8):
    """Lane energy a bit: (E_data + E_strobe * share) / bits, in pJ."""
    e_data_j = _scalar(e_data_j, "data energy")
    e_strobe_j = _scalar(e_strobe_j, "strobe energy")
    strobe_share = _scalar(strobe_share, "strobe share")
    bits = _integer(bits, "bits", 1)
    if e_data_j <= 0 or e_strobe_j < 0:
        raise ValueError("energy: a supply delivered no energy or took it back (pass -i(v))")
    if not 0 <= strobe_share <= 1:
        raise ValueError("strobe share: outside 0..1")
    return (e_data_j + e_strobe_j * strobe_share) / bits * 1e12


def pulse_peaks(time_s, volts):
    """(largest value, its time, most negative value, its time) of a differential pulse."""
    time_s, volts = _trace(time_s, volts)
    high, low = int(np.argmax(volts)), int(np.argmin(volts))
    return float(volts[high]), float(time_s[high]), float(volts[low]), float(time_s[low])


def eye(time_s, volts, ui_s, t0_s, samples_per_ui=64):
    """Fold into 2-UI traces that start every UI from t0, on a uniform grid of ui / samples_per_ui.

    Put t0 one UI before the eye centre to measure, so that eye lies in the middle of the window.
    """
    time_s, volts = _trace(time_s, volts)
    ui_s = _scalar(ui_s, "ui")
    t0_s = _scalar(t0_s, "t0")
    spu = _integer(samples_per_ui, "samples_per_ui", 2)
    if ui_s <= 0 or not time_s[0] <= t0_s < time_s[-1]:
        raise ValueError("eye: ui must be positive and t0 inside the record")
    count = int(np.floor((time_s[-1] - t0_s) / ui_s * (1 + 1e-12))) - 1
    if count < 1:
        raise ValueError("eye: record holds less than 2 UI after t0")
    grid = np.minimum(t0_s + np.arange((count + 1) * spu + 1) * (ui_s / spu), time_s[-1])
    folded = np.lib.stride_tricks.sliding_window_view(np.interp(grid, time_s, volts), 2 * spu + 1)
    return np.arange(2 * spu + 1) * (ui_s / spu), folded[::spu].copy()


def eye_opening(phase_s, traces, threshold_v=0.0):
    """(height_v, width_s) of the eye around the threshold.

    At a phase the traces above the threshold are ones and the rest zeros; the margin there is
    min(lowest one - threshold, threshold - highest zero). Height = 2 * the largest margin in the
    middle UI (the largest eye centred on the threshold; an offset eye loses the offset twice).
    Width = the span around that best phase over which every trace stays on the side it has there,
    with its ends interpolated.
    """
    phase_s = _vector(phase_s, "phase", 5)
    traces = np.asarray(traces, dtype=float) if np.ndim(traces) == 2 else None
    if traces is None or traces.shape[1] != phase_s.size or traces.shape[0] < 2:
        raise ValueError("traces: need an (N >= 2, len(phase)) array")
    if not np.all(np.isfinite(traces)) or np.any(np.diff(phase_s) <= 0):
        raise ValueError("eye: non-finite trace or phase not increasing")
    threshold_v = _scalar(threshold_v, "threshold")
    ones = traces > threshold_v
    both = ones.any(axis=0) & ~ones.all(axis=0)
    upper = np.where(ones, traces, np.inf).min(axis=0) - threshold_v
    lower = threshold_v - np.where(ones, -np.inf, traces).max(axis=0)
    margin = np.minimum(upper, lower)
    middle = np.zeros(phase_s.size, dtype=bool)
    middle[(phase_s.size - 1) // 4:phase_s.size - (phase_s.size - 1) // 4] = True
    margin = np.where(middle & both, margin, -np.inf)
    best = int(np.argmax(margin))
    if margin[best] <= 0:
        raise ValueError("eye: closed, or every trace on one side of the threshold")
    side = ones[:, best]
    held = np.minimum(np.where(side[:, None], traces, np.inf).min(axis=0) - threshold_v,
                      threshold_v - np.where(side[:, None], -np.inf, traces).max(axis=0))
    closed = np.flatnonzero(held <= 0)
    left, right = closed[closed < best], closed[closed > best]
    if left.size == 0 or right.size == 0:
        raise ValueError("eye: does not close inside the window; put t0 one UI before its centre")
    a, b = left[-1], right[0]
    t_left = phase_s[a] + (phase_s[a + 1] - phase_s[a]) * -held[a] / (held[a + 1] - held[a])
    t_right = phase_s[b - 1] + (phase_s[b] - phase_s[b - 1]) * held[b - 1] / (held[b - 1] - held[b])
    return 2.0 * float(margin[best]), float(t_right - t_left)


def plot_eye(path, phase_s, traces, title, levels_mv=(), level_label=""):
    """A small PNG of the eye, in ps and mV, with dashed lines at levels_mv."""
    from matplotlib.figure import Figure

    phase_s = _vector(phase_s, "phase", 2)
    traces = np.asarray(traces, dtype=float)
    if traces.ndim != 2 or traces.shape[1] != phase_s.size or not np.all(np.isfinite(traces)):
        raise ValueError("traces: need a finite (N, len(phase)) array")
    figure = Figure(figsize=(4.0, 3.0), dpi=100)
    axes = figure.add_subplot()
    axes.plot(phase_s * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.5, alpha=0.3)
    for index, level in enumerate(levels_mv):
        axes.axhline(float(level), color="tab:red", linestyle="--", linewidth=0.8,
                     label=level_label if index == 0 and level_label else None)
    if level_label and len(levels_mv):
        axes.legend(fontsize=7, loc="upper right")
    axes.set_xlabel("phase (ps)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(textwrap.fill(str(title), 48), fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, format="png")
    size = pathlib.Path(path).stat().st_size
    if size >= 100_000:
        raise ValueError(f"{path}: plot is {size} bytes, over 100 kB")
    return path


def counted_windows(total_bits, pieces, word_bits=8):
    """[start, stop) windows that tile bits 0 .. total_bits - 1 once, each start on a word boundary."""
    total_bits = _integer(total_bits, "total bits", 1)
    pieces = _integer(pieces, "pieces", 1)
    word_bits = _integer(word_bits, "word bits", 1)
    size = -(-total_bits // (pieces * word_bits)) * word_bits
    return [(start, min(start + size, total_bits)) for start in range(0, total_bits, size)]


def prbs7_slice(first, count, seed=0x7F):
    """count bits of the endless PRBS7 stream from index first, which may be negative."""
    first = _integer(first, "first", -(1 << 40))
    count = _integer(count, "count", 1)
    return np.take(prbs7(127, seed), np.arange(first, first + count), mode="wrap")


def window_errors(sent, received, start, count):
    """(errors, alignment) over sent[start:start + count], received aligned on the whole record.

    A received record that is the inverse of the sent one counts every bit of the window as an
    error; one that does not reach over the whole window can't be judged and raises.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    start = _integer(start, "start", 0)
    count = _integer(count, "count", 1)
    if start + count > sent.size:
        raise ValueError("window: sent stream is shorter than the window")
    found = align_bits(sent, received, min_overlap=min(count, received.size))
    if start - found.shift < 0 or start + count - found.shift > received.size:
        raise ValueError("window: the received record does not reach over the counted window")
    if found.inverted:
        return count, found
    return count_errors(sent, received, found.shift, start, count), found


@dataclasses.dataclass
class Piece:
    errors: int
    bits: int
    rate_gbps: float
    energy_data_j: float
    energy_strobe_j: float


def lane_totals(pieces):
    """Errors, bits and energy added over the pieces; the slowest piece's rate."""
    if not pieces:
        raise ValueError("lane: no pieces")
    errors = sum(_integer(piece.errors, "errors", 0) for piece in pieces)
    bits = sum(_integer(piece.bits, "bits", 1) for piece in pieces)
    rate = min(_scalar(piece.rate_gbps, "rate") for piece in pieces)
    e_data = sum(_scalar(piece.energy_data_j, "data energy") for piece in pieces)
    e_strobe = sum(_scalar(piece.energy_strobe_j, "strobe energy") for piece in pieces)
    return {"errors": errors, "bits": bits, "rate_gbps": rate,
            "energy_pj_per_bit": energy_pj_per_bit(e_data, e_strobe, bits)}
