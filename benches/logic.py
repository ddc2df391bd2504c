#!/usr/bin/env python3
"""The logic bench: the Icarus reset test and the self-checking cocotb cases around the model's
bit-level lane, both built from source in the run folder, on figures that the same run simulates.

The lane's figures come from the model's block runs (model.link.run, with the receivers' mismatch
samples) at the bench's own corner on the cells' netlist and header it is given ($SIGNOFF_HEADER under
signoff; outside signoff both are written from spice/ and model/corners.py), and from the quiet-line
window at the top of the temperature range. They are written into the run folder, which the cases find
through LOGIC_FIGURES. Training at the other locked corners is checked where the lane trains the logic
on that corner's model (tb/train.py, run by benches/lane.py at every corner).

Prints unknown_outputs, cases and failures, and each case with its result. A case that does not
report counts as a failure; a tool or simulation that fails or a figure that is missing exits non-zero.
"""

import argparse
import ast
import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from model import corners  # noqa: E402
from tb import build, figures as lane_figures  # noqa: E402

CASES_MODULE = ROOT / "tb" / "test_couple.py"
# ngspice runs at once (model/spice.py's cap)
JOBS = 3
# the bench's own corner outside signoff, as the logic's rows stand
OWN_CORNER = "tt"
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$", re.M)
CHECKED = re.compile(r"^outputs_checked = (\d+)\s*$", re.M)


class BenchFailed(RuntimeError):
    pass


