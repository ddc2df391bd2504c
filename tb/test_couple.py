"""Self-checking cases of the logic top, loops closed around the model's bit-level lane."""

import os
import sys
import pathlib

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model.bitlane import BitLane  # noqa: E402
from tb import figures as lane_figures  # noqa: E402
from tb import zq_codes  # noqa: E402
from tb.lane_glue import Apb, LaneLoop, join, split  # noqa: E402
from tb.prbs import SEEDS, best_latency, prbs7_words  # noqa: E402

ADDR_CTRL, ADDR_STATUS, ADDR_STEP_ERR = 0x00, 0x04, 0x08
ADDR_DELAY, ADDR_SPEED, ADDR_FRAMES = 0x10, 0x14, 0x8C
ADDR_DAC, ADDR_ERRORS, ADDR_FORCE_DAC = 0x20, 0x60, 0xA0
TRAIN_LIMIT_CYCLES = 12_000
MAINT_LIMIT_CYCLES = 10_240
MAX_STEP = 2               # pattern_pass MaxStep: codes a retrain may move
TRAFFIC_WORDS = 160
MAX_LATENCY = 40
ZQ_RESET_CODE = 32
# meetable resistors 17-25 % either side of the bench's 240 ohm, whose codes lie well off the reset code
MEETABLE_OHM = (200.0, 300.0)
# below the strongest pull-up pair at every corner: no code meets it
UNMET_OHM = 20.0


def corner_figures(corner):
    figures, source = lane_figures.load(corner)
    cocotb.log.info("figures for %s: %s", corner, source)
    return figures


async def bring_up(dut, figures, seed=1, base_ps=6800):
    lane = BitLane(figures, seed)
    dut.rst_n.value = 0
    dut.tx_word.value = 0
    dut.maint_req.value = 0
    loop = LaneLoop(dut, lane, base_ps)
    apb = Apb(dut)
    await ClockCycles(dut.clk100, 8)
    dut.rst_n.value = 1
    loop.start()
    await ClockCycles(dut.clk100, 2)
    return lane, loop, apb


async def wait_idle(dut, limit_cycles):
    """Cycles until busy falls, or None past the limit."""
    await ClockCycles(dut.clk100, 4)
    for step in range(0, limit_cycles, 10):
        if int(dut.busy.value) == 0:
            return step + 4
        await ClockCycles(dut.clk100, 10)
    return None


async def train(dut, apb, limit_cycles=TRAIN_LIMIT_CYCLES):
    await apb.write(ADDR_CTRL, 1)
    return await wait_idle(dut, limit_cycles)


async def maintain(dut, limit_cycles=MAINT_LIMIT_CYCLES):
    """The controller's known burst: one maintenance request."""
    await RisingEdge(dut.clk100)
    dut.maint_req.value = 1
    await RisingEdge(dut.clk100)
    dut.maint_req.value = 0
    return await wait_idle(dut, limit_cycles)


async def traffic(dut, words=TRAFFIC_WORDS):
    """PRBS7 core words on every bit; each bit's received words against the sent ones."""
    sent = [prbs7_words(SEEDS[(b + 3) % 8], words) for b in range(8)]
    received = [[] for _ in range(8)]
    invalid = 0
    for index in range(words + MAX_LATENCY):
        await RisingEdge(dut.clk100)
        dut.tx_word.value = join([sent[b][index % words] for b in range(8)], 16)
        await ReadOnly()
        got = split(int(dut.rx_word.value), 8, 16)
        invalid += int(dut.rx_valid.value) == 0
        for b in range(8):
            received[b].append(got[b])
    results = [best_latency(sent[b], received[b], MAX_LATENCY) for b in range(8)]
    return sum(errors for _, errors, _ in results), sum(count for _, _, count in results) * 16, invalid, results


async def flags(dut):
    await RisingEdge(dut.clk100)
    await ReadOnly()
    return {name: int(getattr(dut, name).value) for name in
            ("trained", "zq_err", "strobe_err", "train_err", "strobe_slip", "burst_req")}


async def codes(apb):
    dac = [await apb.read(ADDR_DAC + 4 * r) for r in range(9)]
    return dac, await apb.read(ADDR_DELAY)


