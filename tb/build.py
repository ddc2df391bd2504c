"""Builds the logic from source with Icarus and runs cocotb modules on it."""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
PACKAGE = RTL / "couple_pkg.sv"


def rtl_sources():
    """The package first, then every module of rtl/."""
    if not PACKAGE.exists():
        raise FileNotFoundError(f"{PACKAGE} is missing")
    modules = sorted(path for path in RTL.glob("*.sv") if path != PACKAGE)
    if not modules:
        raise FileNotFoundError(f"no modules in {RTL}")
    return [PACKAGE, *modules]


def build_reset_test(folder):
    """Compiles the reset test; returns the vvp file."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "reset_test.vvp"
    command = ["iverilog", "-g2012", "-o", str(out), "-s", "reset_test",
               *map(str, rtl_sources()), str(ROOT / "tb" / "reset_test.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "reset_build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed on the reset test:\n{done.stderr}")
    return out


def cocotb_runner(build_dir, always=True):
    """Compiles the cocotb harness into build_dir, or with always False only when a source is
    newer; returns the runner, which keeps one run's settings at a time."""
    from cocotb_tools.runner import get_runner

    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    runner.build(sources=[*rtl_sources(), ROOT / "tb" / "tb_top.sv"], hdl_toplevel="tb_top",
                 build_dir=build_dir, always=always, timescale=("1ns", "1ps"),
                 log_file=pathlib.Path(build_dir) / "build.log")
    return runner


def run_cocotb(runner, build_dir, test_dir, module, testcase=None, env=None):
    """Runs the cocotb module's cases with a fixed seed; returns the results file."""
    test_dir = pathlib.Path(test_dir)
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / "results.xml"
    if results.exists():
        results.unlink()
    extra = {"PYTHONPATH": str(ROOT), "PYTHONDONTWRITEBYTECODE": "1"}
    extra.update(env or {})
    runner.test(hdl_toplevel="tb_top", test_module=module, build_dir=build_dir, test_dir=test_dir,
                testcase=testcase, seed=1, extra_env=extra, results_xml=str(results),
                log_file=test_dir / "sim.log")
    return results


def python_path():
    return os.pathsep.join([str(ROOT), *sys.path])