def case_names(path=CASES_MODULE):
    """The cocotb cases of a module, in order: functions decorated with cocotb.test()."""
    tree = ast.parse(pathlib.Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                call = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(call) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchFailed(f"{path}: no cocotb cases")
    return names


def case_results(path):
    """Case name to pass (True) or fail (False) from a cocotb results file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchFailed(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchFailed(f"{path}: {error}") from error
    results = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchFailed(f"{path}: a case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        results[name] = not (failed or skipped)
    return results


def tally(expected, groups):
    """Per-case outcome over every group's results; an expected case that no group reports fails."""
    outcome = {}
    for results in groups:
        for name, ok in results.items():
            if name in outcome:
                raise BenchFailed(f"case {name} reported twice")
            outcome[name] = ok
    unknown = sorted(set(outcome) - set(expected))
    if unknown:
        raise BenchFailed(f"cases not in the module: {', '.join(unknown)}")
    rows = [(name, outcome.get(name)) for name in expected]
    failures = sum(1 for _, ok in rows if ok is not True)
    return rows, failures


def unknown_outputs(log_text):
    """The reset test's count of unknown outputs; it must also say how many it checked."""
    found, checked = UNKNOWN.findall(log_text), CHECKED.findall(log_text)
    if len(found) != 1 or len(checked) != 1:
        raise BenchFailed("the reset test printed no single unknown_outputs and outputs_checked")
    if int(checked[0]) < 1:
        raise BenchFailed("the reset test checked no output")
    return int(found[0])


def run_reset_test(folder):
    vvp = build.build_reset_test(folder)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    (folder / "reset_test.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchFailed(f"vvp failed on the reset test:\n{done.stderr}")
    return unknown_outputs(done.stdout)


def run_cases(folder, groups, figures_folder, trace=None):
    """The cases in `groups` parallel runs on one build, on the figures in figures_folder."""
    names = case_names()
    runners = [build.cocotb_runner(folder / "sim", always=index == 0) for index in range(groups)]
    chunks = [names[index::groups] for index in range(groups)]
    env = {lane_figures.FOLDER: str(figures_folder)}
    if trace:
        env["LOGIC_TRACE"] = str(trace)

    def one(index):
        try:
            return build.run_cocotb(runners[index], folder / "sim", folder / f"cases{index}", "tb.test_couple",
                                    chunks[index], env)
        except SystemExit as stop:
            raise BenchFailed(f"the simulator stopped with {stop.code} in case group {index}") from stop

    with concurrent.futures.ThreadPoolExecutor(groups) as pool:
        files = list(pool.map(one, range(groups)))
    return tally(names, [case_results(path) for path in files])


def model_modules():
    """The ngspice runner (model/spice.py), with its cap on ngspice runs at once unless the caller set
    one, the model, and the zq bench, whose search the model takes."""
    if int(os.environ.get("LANE_JOBS", "0") or 0) < 1:
        os.environ["LANE_JOBS"] = str(JOBS)
    if str(ROOT / "benches") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches"))
    # model/spice.py reads LANE_JOBS once, when it is first imported
    from model import link, spice
    import zq
    return spice, link, zq


def signoff_coupler(corner, locked):
    """Under signoff the coupler's figures reach the model as SIGNOFF_KC and SIGNOFF_KL for the started
    corner alone (model.link.corner_params); they must be that corner's in the locked table, from which
    the other corners read theirs."""
    params = locked[corner]["params"]
    for key in ("kc", "kl"):
        told = os.environ.get(f"SIGNOFF_{key.upper()}")
        if told is None or abs(float(told) - params[key]) > 1e-9:
            raise BenchFailed(f"SIGNOFF_{key.upper()} is {told}, and the locked table gives {corner} {params[key]}")


def corner_setting(spice, folder, cells):
    """The bench's own corner on the cells' netlist, in its own folder under the run folder, and the
    words that say where its header came from."""
    locked = corners.corners(crossed=False)
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    base = spice.Setting(OWN_CORNER, cells, "logic")
    if base.corner not in locked:
        raise BenchFailed(f"started at {base.corner}, which is no locked corner ({', '.join(locked)})")
    if signoff:
        signoff_coupler(base.corner, locked)
    given = "$SIGNOFF_HEADER" if signoff else "written by model/corners.py outside signoff"
    return base.sibling(folder / f"model_{base.corner}"), f"{base.header} ({given}), with the netlist {base.netlist}"


def warm_setting(setting, temp_c):
    """The corner's process, supply and passives at temp_c, on the same netlist in its own folder."""
    name = f"{setting.corner}_{temp_c:g}c"
    header = corners.header(setting.corner, temp=temp_c)
    return setting.sibling(setting.folder.parent / f"model_{name}", name, header, setting.vdd)


def window_middle_codes(down_code, up_code):
    """The quiet-line window's middle between its two forcing codes."""
    if not down_code < up_code:
        raise BenchFailed(f"the quiet-line window's forcing codes {down_code} and {up_code} are not in order")
    return (down_code + up_code) / 2


def window_move_codes(figures, warm):
    """The window's move from the corner's figures to the sweeps at the top of the range."""
    down, up = figures["window_codes"]
    return window_middle_codes(warm[-1]["forcing_code"], warm[1]["forcing_code"]) - window_middle_codes(down, up)


def corner_figures(link, setting, warm=None, warm_c=None, *, zq_search):
    """The lane's figures at one corner from its block runs, and with warm (a setting at warm_c, the top
    of the range) the quiet-line window's move up to there, at cal 0 as link.receiver_runs sweeps it;
    zq_search is the zq bench's search, which the model runs."""
    # cal-1 runs too: a case forces the gain bit through the registers
    figures, runs = link.run(setting, cal=0, cal1=True, seeds=link.OFFSET_SEEDS, zq_search=zq_search)
    lane = link.bitlane_figures(figures, setting.corner, "benches/logic.py: model.link.run at this corner")
    if warm is not None:
        pulses = runs["link"]
        height, shape = pulses["height_v"], pulses["shape"]
        with concurrent.futures.ThreadPoolExecutor(1) as side:
            sweeps = link.quiet_window(warm, side, (shape[0], 2 * height * shape[1]), 0, pulses["front"])
        lane["warm_window_codes"] = [sweeps[-1]["forcing_code"], sweeps[1]["forcing_code"]]
        lane["warm_window_move_codes"] = window_move_codes(figures, sweeps)
        lane["warm_temp_c"] = float(warm_c)
    return lane


def model_figures(folder, cells=None):
    """The bench's corner's figures, written into folder/figures, with log lines that say how."""
    spice, link, zq = model_modules()
    setting, source = corner_setting(spice, folder, cells or list(dict.fromkeys(spice.CELLS + link.MODEL_CELLS)))
    hottest = corners.hottest()
    warm = warm_setting(setting, hottest)
    print(f"# corner {setting.corner}: header {source}", flush=True)
    print(f"# corner {setting.corner} at {hottest:g} C: header {warm.header}, written by model/corners.py with the "
          "corner's process, supply and passives", flush=True)
    figures = corner_figures(link, setting, warm, hottest, zq_search=zq.search)
    written = lane_figures.write(folder / "figures", setting.corner, figures)
    cpu_s = sum(setting.cpu_s.values()) + sum(warm.cpu_s.values())
    print(f"# corner {setting.corner}: block runs {cpu_s:.0f} CPU s, figures {written}; quiet-line window "
          f"{figures['window_codes']} at the corner, {figures['warm_window_codes']} at {hottest:g} C: move "
          f"{figures['warm_window_move_codes']:+.1f} codes", flush=True)
    return folder / "figures", {setting.corner: figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--groups", type=int, default=JOBS, help="parallel case runs")
    parser.add_argument("--trace", type=pathlib.Path, help="write the tt case's training trace here")
    parser.add_argument("--plot", type=pathlib.Path, help="and plot it here")
    parser.add_argument("--margin-plot", type=pathlib.Path, help="plot the model's margin scan at tt here")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # under signoff the trace and both plots stay in the bench's run folder, where make plots finds them
    run = "make logic"
    if os.environ.get("SIGNOFF_DIR"):
        run = "signoff run, logic bench"
        args.trace = args.trace or folder / "training_trace.csv"
        args.plot = args.plot or folder / "training_trace.png"
        args.margin_plot = args.margin_plot or folder / "margin_scan.png"
    start = time.time()
    if args.trace:
        args.trace.unlink(missing_ok=True)
    try:
        unknown = run_reset_test(folder / "reset")
        figures_folder, found = model_figures(folder)
        rows, failures = run_cases(folder, max(args.groups, 1), figures_folder,
                                   args.trace.resolve() if args.trace else None)
    except (BenchFailed, RuntimeError, ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name, ok in rows:
        print(f"case {name}: {'pass' if ok else 'FAIL' if ok is False else 'no result'}")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {len(rows)}")
    print(f"failures = {failures}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# logic bench: {time.time() - start:.0f} s wall, {cpu_s:.0f} CPU s (this process and every run it waited for)")
    print(f"wall_s = {time.time() - start:.4g}")
    print(f"cpu_s = {cpu_s:.4g}")
    (corner, figures), = found.items()
    if args.trace and args.plot:
        # corner_tt writes the trace once it has trained; a failed case leaves none, and its failure is counted
        if args.trace.is_file():
            from tb.plot_trace import plot_trace
            plot_trace(args.trace, args.plot, f"training in case corner_tt on the model's {corner} figures ({run})")
        elif failures:
            print(f"# no training trace to plot: {args.trace} was not written, a case failed")
        else:
            print(f"logic bench failed: every case passed but corner_tt wrote no trace {args.trace}", file=sys.stderr)
            return 1
    if args.margin_plot:
        from model import link
        link.plot_margin_scan(args.margin_plot, figures, corner, run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
