"""Closes the top's lane ports around the model's bit-level lane, one rx_clk200 word a clk200 cycle.

Every clk200 edge the glue takes the eight data bytes that entered the serialisers, runs them
through BitLane, and schedules an rx_clk200 rising edge for each eight strobe edges that the lane
returns. The edge lands base_ps after the call plus the strobe delay, the drift and two UI for each
strobe edge that is missing, so a dropped strobe pulse stretches one cycle. Codes, the held states,
the ZQ comparator and the speed ring follow the top's outputs.
"""

import csv

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

UI_PS = 625
EDGES_PER_WORD = 8
DAC_BITS = 7
RECEIVERS = 9


def split(value, count, width):
    return [(value >> (width * index)) & ((1 << width) - 1) for index in range(count)]


def join(values, width):
    return sum(value << (width * index) for index, value in enumerate(values))


class LaneLoop:
    def __init__(self, dut, lane, base_ps=6800, trace_path=None):
        self.dut = dut
        self.lane = lane
        self.base_ps = base_ps
        self.strobe_cut = False
        self.pending = 0
        self.calls = 0
        self.ticks = 0
        self.last_rise_ps = None
        self.codes = None
        self.zq_answer = None
        self.trace_path = trace_path
        self.trace = []
        self.cycle_origin = 0
        dut.rx_clk200.value = 0
        dut.rx_w8.value = 0
        dut.zq_cmp.value = 0
        dut.rx_q.value = 0
        dut.spd_half_ns.value = self.ring_half_ns()

    def ring_half_ns(self):
        """The ring's half period that gives the lane's count in the logic's 64-cycle window."""
        window_ns = 64 * 10.0
        return window_ns / (2 * max(self.lane.speed_count(), 1))

    def start(self):
        cocotb.start_soon(self.run())

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk200)
            await ReadOnly()
            self.calls += 1
            now_ps = int(get_sim_time("ps"))
            tx = split(int(dut.tx_d8.value), 9, 8)
            self.follow_codes(now_ps)
            self.lane.strobe_on = tx[8] != 0
            words, edges = self.lane.rx_words(tx[:8])
            if self.strobe_cut:
                edges = 0
            before = self.pending
            self.pending += edges
            if self.pending >= EDGES_PER_WORD:
                index = EDGES_PER_WORD - before - 1
                delay_ps = self.lane.figures["delay_s"][self.lane.delay] * 1e12
                tick = now_ps + self.base_ps + round(delay_ps + self.lane.drift_s * 1e12) \
                    + (index - (EDGES_PER_WORD - 1)) * UI_PS
                self.pending -= EDGES_PER_WORD
                cocotb.start_soon(self.tick(now_ps, tick, join(words, 8)))

    async def tick(self, now_ps, rise_ps, word):
        write_ps = max(rise_ps - 2000, now_ps + 1)
        await Timer(write_ps - now_ps, "ps")
        self.dut.rx_w8.value = word
        await Timer(max(rise_ps - write_ps, 1), "ps")
        self.dut.rx_clk200.value = 1
        self.ticks += 1
        self.last_rise_ps = rise_ps
        await Timer(2500, "ps")
        self.dut.rx_clk200.value = 0

    def move_phase(self, target_ps):
        """Moves rx_clk200's rising edges to target_ps after a clk200 edge without crossing one,
        so the divider state sampled in clk100 does not step."""
        if self.last_rise_ps is None:
            raise RuntimeError("rx_clk200 has not run")
        period = 5000
        if not 0 < target_ps < period:
            raise ValueError(f"target {target_ps} ps is not inside a clk200 period")
        self.base_ps += target_ps - self.last_rise_ps % period

    def follow_codes(self, now_ps):
        dut, lane = self.dut, self.lane
        dac = split(int(dut.dac.value), RECEIVERS, DAC_BITS)
        codes = (tuple(dac), int(dut.dly.value), int(dut.cal.value), int(dut.drv_pd.value),
                 int(dut.term_pu.value))
        if codes != self.codes:
            if self.codes is None or codes[2] != self.codes[2]:
                lane.cal = codes[2]
            lane.delay, lane.drv_pd, lane.term_pu = codes[1], codes[3], codes[4]
            if self.codes is None or codes[0] != self.codes[0]:
                lane.dac = list(dac)
                held = [lane.held_state(r) for r in range(RECEIVERS)]
                cocotb.start_soon(self.write_soon("rx_q", join(held, 1)))
            self.codes = codes
            self.trace.append([(now_ps // 10000) - self.cycle_origin, *dac, codes[1], codes[4], codes[3],
                               codes[2]])
        # the comparator is read every cycle, since the bench may change the resistor
        zq = (int(dut.zq_phase_pd.value), int(dut.term_pu.value), int(dut.drv_pd.value), int(dut.zq_swap.value))
        answer = lane.zq_cmp(*zq)
        if answer != self.zq_answer:
            self.zq_answer = answer
            cocotb.start_soon(self.write_soon("zq_cmp", answer))

    async def write_soon(self, name, value):
        await Timer(100, "ps")
        getattr(self.dut, name).value = value

    def write_trace(self, path):
        with open(path, "w", newline="") as handle:
            out = csv.writer(handle)
            out.writerow(["cycle"] + [f"dac{r}" for r in range(RECEIVERS)] + ["dly", "term_pu", "drv_pd", "cal"])
            out.writerows(self.trace)


class Apb:
    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk100)
        dut.psel.value, dut.pwrite.value, dut.paddr.value, dut.pwdata.value = 1, 1, address, data
        await RisingEdge(dut.clk100)
        dut.penable.value = 1
        await RisingEdge(dut.clk100)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk100)
        dut.psel.value, dut.pwrite.value, dut.paddr.value = 1, 0, address
        await RisingEdge(dut.clk100)
        dut.penable.value = 1
        await ReadOnly()
        value = int(dut.prdata.value)
        await RisingEdge(dut.clk100)
        dut.psel.value, dut.penable.value = 0, 0
        return value