def check_zq(dut, lane, state):
    """The calibrated codes against the model's replica: the pull-up within one code of the crossing of
    2/3 vdd, the pull-down within one code of its crossing at the pull-up found, and zq_err low."""
    pull_up, pull_down = int(dut.term_pu.value), int(dut.drv_pd.value)
    wanted_up = zq_codes.pull_up_code(lane)
    wanted_down = zq_codes.pull_down_code(lane, pull_up)
    dut._log.info("zq: term_pu %d against the replica's %d, drv_pd %d against %d at that pull-up, zq_err %d",
                  pull_up, wanted_up, pull_down, wanted_down, state["zq_err"])
    assert state["zq_err"] == 0, "zq_err against the bench's resistor"
    assert abs(pull_up - wanted_up) <= 1, f"term_pu {pull_up}, the replica crosses 2/3 vdd at {wanted_up}"
    assert abs(pull_down - wanted_down) <= 1, f"drv_pd {pull_down}, the replica crosses 2/3 vdd at {wanted_down}"
    return pull_up, pull_down


def outside_windows(lane, dac):
    """Receivers whose code forces their latch on a quiet line, with the code and the model's window."""
    windows = [lane.quiet_window(r) for r in range(9)]
    return {r: (dac[r], windows[r]) for r in range(9)
            if windows[r] is None or not windows[r][0] <= dac[r] <= windows[r][1]}


async def trains_and_passes(dut, figures, seed=1, base_ps=6800, offsets=None, trace=None):
    lane, loop, apb = await bring_up(dut, figures, seed, base_ps)
    for receiver, mv in (offsets or {}).items():
        lane.set_offset_mv(receiver, mv)
    loop.cycle_origin = 0
    cycles = await train(dut, apb)
    assert cycles is not None, f"training still busy after {TRAIN_LIMIT_CYCLES} cycles"
    state = await flags(dut)
    check_zq(dut, lane, state)
    dac, delay = await codes(apb)
    step_err = await apb.read(ADDR_STEP_ERR)
    dut._log.info("trained in %d cycles, flags %s, step errors %04x, dac %s, delay %d, raw offsets %s mV",
                  cycles, state, step_err, dac, delay, [round(x, 1) for x in lane.offset_mv])
    assert state["trained"] == 1 and state["train_err"] == 0 and state["strobe_err"] == 0, state
    assert not outside_windows(lane, dac), f"codes outside their quiet-line windows: {outside_windows(lane, dac)}"
    errors, bits, invalid, results = await traffic(dut)
    dut._log.info("traffic: %d errors in %d bits, %d invalid words, latencies %s", errors, bits, invalid,
                  [r[0] for r in results])
    assert errors == 0 and invalid == 0, f"{errors} bit errors, {invalid} invalid words"
    if trace:
        loop.write_trace(trace)
    return lane, loop, apb, dac, delay


@cocotb.test()
async def corner_tt(dut):
    """tt figures: trains, PRBS7 core traffic and the PRBS7 test mode without error; the test mode
    then counts errors on a bit whose DAC is forced to its end, and on that bit alone."""
    trace = os.environ.get("LOGIC_TRACE")
    lane, loop, apb, dac, delay = await trains_and_passes(dut, corner_figures("tt"), trace=trace)
    await apb.write(ADDR_FRAMES, 0)
    await apb.write(ADDR_CTRL, 4)
    await ClockCycles(dut.clk100, 40 * 16)
    frames = await apb.read(ADDR_FRAMES)
    errors = [await apb.read(ADDR_ERRORS + 4 * b) for b in range(8)]
    await apb.write(ADDR_CTRL, 0)
    dut._log.info("test mode: %d frames, errors %s", frames, errors)
    assert frames >= 20 and sum(errors) == 0

    await apb.write(ADDR_FORCE_DAC + 4 * 2, (1 << 31) | 127)
    await ClockCycles(dut.clk100, 20)
    await apb.write(ADDR_FRAMES, 0)
    await apb.write(ADDR_CTRL, 4)
    await ClockCycles(dut.clk100, 20 * 16)
    errors = [await apb.read(ADDR_ERRORS + 4 * b) for b in range(8)]
    await apb.write(ADDR_CTRL, 0)
    await apb.write(ADDR_FORCE_DAC + 4 * 2, 0)
    dut._log.info("test mode with bit 2 forced: errors %s", errors)
    assert errors[2] > 0 and sum(errors) == errors[2]


