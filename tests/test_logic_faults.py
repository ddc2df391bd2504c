"""The logic bench's ZQ case on a copy of the logic with a planted stuck ZQ state machine."""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic as bench  # noqa: E402

FIGURES = ROOT / "tests" / "cases" / "logic_figures"
STUCK = ROOT / "tests" / "faults" / "zq_stuck_code.patch"


def zq_case(tree, figures):
    """Runs the bench's zq_unmeetable case on the tree's logic; True when it passes."""
    script = ("import sys; from tb import build; "
              "runner = build.cocotb_runner(sys.argv[1]); "
              "print(build.run_cocotb(runner, sys.argv[1], sys.argv[2], 'tb.test_couple', ['zq_unmeetable'], "
              "{'LOGIC_FIGURES': sys.argv[3]}))")
    done = subprocess.run([sys.executable, "-c", script, str(tree / "sim"), str(tree / "case"), str(figures)],
                          cwd=tree, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, PYTHONPATH=str(tree), PYTHONDONTWRITEBYTECODE="1"))
    results = bench.case_results(tree / "case" / "results.xml")
    assert list(results) == ["zq_unmeetable"], done.stderr[-2000:]
    return results["zq_unmeetable"]


def tree_copy(folder, patch=None):
    tree = folder / "tree"
    for part in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / part, tree / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tree, check=True)
    return tree


def test_stuck_patch_says_it_is_a_deliberate_bug():
    assert STUCK.read_text().startswith("deliberate test bug")


def test_the_zq_case_passes_on_the_logic_as_it_is(tmp_path):
    assert zq_case(tree_copy(tmp_path), FIGURES)


def test_the_zq_case_fails_on_a_zq_state_machine_that_keeps_its_first_code(tmp_path):
    assert not zq_case(tree_copy(tmp_path, STUCK), FIGURES)


def test_the_zq_case_fails_without_its_figures(tmp_path):
    assert not zq_case(tree_copy(tmp_path), tmp_path / "no_figures")
