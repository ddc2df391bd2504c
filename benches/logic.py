#!/usr/bin/env python3
"""The logic bench: the Icarus reset test and the self-checking cocotb cases around the model's
bit-level lane, both built from source in the run folder.

Prints unknown_outputs, cases and failures, and each case with its result. A case that does not
report counts as a failure; a tool that fails or a figure that is missing exits non-zero.
"""

import argparse
import ast
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from tb import build  # noqa: E402

CASES_MODULE = ROOT / "tb" / "test_couple.py"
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


def run_cases(folder, groups, trace=None):
    """The cases in `groups` parallel runs on one build."""
    names = case_names()
    runners = [build.cocotb_runner(folder / "sim", always=index == 0) for index in range(groups)]
    chunks = [names[index::groups] for index in range(groups)]
    env = {"LOGIC_TRACE": str(trace)} if trace else {}

    def one(index):
        try:
            return build.run_cocotb(runners[index], folder / "sim", folder / f"cases{index}", "tb.test_couple",
                                    chunks[index], env)
        except SystemExit as stop:
            raise BenchFailed(f"the simulator stopped with {stop.code} in case group {index}") from stop

    with concurrent.futures.ThreadPoolExecutor(groups) as pool:
        files = list(pool.map(one, range(groups)))
    return tally(names, [case_results(path) for path in files])


def read_signoff_inputs():
    """The RTL bench simulates no SPICE, but reads the corner's header and netlist as every
    command bench does."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if key in os.environ:
            pathlib.Path(os.environ[key]).read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--groups", type=int, default=2, help="parallel case runs")
    parser.add_argument("--trace", type=pathlib.Path, help="write the tt case's training trace here")
    parser.add_argument("--plot", type=pathlib.Path, help="and plot it here")
    args = parser.parse_args(argv)
    read_signoff_inputs()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start, cpu = time.time(), time.process_time()
    try:
        unknown = run_reset_test(folder / "reset")
        rows, failures = run_cases(folder, max(args.groups, 1), args.trace.resolve() if args.trace else None)
    except (BenchFailed, RuntimeError, FileNotFoundError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name, ok in rows:
        print(f"case {name}: {'pass' if ok else 'FAIL' if ok is False else 'no result'}")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {len(rows)}")
    print(f"failures = {failures}")
    children = os.times()
    print(f"logic bench: {time.time() - start:.0f} s wall, "
          f"{time.process_time() - cpu + children.children_user + children.children_system:.0f} CPU s")
    if args.trace and args.plot:
        from tb.plot_trace import plot_trace
        plot_trace(args.trace, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