@cocotb.test()
async def zq_unmeetable(dut):
    """Calibrated against a meetable resistor, then against one that no code meets: zq_err, the first
    calibration's pull-up code kept exactly and the pull-down trimmed again at it. Of the meetable
    resistors the one whose pull-up code lies farthest from the reset code is taken, so that a kept code
    and a reset one differ."""
    figures = corner_figures("tt")
    lane, loop, apb = await bring_up(dut, figures)
    distance = {}
    for ohm in MEETABLE_OHM:
        lane.set_rzq(ohm)
        try:
            code = zq_codes.pull_up_code(lane)
        except ValueError:
            continue
        if 0 < code < zq_codes.CODES - 1:
            distance[ohm] = abs(code - ZQ_RESET_CODE)
    assert distance, f"none of {MEETABLE_OHM} ohm is met by a pull-up code inside the range"
    meetable = max(distance, key=distance.get)
    lane.set_rzq(meetable)
    cycles = await train(dut, apb)
    state = await flags(dut)
    assert cycles is not None, f"training still busy after {TRAIN_LIMIT_CYCLES} cycles"
    kept, _ = check_zq(dut, lane, state)
    corner = f"tt, {meetable:g} ohm first,"

    lane.set_rzq(UNMET_OHM)
    target = zq_codes.target_v(lane)
    levels = [lane.replica_v(0, code, 0) for code in range(zq_codes.CODES)]
    assert max(levels) < target or min(levels) > target, f"a pull-up code meets {UNMET_OHM} ohm at {corner}"
    cycles = await train(dut, apb)
    state = await flags(dut)
    pull_up, pull_down = int(dut.term_pu.value), int(dut.drv_pd.value)
    wanted_down = zq_codes.pull_down_code(lane, kept)
    dut._log.info("%s figures, %g ohm, after %s cycles: flags %s, term_pu %d (kept %d), drv_pd %d against %d",
                  corner, UNMET_OHM, cycles, state, pull_up, kept, pull_down, wanted_down)
    assert cycles is not None and state["zq_err"] == 1, "no zq_err against a resistor that no code meets"
    assert pull_up == kept, f"term_pu {pull_up}, not the kept {kept}"
    assert abs(pull_down - wanted_down) <= 1, f"drv_pd {pull_down}, the replica crosses 2/3 vdd at {wanted_down}"


@cocotb.test()
async def no_strobe(dut):
    """The strobe never arrives: strobe_err by the present check's time-out, training stops."""
    lane, loop, apb = await bring_up(dut, corner_figures("tt"))
    loop.strobe_cut = True
    cycles = await train(dut, apb)
    state = await flags(dut)
    check_zq(dut, lane, state)
    step_err = await apb.read(ADDR_STEP_ERR)
    dut._log.info("after %s cycles: flags %s, step errors %04x", cycles, state, step_err)
    assert cycles is not None and cycles < 2000
    assert state["strobe_err"] == 1 and state["trained"] == 0 and step_err == 1 << 4


@cocotb.test()
async def strobe_slip(dut):
    """One dropped strobe pulse: traffic slips two bits, the divider's Gray step raises a suspicion
    and a burst request, and the next known burst confirms the shift and realigns."""
    lane, loop, apb, dac, delay = await trains_and_passes(dut, corner_figures("tt"))

    # rx_clk200 just before a clk100 edge, so the two UI of the slip carry it across
    loop.move_phase(4600)
    await ClockCycles(dut.clk100, 20)
    assert int(dut.u_top.suspect.value) == 0
    lane.drop_strobe_pulse()
    await ClockCycles(dut.clk100, 20)
    errors, bits, invalid, results = await traffic(dut)
    state = await flags(dut)
    dut._log.info("after the drop: %d errors in %d bits, flags %s, suspicion %d", errors, bits, state,
                  int(dut.u_top.suspect.value))
    assert errors > 0, "the dropped pulse left the words aligned"
    assert state["strobe_slip"] == 0 and state["burst_req"] == 1, "no suspicion raised"
    cycles = await maintain(dut)
    state = await flags(dut)
    assert cycles is not None, "retrain not finished within the burst"
    errors, bits, invalid, results = await traffic(dut)
    dut._log.info("after the burst (%d cycles): flags %s, %d errors in %d bits", cycles, state, errors, bits)
    assert state["strobe_slip"] == 1 and state["trained"] == 1 and errors == 0 and invalid == 0


