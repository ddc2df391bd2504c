#!/usr/bin/env python3
"""The zq bench: driver and termination codes from the logic's ZQ search, on transistors at one corner.

The replica (zq_rep) and the comparator (zq_cmp) run on transistors: the replica's node against the
comparator's reference at every code (operating points, benches/zq_dc.sp), then the comparator's
decisions on a 100 MHz clock, with its inputs straight and crossed, at the codes around the trip.
From that run comes the model, the decision against code, on which the logic (rtl/zq_ctrl.sv)
searches in Icarus; the driver and termination are then measured on transistors at the codes it
found (benches/zq_legs.sp). The pull-down's model is made at the pull-up code the logic found.
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time as clock

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import spice  # noqa: E402
from model.link import cmp_offset_mv, comparator_trips  # noqa: E402
from model.spice import SimulationFailed  # noqa: E402

# leaf cells from the cells' netlist; zq_rep, built on drv's and term's legs, is a level above
# them and comes from its file
CELLS = ["drv", "term", "pad", "zq_cmp"]
SUBCIRCUITS = ["drv", "drv_leg", "term", "term_leg", "pad", "zq_cmp"]
REPLICA = ROOT / "spice" / "zq_rep.sp"
CODES = 64
RZQ_OHM = 240.0
# two of the 240 ohm parts in parallel: below the strongest pull-up pair at every corner
RZQ_UNMET_OHM = 120.0
# one 100 MHz cycle a probed code: the code and swap change just after a rising edge and the
# comparator decides on the falling edge
SLOT_S = 10e-9
START_S = 20e-9
CLOCK_TO_OUTPUT_S = 150e-12
EDGE_S = 50e-12
# codes probed either side of the trip that the operating points give, then the wider window
WINDOWS = (4, 12)


def setting_for(corner):
    """A setting with the cells the zq bench names; outside sign-off in build/zq."""
    return spice.Setting(corner, CELLS, "zq")


class Model:
    """The replica and comparator of one phase at one corner: the node against the reference at every
    code, the decisions at the probed codes, and the decision at every code for each swap."""

    def __init__(self, phase, dv_mv, decisions, codes, table):
        self.phase, self.dv_mv, self.decisions, self.codes, self.table = phase, dv_mv, decisions, codes, table

    def trip_mv(self, swap):
        """The comparator's input where its decision turns, midway between the two codes beside it."""
        return trip_mv(self.decisions, self.codes, swap)


# deck text

def with_params(text, **values):
    """A deck with the named .param values replaced; each name must stand once in its .param lines."""
    for name, value in values.items():
        pattern = re.compile(rf"(?im)^(\.param\b[^\n]*?\s){name}=[^\s]+")
        if len(pattern.findall(text)) != 1:
            raise SimulationFailed(f"the deck sets .param {name} {len(pattern.findall(text))} times, not once")
        text = pattern.sub(lambda found: f"{found[1]}{name}={value:g}", text)
    return text


def defined(setting):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", setting.netlist.read_text())}


def check_cells(setting):
    missing = [name for name in SUBCIRCUITS if name not in defined(setting)]
    if missing:
        raise SimulationFailed(f"the cells' netlist has no {', '.join(missing)}: the bench's cells must include {', '.join(CELLS)}")


def replica_include(setting):
    return "" if "zq_rep" in defined(setting) else f".include {REPLICA}"


def deck_body(setting, path):
    """A bench deck's body at this setting: a cell's include gives way to the cells' netlist where
    that holds the cell, the others stay."""
    have = defined(setting)
    kept = []
    for line in path.read_text().split("\n")[1:]:
        cell = re.match(r"(?i)\s*\.include\s+\$ROOT/spice/(\w+)\.sp\s*$", line)
        if cell and cell[1].lower() == "zq_rep":
            kept.append(replica_include(setting))
        elif not (cell and cell[1].lower() in have):
            kept.append(line)
    return "\n".join(kept).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def code_levels(code):
    return [(code >> bit) & 1 for bit in range(6)]


