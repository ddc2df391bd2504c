#!/usr/bin/env python3
"""The lane bench: one bit and its strobe on transistors, PRBS7 through pads and channel to module 8."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import corners, measure  # noqa: E402

CELLS = ["clkbuf", "ser84", "mux41", "predrv", "drv", "term", "pad", "rx_fe", "rx_dac",
         "dly_line", "match", "strobe_dist", "sampler", "deser"]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
UI_S = 625e-12
WORD_BITS = 8
WORD_S = WORD_BITS * UI_S
PHASE_START_S = 1.0e-9
TX_RESET_S = 3.0e-9
RX_RESET_S = 12.0e-9
PREAMBLE_WORDS = 3
PREAMBLE_WORD = [1, 1, 0, 0, 1, 1, 0, 0]
STROBE_WORD = [1, 0, 1, 0, 1, 0, 1, 0]
PRBS_BITS = 2 * 127
CLOCK_TO_OUTPUT_S = 150e-12
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector"
                   r"|unable to open|could not find", re.I | re.M)


class SimulationFailed(RuntimeError):
    pass


class Setting:
    """Where the corner's header and the cells' netlist come from: signoff, or a hand run."""

    def __init__(self, corner):
        if os.environ.get("SIGNOFF_HEADER"):
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.env = dict(os.environ)
        else:
            self.corner = corner
            self.vdd = corners.corners()[corner]["vdd"]
            self.folder = ROOT / "build" / "lane" / corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(corners.header(corner))
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS))
            corners.spiceinit(self.folder)
            self.env = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), PDK="ihp-sg13g2")
        if not self.header.is_file() or not self.netlist.is_file():
            raise SimulationFailed("the header or the cells' netlist is missing")


def figures(text):
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def run_ngspice(setting, name, body):
    """Run one deck in its own folder; return its output. Any ngspice error fails the bench."""
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at {setting.corner}\n.include {setting.header}\n.include {setting.netlist}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=setting.env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode or ERROR.search(text):
        bad = ERROR.search(text)
        raise SimulationFailed(f"{name}: ngspice failed ({bad[0] if bad else 'exit ' + str(done.returncode)}); see {folder}/run.log")
    return text


def reused_deck(path):
    """A block bench's body for this corner: its own cell includes give way to the cells' netlist."""
    lines = path.read_text().split("\n")[1:]
    kept = [line for line in lines if not re.match(r"(?i)\s*\.include\s+\S*\$ROOT/spice/", line)]
    return "\n".join(kept).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationFailed(f"{source} printed no {', '.join(missing)}")
    return [found[name] for name in names]


# code searches on the transistors

def leg_codes(setting):
    found = figures(run_ngspice(setting, "legs", reused_deck(ROOT / "benches" / "legs.sp")))
    ron_code, ron, rtt_code, rtt = need(found, ["ron_code", "ron_ohm", "rtt_code", "rtt_ohm"], "legs.sp")
    return int(ron_code), ron, int(rtt_code), rtt


def receiver_code(setting):
    found = figures(run_ngspice(setting, "rx_trim", reused_deck(ROOT / "benches" / "rx_trim.sp")))
    code, = need(found, ["code"], "rx_trim.sp")
    return int(code)


def strobe_skew_s(setting, code):
    """Strobe at the samplers against data at the sampler's input, for one delay code, on the receive timing path alone."""
    levels = " ".join("vcode" if level else "0" for level in bits_of(code, 6))
    lines = [
        f".include {stdcells()}",
        "vcode vcode 0 {vdd}",
        "* the receivers' last stage: a kit inverter with real edges at 800 MHz",
        "vck a 0 pulse(0 {vdd} 200p 40p 40p 585p 1250p)",
        "xa b a vcode 0 sg13g2_inv_1",
        "xb in b vcode 0 sg13g2_inv_1",
        f"xdly sd in {levels} vcode 0 dly_line",
        "xdist cks sd vcode 0 strobe_dist",
        "xmatch dm in vcode 0 match",
        "xsamp qr qf dm cks vcode 0 sampler",
    ]
    lines += [f"xother{bit} or{bit} of{bit} 0 cks vcode 0 sampler" for bit in range(7)]
    # the line may swallow the first edges after an idle start, so pair each late data edge with the
    # first strobe edge that follows it
    half = setting.vdd / 2
    lines += [".control", "set num_threads=1", "tran 5p 11n 0 10p",
              f"meas tran datarise when v(dm)={half} rise=5",
              f"meas tran datafall when v(dm)={half} fall=5",
              "let from = datarise - 100p",
              f"meas tran strobe_rise when v(cks)={half} rise=1 td=$&from",
              "let from = datafall - 100p",
              f"meas tran strobe_fall when v(cks)={half} fall=1 td=$&from",
              "let rise = strobe_rise - datarise",
              "let fall = strobe_fall - datafall",
              "echo \"skew_s = $&rise\"", "echo \"skew_fall_s = $&fall\"", ".endc"]
    found = figures(run_ngspice(setting, f"skew{code}", "\n".join(lines)))
    rise, fall = need(found, ["skew_s", "skew_fall_s"], f"the strobe skew run at code {code}")
    return (rise + fall) / 2