@cocotb.test()
async def drift_retrain(dut):
    """150 ps of strobe drift after training, recovered by the maintenance retrain: the new delay
    code sits 150 ps earlier than the old one, give or take an eighth of a UI, modulo one UI."""
    figures = corner_figures("tt")
    lane, loop, apb, dac, delay = await trains_and_passes(dut, figures, seed=4)
    lane.drift(150.0)
    errors_before, bits, _, _ = await traffic(dut)
    cycles = await maintain(dut)
    state = await flags(dut)
    dac_after, delay_after = await codes(apb)
    errors, bits, invalid, results = await traffic(dut)
    dut._log.info("drift: %d errors before the burst; retrain %s cycles, delay %d -> %d, flags %s, "
                  "%d errors after", errors_before, cycles, delay, delay_after, state, errors)
    assert cycles is not None and cycles <= MAINT_LIMIT_CYCLES
    assert state["trained"] == 1 and state["train_err"] == 0 and errors == 0 and invalid == 0
    step_s = figures["delay_s"][63] / 63
    ui_codes = figures["ui_s"] / step_s
    moved = (delay_after - (delay - 150e-12 / step_s)) % ui_codes
    assert min(moved, ui_codes - moved) <= max(4.0, ui_codes / 8), "the delay code did not follow the drift"


async def warms_and_retrains(dut, corner, seed):
    """Every receiver's offset drifts in three equal steps by the quiet-line window's move from the
    corner's temperature to the top of the range, as the model's sweeps in this run give it; after each
    step the periodic retrain moves each DAC code at most MAX_STEP codes, and every code ends inside its
    window with the PRBS check passing."""
    figures = corner_figures(corner)
    shift_codes, warm_c = lane_figures.window_move_codes(figures)
    step = figures["dac_step_mv"][0] if isinstance(figures["dac_step_mv"], list) else figures["dac_step_mv"]
    lane, loop, apb, dac, delay = await trains_and_passes(dut, figures, seed=seed)
    dut._log.info("%s: the quiet-line window moves %+.1f codes up to %g C", corner, shift_codes, warm_c)
    assert lane.cal == 0, "the logic set the gain bit, and the window's move was run at cal 0 only"
    trained = dac
    # a window moving down by n codes is an offset rising by n DAC steps
    drift_mv = -shift_codes * step
    for part in range(3):
        for r in range(9):
            lane.set_offset_mv(r, lane.offset_mv[r] + drift_mv / 3)
        stale = outside_windows(lane, dac)
        errors_before, _, _, _ = await traffic(dut)
        cycles = await maintain(dut)
        state = await flags(dut)
        moved, delay = await codes(apb)
        errors, bits, invalid, _ = await traffic(dut)
        dut._log.info("drift %.2f mV: %d codes outside before the burst %s, %d errors; retrain %s cycles, "
                      "dac %s -> %s, flags %s, %d errors in %d bits after", drift_mv * (part + 1) / 3, len(stale),
                      stale, errors_before, cycles, dac, moved, state, errors, bits)
        assert cycles is not None and cycles <= MAINT_LIMIT_CYCLES
        assert state["trained"] == 1 and state["train_err"] == 0, state
        assert all(abs(a - b) <= MAX_STEP for a, b in zip(dac, moved)), f"a code moved more than {MAX_STEP}"
        assert not outside_windows(lane, moved), f"outside their windows: {outside_windows(lane, moved)}"
        assert errors == 0 and invalid == 0, f"{errors} bit errors, {invalid} invalid words"
        dac = moved
    stale = outside_windows(lane, trained)
    dut._log.info("at %g C the codes trained at the corner's temperature would leave %d receivers forced: %s",
                  warm_c, len(stale), stale)
    followed = [b - a for a, b in zip(trained, dac)]
    assert all(abs(move - shift_codes) <= 1.5 for move in followed), f"codes moved {followed}, windows {shift_codes}"