def probe_body(setting, phase, pucode, rzq, codes):
    """The replica and comparator on a 100 MHz clock: each code for one cycle, first with swap low
    over all codes, then with swap high, as the logic's two searches give them."""
    slots = [(code, swap) for swap in (0, 1) for code in codes]
    changes = [START_S + index * SLOT_S + CLOCK_TO_OUTPUT_S for index in range(len(slots))]
    vdd = setting.vdd
    lines = [
        replica_include(setting),
        f".include {spice.stdcells()}",
        f"vdd vdd 0 {{vdd}}",
        "* the logic's clock: 50 ps edges through a kit buffer, high (latch precharged) for the",
        "* operating point, one warm-up decision, then rising at the start of every slot",
        f"vck ck0 0 pulse({{vdd}} 0 {START_S - SLOT_S / 2:.4e} {EDGE_S:.4e} {EDGE_S:.4e} {SLOT_S / 2 - EDGE_S:.4e} {SLOT_S:.4e})",
        "xbck clk ck0 vdd 0 sg13g2_buf_2",
        "* swap and code lines leave the logic's flops a clock-to-output after a rising edge, through",
        "* 1 kohm, a small cell's output",
        f"vsw sw0 0 {spice.pwl([(0.0, 0)] + [(time, swap) for time, (code, swap) in zip(changes, slots)], vdd, EDGE_S)}",
        "rsw sw0 swap 1k",
    ]
    swept, held = ("pu", "pd") if phase == 0 else ("pd", "pu")
    for bit in range(6):
        points = [(0.0, code_levels(slots[0][0])[bit])]
        points += [(time, code_levels(code)[bit]) for time, (code, swap) in zip(changes, slots)]
        lines += [f"v{swept}{bit} {swept}s{bit} 0 {spice.pwl(points, vdd, EDGE_S)}",
                  f"r{swept}{bit} {swept}s{bit} {swept}{bit} 1k"]
        level = code_levels(pucode)[bit] if phase == 1 else 0
        lines += [f"v{held}{bit} {held}s{bit} 0 {level * vdd:g}", f"r{held}{bit} {held}s{bit} {held}{bit} 1k"]
    lines += [
        f"vphase pp 0 {phase * vdd:g}", "rph pp phl 1k", f"ven ve 0 {vdd:g}", "ren ve en 1k",
        "* replica and comparator",
        "xrep rep zq mid pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 phl en vdd 0 zq_rep",
        "xcmp out ref rep swap clk vdd 0 zq_cmp",
        "* zq pin: pad, board trace and the off-chip resistor",
        "xpad zq vdd 0 pad", "cboard zq 0 1p", f"rzq zq 0 {rzq:g}",
        "* next stage: the logic's input",
        "xload outb out vdd 0 sg13g2_inv_1",
        "* the first newton run never converges here and gmin stepping always does: start with it",
        ".options noopiter",
        ".control", "set num_threads=1",
        f"tran 100p {START_S + len(slots) * SLOT_S + 1e-9:.4e} 0 200p",
        "let level = 0", "let node = 0", "let refer = 0",
    ]
    # the comparator's input just before it decides, its output just before the next rising edge
    for index, (code, swap) in enumerate(slots):
        decide = START_S + index * SLOT_S + SLOT_S / 2
        lines += [
            "let level = -1",
            f"meas tran node find v(rep) at={decide - 100e-12:.5e}",
            f"meas tran refer find v(ref) at={decide - 100e-12:.5e}",
            f"meas tran level find v(out) at={START_S + (index + 1) * SLOT_S - 200e-12:.5e}",
            "let node = 1000*(node - refer)",
            f"echo \"code {code} swap {swap} out_v $&level dv_mv $&node\"",
        ]
    lines += [".endc"]
    return "\n".join(lines)


def dc_body(setting, phase, pucode, rzq):
    return with_params(deck_body(setting, ROOT / "benches" / "zq_dc.sp"), phase=phase, pucode=pucode, rzq=rzq)


# parsing and the model

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DC_LINE = re.compile(rf"^code (\d+) dv_mv ({NUMBER})$")
PROBE_LINE = re.compile(rf"^code (\d+) swap ([01]) out_v ({NUMBER}) dv_mv ({NUMBER})$")


def parse_dc(text):
    """The node minus the reference in mV at every code, from zq_dc.sp's lines."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("code"):
            continue
        match = DC_LINE.match(line.strip())
        if not match:
            raise SimulationFailed(f"garbled operating-point line: '{line.strip()}'")
        code = int(match[1])
        if code in found or code >= CODES:
            raise SimulationFailed(f"operating point for code {code} repeated or out of range")
        found[code] = float(match[2])
    if sorted(found) != list(range(CODES)):
        raise SimulationFailed(f"operating points for {len(found)} of {CODES} codes")
    return [found[code] for code in range(CODES)]


def parse_decisions(text, vdd, slots):
    """Decision bits and comparator inputs by (code, swap) from the probe run's lines; an output
    between 20 and 80 % of vdd is no decision."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("code"):
            continue
        match = PROBE_LINE.match(line.strip())
        if not match:
            raise SimulationFailed(f"garbled decision line: '{line.strip()}'")
        key = (int(match[1]), int(match[2]))
        level = float(match[3])
        if key in found:
            raise SimulationFailed(f"decision at code {key[0]}, swap {key[1]} repeated")
        if 0.2 * vdd <= level <= 0.8 * vdd or level < -0.1 * vdd or level > 1.1 * vdd:
            raise SimulationFailed(f"no decision at code {key[0]}, swap {key[1]}: out at {level:.3g} V")
        found[key] = (int(level > vdd / 2), float(match[4]))
    missing = [key for key in slots if key not in found]
    if missing or len(found) != len(slots):
        raise SimulationFailed(f"decisions missing or unasked for: {missing[:4]}")
    return found