def strobe_delay_code(setting):
    """Data and strobe run the same transmitters, channel and receivers, and match is dly_line at code 0,
    so the strobe's edges sit on the data's transitions but for strobe_dist: the code adds the rest of
    half a UI."""
    return code_nearest(lambda code: strobe_skew_s(setting, code), UI_S / 2)


def code_nearest(skew_of, target_s, codes=64):
    """The code whose skew is nearest the target, by binary search, since the skew rises with the code."""
    low, high = 0, codes - 1
    skew = {}
    while high - low > 1:
        middle = (low + high) // 2
        skew[middle] = skew_of(middle)
        if skew[middle] < target_s:
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in skew:
            skew[code] = skew_of(code)
    return min((low, high), key=lambda code: abs(skew[code] - target_s))


def clk200_first_edge_s(setting):
    """clk200's first rise after reset, from the transmit clock path alone with the same sources and loads."""
    lines = phase_sources() + reset_sources() + [
        "vtx vtx 0 {vdd}", "vbench vbench 0 {vdd}",
        "xclk ck0 ck1 ck2 ck3 ph0 ph1 ph2 ph3 vtx 0 clkbuf",
        "xclk2 xck0 xck1 xck2 xck3 ph0 ph1 ph2 ph3 vtx 0 clkbuf",
        "xser q0 q1 q2 q3 clk200 d0 d0 d0 d0 d0 d0 d0 d0 ck0 ck2 rstn vtx 0 ser84",
        "xmux dp dn q0 q1 q2 q3 ck0 ck1 ck2 ck3 vtx 0 mux41",
        "xtie d0 vbench 0 sg13g2_tielo",
        "xclkb clk200b clk200 vbench 0 sg13g2_buf_2",
        ".control", "set num_threads=1", "set wr_singlescale", "tran 10p 12n 0 10p", "wrdata clock.txt v(clk200)", ".endc",
    ]
    run_ngspice(setting, "clock", f".include {stdcells()}\n" + "\n".join(lines))
    data = measure.read_wrdata(setting.folder / "clock" / "clock.txt", ["clk200"])
    edges = measure.crossings(data["time"], data["clk200"], setting.vdd / 2, "rise")
    edges = edges[edges > TX_RESET_S]
    if not len(edges):
        raise SimulationFailed("clk200 never rose after reset")
    return float(edges[0])




# the deck

def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def code_nodes(prefix, code, width, high, low="0"):
    return {f"{prefix}{bit}": (high if level else low) for bit, level in enumerate(bits_of(code, width))}


def pwl(points, vdd, edge_s=80e-12):
    """A PWL source text for a list of (time, level) changes, with real edges."""
    parts, level = ["0", f"{points[0][1] * vdd:g}"], points[0][1]
    for time_s, value in points[1:]:
        if value != level:
            parts += [f"{time_s:.4e}", f"{level * vdd:g}", f"{time_s + edge_s:.4e}", f"{value * vdd:g}"]
            level = value
    return "pwl(" + " ".join(parts) + ")"