@cocotb.test()
async def warm_retrain_tt(dut):
    """tt: the quiet-line window's move from 25 C to the top of the range."""
    await warms_and_retrains(dut, "tt", 9)


@cocotb.test()
async def slow_delay_steps(dut):
    """The specification's largest delay step, 26 ps (the slow corner's), on the tt receiver: the coarse
    scan still finds the window."""
    figures = lane_figures.with_delay_step(corner_figures("tt"), 26e-12)
    await trains_and_passes(dut, figures, seed=5)


@cocotb.test()
async def offset_near_end(dut):
    """A data receiver whose raw offset puts its trained code near the DAC's end."""
    figures = corner_figures("tt")
    step = figures["dac_step_mv"][0] if isinstance(figures["dac_step_mv"], list) else figures["dac_step_mv"]
    lane, loop, apb, dac, delay = await trains_and_passes(dut, figures, seed=6, offsets={3: -56 * step})
    assert dac[3] >= 110, f"bit 3 trained at {dac[3]}"


@cocotb.test()
async def exact_2x_clocks(dut):
    """rx_clk200 edges land exactly on clk100's: the present check must not alias to zero."""
    await trains_and_passes(dut, corner_figures("tt"), seed=7, base_ps=10000)


@cocotb.test()
async def offsets_beyond_threshold(dut):
    """Raw offsets past the static threshold on two data receivers and the strobe's."""
    figures = corner_figures("tt")
    threshold = figures["threshold_static_mv"]
    threshold = max(threshold) if isinstance(threshold, list) else threshold
    offsets = {1: threshold + 4, 6: -(threshold + 3), 8: threshold + 2}
    await trains_and_passes(dut, figures, seed=8, offsets=offsets)


@cocotb.test()
async def register_force(dut):
    """Reset values of the register block, then every code forced through it and released."""
    lane, loop, apb = await bring_up(dut, corner_figures("tt"))
    reset = {0x00: 0, 0x04: 0, 0x08: 0, 0x0C: 0x2020, 0x10: 0, 0x14: 0, 0x18: 256, 0x1C: 0, 0x8C: 0,
             0x80: 0, 0x84: 0, 0x88: 0}
    reset.update({ADDR_DAC + 4 * r: 64 for r in range(9)})
    reset.update({ADDR_ERRORS + 4 * b: 0 for b in range(8)})
    reset.update({ADDR_FORCE_DAC + 4 * r: 0 for r in range(9)})
    read = {address: await apb.read(address) for address in reset}
    wrong = {hex(a): hex(v) for a, v in read.items() if v != reset[a]}
    assert not wrong, f"registers off their reset values: {wrong}"

    enable = 1 << 31
    await apb.write(0x80, enable | (45 << 8) | 17)
    await apb.write(0x84, enable | 23)
    await apb.write(0x88, enable | 1)
    for r in range(9):
        await apb.write(ADDR_FORCE_DAC + 4 * r, enable | (10 * r + 5))
    await ClockCycles(dut.clk100, 2)
    forced = (int(dut.term_pu.value), int(dut.drv_pd.value), int(dut.dly.value), int(dut.cal.value),
              split(int(dut.dac.value), 9, 7))
    assert forced == (17, 45, 23, 1, [10 * r + 5 for r in range(9)]), forced
    assert await apb.read(0x0C) == (45 << 8) | 17 and await apb.read(ADDR_DELAY) == 23
    assert await apb.read(ADDR_DAC + 4 * 7) == 75 and (await apb.read(ADDR_STATUS)) >> 7 & 1 == 1

    for address in [0x80, 0x84, 0x88] + [ADDR_FORCE_DAC + 4 * r for r in range(9)]:
        await apb.write(address, 0)
    await ClockCycles(dut.clk100, 2)
    released = (int(dut.term_pu.value), int(dut.drv_pd.value), int(dut.dly.value), int(dut.cal.value),
                split(int(dut.dac.value), 9, 7))
    assert released == (32, 32, 0, 0, [64] * 9), released