def weak_decision(phase):
    """The decision on the side of too few legs: the pull-ups hold zq below the reference, the
    pull-down leaves mid above it."""
    return 0 if phase == 0 else 1


def dc_trip(dv_mv, phase):
    """The last code on the weak side by the operating points, -1 if none; the node must move one way."""
    sign = 1 if phase == 0 else -1
    if any(sign * (dv_mv[code + 1] - dv_mv[code]) <= 0 for code in range(len(dv_mv) - 1)):
        raise SimulationFailed("the replica's node does not move one way with the code")
    weak = [code for code in range(len(dv_mv)) if sign * dv_mv[code] < 0]
    return max(weak) if weak else -1


def window(trip, half, codes=CODES):
    """2 half codes around a trip between code trip and trip + 1, inside the range."""
    low = min(max(trip - half + 1, 0), codes - 2 * half)
    return list(range(low, low + 2 * half))


def model_table(decisions, phase, codes):
    """The decision at every code for each swap: the transistor run's at the probed codes and,
    beyond them, the decision at the nearer probed end, since the node moves one way with code.
    None while a probed end that is not an end of the range still lies on the far side of the trip."""
    weak = weak_decision(phase)
    low, high = codes[0], codes[-1]
    if codes != list(range(low, high + 1)):
        raise SimulationFailed("probed codes must be consecutive")
    table = {}
    for swap in (0, 1):
        bits = [decisions[(code, swap)][0] for code in codes]
        turns = sum(bits[index] != bits[index + 1] for index in range(len(bits) - 1))
        if turns > 1 or (turns == 1 and bits[0] != weak):
            raise SimulationFailed(f"swap {swap}: the decision does not turn once from the weak side: {bits}")
        if (low > 0 and bits[0] != weak) or (high < CODES - 1 and bits[-1] == weak):
            return None
        table[swap] = [bits[0]] * low + bits + [bits[-1]] * (CODES - 1 - high)
    return table


def trip_mv(decisions, codes, swap):
    """Midway between the comparator inputs of the last weak and first strong probed codes; None
    when the decision never turns."""
    bits = [decisions[(code, swap)][0] for code in codes]
    for index in range(len(codes) - 1):
        if bits[index] != bits[index + 1]:
            return (decisions[(codes[index], swap)][1] + decisions[(codes[index + 1], swap)][1]) / 2
    return None


def table_text(cases):
    """$readmemh lines, one bit each, index {case, phase, swap, code}."""
    lines = []
    for case in cases:
        for phase in (0, 1):
            for swap in (0, 1):
                bits = case[phase][swap]
                if len(bits) != CODES or any(bit not in (0, 1) for bit in bits):
                    raise SimulationFailed(f"phase {phase}, swap {swap}: the table needs {CODES} bits")
                lines += [str(bit) for bit in bits]
    return "\n".join(lines) + "\n"


TRACE = re.compile(r"^trace (\d) (\d+) ([01]) ([01]) (\d+)$")


def parse_trace(text):
    """(case, cycle, phase, swap, code) at every change of the code under trial."""
    steps, last = [], None
    for line in text.split("\n"):
        match = TRACE.match(line.strip())
        if match:
            entry = tuple(int(part) for part in match.groups())
            if last is None or entry[0:1] + entry[2:] != last[0:1] + last[2:]:
                steps.append(entry)
            last = entry
    return steps


# runs