def word_sources(words, clk200_edges_s, vdd):
    """The RTL's word: word k leaves its output stage a flop's clock-to-output after clk200 edge k."""
    if len(clk200_edges_s) < len(words):
        raise SimulationFailed("too few clk200 edges for the words sent")
    lines = []
    for bit in range(WORD_BITS):
        points = [(0.0, words[0][bit])]
        points += [(clk200_edges_s[k] + CLOCK_TO_OUTPUT_S, words[k][bit]) for k in range(1, len(words))]
        lines.append(f"vword{bit} wd{bit} 0 {pwl(points, vdd)}")
    return lines


def stdcells():
    return STDCELLS.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def phase_sources():
    lines = ["* four 400 MHz phases through kit buffers"]
    for phase in range(4):
        start = PHASE_START_S + phase * UI_S
        lines += [f"vph{phase} pp{phase} 0 pulse(0 {{vdd}} {start:.4e} 50p 50p {2 * UI_S - 50e-12:.4e} {4 * UI_S:.4e})",
                  f"xphb{phase} ph{phase} pp{phase} vbench 0 sg13g2_buf_4"]
    return lines


def reset_sources():
    return [
        f"vrst rr 0 pwl(0 0 {TX_RESET_S:.4e} 0 {TX_RESET_S + 80e-12:.4e} {{vdd}})",
        "xrstb rstn rr vbench 0 sg13g2_buf_2",
        f"vrstr rrr 0 pwl(0 0 {RX_RESET_S:.4e} 0 {RX_RESET_S + 80e-12:.4e} {{vdd}})",
        "xrstrb rstnr rrr vbench 0 sg13g2_buf_2",
    ]


def lane_body(setting, codes, tx_words, stop_s, saves):
    """The whole lane: both transmitters, both buses, modules 1-7 and module 8's two receivers."""
    vdd = "{vdd}"
    pd = code_nodes("pd", codes["ron_code"], 6, "vcode")
    pu = code_nodes("pu", codes["rtt_code"], 6, "0", low="vcode")
    dac = code_nodes("c", codes["dac_code"], 7, "vcode")
    dly = code_nodes("s", codes["delay_code"], 6, "vcode")
    pd_nodes = " ".join(pd[f"pd{bit}"] for bit in range(6))
    pu_nodes = " ".join(pu[f"pu{bit}"] for bit in range(6))
    dac_nodes = " ".join(dac[f"c{bit}"] for bit in range(7))
    dly_nodes = " ".join(dly[f"s{bit}"] for bit in range(6))
    cal = "vcode" if codes["cal"] else "0"
    lines = [
        f".include {ROOT}/benches/bus.sp",
        f".include {ROOT}/benches/lane_top.sp",
        f".include {stdcells()}",
        "* supplies, one a part for the energy figure",
        f"vtxd vtxd 0 {vdd}", f"vtxs vtxs 0 {vdd}",
        f"vbd vbd 0 {vdd}", f"vbs vbs 0 {vdd}", f"vrxd vrxd 0 {vdd}", f"vrxs vrxs 0 {vdd}",
        f"vmd vmd 0 {vdd}", f"vms vms 0 {vdd}", f"vbench vbench 0 {vdd}", f"vcode vcode 0 {vdd}",
    ]
    lines += phase_sources() + reset_sources()
    lines += [
        "* the RTL's output stage: kit buffers, launched just after clk200 rises",
        "xclkb clk200b clk200 vbench 0 sg13g2_buf_2",
    ]
    lines += tx_words
    lines += [f"xword{bit} d{bit} wd{bit} vbench 0 sg13g2_buf_1" for bit in range(WORD_BITS)]
    lines += [f"xstie{bit} sd{bit} vbench 0 sg13g2_{'tiehi' if STROBE_WORD[bit] else 'tielo'}" for bit in range(WORD_BITS)]
    lines += [
        "* transmitters",
        "xtxd padp padn clk200 d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 rstn "
        f"{pd_nodes} {pu_nodes} vtxd 0 txbit",
        "xtxs spadp spadn sclk200 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 ph0 ph1 ph2 ph3 rstn "
        f"{pd_nodes} {pu_nodes} vtxs 0 txbit",
        "* the bus, data and strobe pairs",
        "xbusd padp padn " + " ".join(f"m{k}p m{k}n" for k in range(1, 9)) + " vbd 0 bus",
        "xbuss spadp spadn " + " ".join(f"sm{k}p sm{k}n" for k in range(1, 9)) + " vbs 0 bus",
    ]
    for module in range(1, 8):
        lines += [f"xmodd{module} m{module}p m{module}n {pu_nodes} vmd 0 modload",
                  f"xmods{module} sm{module}p sm{module}n {pu_nodes} vms 0 modload"]
    lines += [
        "* module 8: data and strobe receivers",
        f"xrxd qd qdb m8p m8n {cal} {dac_nodes} {pu_nodes} vrxd 0 rxfront",
        f"xrxs qs qsb sm8p sm8n {cal} {dac_nodes} {pu_nodes} vrxs 0 rxfront",
        "xmatch dm qd vrxd 0 match",
        f"xdly sd qs {dly_nodes} vrxs 0 dly_line",
        "xdist cks sd vrxs 0 strobe_dist",
        "xsamp qr qf dm cks vrxd 0 sampler",
        "xdes w0 w1 w2 w3 w4 w5 w6 w7 clk200r qr qf cks rstnr vrxd 0 deser",
        "* the other seven bits' samplers load the strobe",
    ]
    lines += [f"xother{bit} or{bit} of{bit} 0 cks vbench 0 sampler" for bit in range(7)]
    lines += ["* the RX logic's input pins load the word", "xclkr clk200rb clk200r vbench 0 sg13g2_buf_2"]
    lines += [f"xrxw{bit} rwn{bit} w{bit} vbench 0 sg13g2_inv_1" for bit in range(WORD_BITS)]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {' '.join(saves)}",
        f"tran 10p {stop_s:.4e} 0 20p",
        f"wrdata lane.txt {' '.join(saves)}",
        ".endc",
    ]
    return "\n".join(lines)