def phase_model(setting, tag, phase, pucode, rzq, full=False):
    dv = parse_dc(spice.run_ngspice(setting, f"zq_dc_{tag}", dc_body(setting, phase, pucode, rzq)))
    trip = dc_trip(dv, phase)
    for half in ((CODES // 2,) if full else WINDOWS):
        codes = window(trip, half)
        slots = [(code, swap) for swap in (0, 1) for code in codes]
        text = spice.run_ngspice(setting, f"zq_probe_{tag}_{2 * half}", probe_body(setting, phase, pucode, rzq, codes))
        decisions = parse_decisions(text, setting.vdd, slots)
        table = model_table(decisions, phase, codes)
        if table:
            return Model(phase, dv, decisions, codes, table)
    raise SimulationFailed(f"{tag}: the comparator's trip lies beyond {2 * WINDOWS[-1]} codes around the operating points' trip")


def run_logic(setting, name, cases):
    """zq_ctrl in Icarus on the tables; its figures and trace."""
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.hex").write_text(table_text(cases))
    (folder / "run.log").write_text("")
    output = []
    for command in (["iverilog", "-g2012", "-o", "zq.vvp", str(ROOT / "tb" / "zq_tb.sv"), str(ROOT / "rtl" / "zq_ctrl.sv")],
                    ["vvp", "-n", "zq.vvp", "+table=table.hex", f"+cases={len(cases)}"]):
        with open(folder / "run.log", "a") as log:
            try:
                process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=log, stdin=subprocess.DEVNULL, text=True)
            except FileNotFoundError as missing:
                raise SimulationFailed(f"{command[0]} is not installed") from missing
            text = process.stdout.read()
            _, status, usage = os.wait4(process.pid, 0)
            log.write(text)
        setting.cpu_s[f"{name}_{command[0]}"] = usage.ru_utime + usage.ru_stime
        if os.waitstatus_to_exitcode(status) or re.search(r"(?im)^\s*(error|fatal)", text):
            raise SimulationFailed(f"{name}: {command[0]} failed; see {folder}/run.log")
        output.append(text)
    found = spice.figures(output[-1])
    wanted = ["pu_code", "pd_code", "zq_err", "cycles"] + (["err_pu_code", "err_pd_code", "err_zq_err"] if len(cases) > 1 else [])
    values = dict(zip(wanted, (int(value) for value in spice.need(found, wanted, "the logic run"))))
    values["trace"] = parse_trace(output[-1])
    return values


LEG_FIGURES = ["ron_ohm", "rtt_ohm", "ron_at_06", "ron_at_08", "ron_at_10", "rtt_at_06", "rtt_at_08", "rtt_at_10", "pad_v"]


def leg_figures(setting, drv_pd, term_pu):
    body = with_params(deck_body(setting, ROOT / "benches" / "zq_legs.sp"), drv_pd=drv_pd, term_pu=term_pu)
    found = spice.figures(spice.run_ngspice(setting, "zq_legs", body))
    return dict(zip(LEG_FIGURES, spice.need(found, LEG_FIGURES, "zq_legs.sp")))


BLANK = {0: [0] * CODES, 1: [0] * CODES}


def search(setting, unmet=False, full=False):
    """Both phases' models, the logic on them, and the legs at its codes."""
    check_cells(setting)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        pull_up = pool.submit(phase_model, setting, "pu", 0, 0, RZQ_OHM, full)
        unmeetable = pool.submit(phase_model, setting, "unmet", 0, 0, RZQ_UNMET_OHM) if unmet else None
        pull_up = pull_up.result()
        # the pull-down has no model yet: only this run's pull-up code is used
        first = run_logic(setting, "zq_logic_pu", [{0: pull_up.table, 1: BLANK}])
        pull_down = phase_model(setting, "pd", 1, first["pu_code"], RZQ_OHM, full)
        unmeetable = unmeetable.result() if unmet else None
    cases = [{0: pull_up.table, 1: pull_down.table}]
    if unmet:
        # calibrated once, then against the unmeetable resistor with the pull-down's model at the kept code
        cases.append({0: unmeetable.table, 1: pull_down.table})
    logic = run_logic(setting, "zq_logic", cases)
    if logic["pu_code"] != first["pu_code"]:
        raise SimulationFailed("the logic's pull-up code moved between its two runs on the same model")
    legs = leg_figures(setting, logic["pd_code"], logic["pu_code"])
    return {"pull_up": pull_up, "pull_down": pull_down, "unmeetable": unmeetable, "logic": logic, "legs": legs}


def calibrate(setting, found=None):
    """The lane's driver and termination codes from the logic's ZQ search at the setting's corner, or
    from a search already made there (found)."""
    found = search(setting) if found is None else found
    if found["logic"]["zq_err"]:
        raise SimulationFailed("the ZQ search ended at the end of a code's range against the bench's 240 ohm")
    return {"drv_pd": found["logic"]["pd_code"], "term_pu": found["logic"]["pu_code"],
            "ron_ohm": found["legs"]["ron_ohm"], "rtt_ohm": found["legs"]["rtt_ohm"]}


# figures

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--full", action="store_true", help="probe every code, not the window around the trip")
    parser.add_argument("--plot", help="write the model and the search trace to this PNG")
    args = parser.parse_args()
    setting = setting_for(args.corner)
    started = clock.time()
    found = search(setting, unmet=True, full=args.full)
    logic, legs = found["logic"], found["legs"]

    print("codes: the logic's search (rtl/zq_ctrl.sv in Icarus) on the model of the transistor replica and comparator runs")
    for tag, model in (("pu", found["pull_up"]), ("pd", found["pull_down"]), ("unmet", found["unmeetable"])):
        print(f"{tag}: probed codes {model.codes[0]}-{model.codes[-1]} with both swaps")
    print(f"vdd_v = {setting.vdd:.4g}")
    print(f"pad_v = {legs['pad_v']:.4g}")
    print(f"term_pu = {logic['pu_code']}")
    print(f"drv_pd = {logic['pd_code']}")
    print(f"zq_err = {logic['zq_err']}")
    if logic["zq_err"]:
        raise SimulationFailed("the search against the bench's 240 ohm ended at an end of a code's range: no calibrated figure")
    print(f"rtt_ohm = {legs['rtt_ohm']:.4g}")
    print(f"ron_ohm = {legs['ron_ohm']:.4g}")
    for level in ("06", "08", "10"):
        print(f"ron_{level}_ohm = {legs['ron_at_' + level]:.4g}")
    for level in ("06", "08", "10"):
        print(f"rtt_{level}_ohm = {legs['rtt_at_' + level]:.4g}")
    ron = [legs[f"ron_at_{level}"] for level in ("06", "08", "10")]
    rtt = [legs[f"rtt_at_{level}"] for level in ("06", "08", "10")]
    print(f"ron_lin_pct = {100 * (max(ron) - min(ron)) / legs['ron_at_08']:.3g}")
    print(f"rtt_lin_pct = {100 * (max(rtt) - min(rtt)) / legs['rtt_at_08']:.3g}")
    trips = comparator_trips(found["pull_up"], found["pull_down"])
    for (tag, swap), trip in trips.items():
        print(f"{tag}_trip_s{swap}_mv = {trip:.3g}")
    print(f"cmp_offset_mv = {cmp_offset_mv(trips):.3g}")
    print(f"cycles = {logic['cycles']}")
    kept = logic["err_pu_code"] == logic["pu_code"] and logic["err_pd_code"] == logic["pd_code"]
    print(f"err_term_pu = {logic['err_pu_code']}")
    print(f"err_drv_pd = {logic['err_pd_code']}")
    print(f"zq_err_case = {int(bool(logic['err_zq_err']) and kept)}")
    print(f"cpu_s = {sum(setting.cpu_s.values()):.3g}")
    print(f"wall_s = {clock.time() - started:.3g}")
    if args.plot:
        plot(args.plot, found, setting.corner)


def plot(path, found, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.4))
    for tag, model, colour in (("pull-up, zq", found["pull_up"], "C0"), ("pull-down, mid", found["pull_down"], "C1")):
        left.plot(range(CODES), model.dv_mv, color=colour, label=tag)
        for swap, mark in ((0, "^"), (1, "v")):
            turned = [code for code in model.codes if model.decisions[(code, swap)][0] != weak_decision(model.phase)]
            left.plot(turned, [model.decisions[(code, swap)][1] for code in turned], mark, color=colour, markersize=4)
    left.axhline(0, color="grey", linewidth=0.5)
    left.set_xlabel("code")
    left.set_ylabel("node - 2/3 vdd (mV)")
    left.set_ylim(-40, 40)
    left.legend(fontsize=8)
    left.set_title(f"replica, {corner}; marks: comparator says strong", fontsize=9)
    trace = [entry for entry in found["logic"]["trace"] if entry[0] == 0]
    kept = (found["logic"]["pu_code"], found["logic"]["pd_code"])
    for phase, colour in ((0, "C0"), (1, "C1")):
        points = [(cycle, code) for case, cycle, step_phase, swap, code in trace if step_phase == phase]
        points.append((points[-1][0] + 8, kept[phase]))
        right.step([cycle for cycle, code in points], [code for cycle, code in points], where="post", color=colour)
    right.set_xlabel("cycle (100 MHz)")
    right.set_ylabel("code under trial")
    right.set_title(f"zq_ctrl: term_pu {found['logic']['pu_code']}, drv_pd {found['logic']['pd_code']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