SUPPLIES = ["vtxd", "vtxs", "vbd", "vbs", "vrxd", "vrxs", "vmd", "vms"]


def supply_vectors():
    return [f"i({name})" for name in SUPPLIES]


def simulate(setting, name, codes, tx_words, stop_s, nodes):
    saves = nodes + supply_vectors()
    run_ngspice(setting, name, lane_body(setting, codes, tx_words, stop_s, saves))
    names = [re.sub(r"\W", "_", vector) for vector in saves]
    data = measure.read_wrdata(setting.folder / name / "lane.txt", names)
    return data, dict(zip(saves, names))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="write the eye at module 8's pad to this PNG")
    parser.add_argument("--bits", type=int, default=PRBS_BITS, help="PRBS7 bits compared (a short look; the rows need 254)")
    args = parser.parse_args()
    setting = Setting(args.corner)
    vdd = setting.vdd
    half = vdd / 2

    # codes, by the bench's own searches until the logic sets them; the gain bit stays low until
    # the logic's transistor-speed reading exists, since the pull-up code also reads resistor spread
    ron_code, ron, rtt_code, rtt = leg_codes(setting)
    dac_code = receiver_code(setting)
    codes = {"ron_code": ron_code, "rtt_code": rtt_code, "dac_code": dac_code,
             "delay_code": strobe_delay_code(setting), "cal": 0}
    print("codes: set by the bench's own searches on the transistors (legs.sp, rx_trim.sp, the strobe skew runs), not by the logic")
    first_s = clk200_first_edge_s(setting)

    # main run: preamble, then PRBS7
    bits = args.bits
    prbs = measure.prbs7(bits + 2 * WORD_BITS)
    sent = PREAMBLE_WORD * PREAMBLE_WORDS + [int(bit) for bit in prbs]
    words = [sent[index:index + WORD_BITS] for index in range(0, len(sent), WORD_BITS)]
    words = [word + [0] * (WORD_BITS - len(word)) for word in words]
    edges = [first_s + WORD_S * k for k in range(-1, len(words) + 8)]
    stop_s = edges[len(words)] + 16e-9
    nodes = ["v(clk200)", "v(cks)", "v(dm)", "v(m8p)", "v(m8n)", "v(clk200r)"] + [f"v(w{bit})" for bit in range(WORD_BITS)]
    data, key = simulate(setting, "lane", codes, word_sources(words, edges, vdd), stop_s, nodes)
    time = data["time"]

    measured_clk = measure.crossings(time, data[key["v(clk200)"]], half, "rise")
    check_word_timing(measured_clk, edges[1:len(words) + 1])

    # received words, sampled inside their valid window after clk200r rises
    rx_edges = measure.crossings(time, data[key["v(clk200r)"]], half, "rise")
    rx_edges = rx_edges[(rx_edges > RX_RESET_S + 2e-9) & (rx_edges + WORD_VALID_S < time[-1])]
    received = [measure.sample_at(time, data[key[f"v(w{bit})"]], rx_edges + WORD_VALID_S, half) for bit in range(WORD_BITS)]
    received = measure.words_to_bits([[received[bit][index] for bit in range(WORD_BITS)] for index in range(len(rx_edges))])

    start = len(PREAMBLE_WORD) * PREAMBLE_WORDS
    found = measure.align_bits(sent, received, min_overlap=bits)
    errors = measure.count_errors(sent, received, found["shift"], start, bits) if not found["inverted"] else bits
    rate = measure.rate_gbps_from_strobe(time, data[key["v(cks)"]], half, skip=8)

    window = (edges[PREAMBLE_WORDS + 1], edges[PREAMBLE_WORDS + 1] + bits * UI_S)
    energy = {}
    for name in SUPPLIES:
        energy[name] = measure.energy_j(time, -data[key[f"i({name})"]], vdd, *window)
    e_data = sum(energy[name] for name in ("vtxd", "vbd", "vrxd", "vmd"))
    e_strobe = sum(energy[name] for name in ("vtxs", "vbs", "vrxs", "vms"))
    pad = data[key["v(m8p)"]] - data[key["v(m8n)"]]
    positive, _, negative, _ = measure.pulse_peaks(time[time > window[0]], pad[time > window[0]])

    print(f"ron_code = {ron_code}")
    print(f"ron_search_ohm = {ron:.4g}")
    print(f"rtt_code = {rtt_code}")
    print(f"rtt_search_ohm = {rtt:.4g}")
    print(f"dac_code = {dac_code}")
    print(f"cal = {codes['cal']}")
    print(f"delay_code = {codes['delay_code']}")
    print(f"pad_pulse_pos_mv = {positive * 1e3:.4g}")
    print(f"pad_pulse_neg_mv = {negative * 1e3:.4g}")
    print(f"word_shift = {found['shift']}")
    print(f"inverted = {int(found['inverted'])}")
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"rate_gbps = {rate:.5g}")
    print(f"energy_pj_per_bit = {measure.energy_pj_per_bit(e_data, e_strobe, bits):.4g}")
    for name in SUPPLIES:
        print(f"energy_{name}_pj_per_bit = {energy[name] / bits * 1e12:.4g}")

    if args.plot:
        plot_pad_eye(args.plot, time, pad, window[0], setting.corner, bits)


def plot_pad_eye(path, time, pad, start_s, corner, bits):
    kept = time >= start_s
    phase, traces = measure.eye(time[kept], pad[kept], UI_S, time[kept][0])
    measure.plot_eye(path, phase, traces, f"module 8 pad, differential, {corner}, schematic lane, {bits} bits")


WORD_VALID_S = 0.0


def check_word_timing(measured_s, planned_s):
    """The words were timed on clk200's edges from the clock run: they must not have moved."""
    later = measured_s[measured_s > TX_RESET_S][:len(planned_s)]
    if len(later) < len(planned_s) or max(abs(later - planned_s)) > 0.3e-9:
        raise SimulationFailed("clk200 in the lane run is not where the clock run put it, so the words were mistimed")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
