#!/usr/bin/env python3
import argparse
import math
import pathlib
import re
import sys

# the figures of benches/receiver.sp, in the order of the table
ROWS = [
    "window_lo", "window_hi", "code",
    "dc_step_mv", "pulse_gain", "dac_step_mv",
    "static_pos_mv", "static_neg_mv",
    "threshold_pos_mv", "threshold_neg_mv",
    "latency_pos_ps", "latency_neg_ps",
    "threshold_ui_pos_mv", "threshold_ui_neg_mv", "loss_pos_mv", "loss_neg_mv",
    "wide_fires_pos", "wide_fires_neg", "wide_wrong_fires",
    "wander_mv",
]
COUNTS = {"window_lo", "window_hi", "code", "wide_fires_pos", "wide_fires_neg", "wide_wrong_fires"}
# the listed nodes' peaks and times, whatever nodes the deck lists
NODE = re.compile(r"node_[a-z0-9_]+_(pos|neg)_(mv|ps)")
NAME = re.compile(r"\s*([a-z][a-z0-9_]*)\s*=")
FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
# what benches/sim fails on
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!s?\s*=)|timestep too small", re.I)
LOG = "run.log"
CPU = "cpu.txt"


class TableError(Exception):
    """Problems with the logs; partial is the table of what could be read, "missing" elsewhere."""

    def __init__(self, message, partial=""):
        super().__init__(message)
        self.partial = partial


def known(name):
    return name in ROWS or NODE.fullmatch(name) is not None


def read_run(folder):
    """Figures, notes and problems of one run folder; cpu_s from its cpu.txt if there is one."""
    folder = pathlib.Path(folder)
    log = folder / LOG
    if not log.is_file():
        return {}, [], [f"no log {log}"], None
    figures, notes, problems = {}, [], []
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if FAILURE.search(line):
            problems.append(f"{log}:{number}: {line.strip()}")
            continue
        if line.startswith("note:"):
            notes.append(line[len("note:"):].strip())
            continue
        name = NAME.match(line)
        if not name or not known(name.group(1)):
            continue
        name = name.group(1)
        figure = FIGURE.fullmatch(line.strip())
        value = parse(figure.group(2), name in COUNTS) if figure else None
        if value is None:
            problems.append(f"{log}:{number}: garbled figure line: {line.strip()!r}")
        elif name in figures:
            problems.append(f"{log}:{number}: {name} printed twice")
        else:
            figures[name] = value
    return figures, notes, problems, read_cpu(folder / CPU)


def parse(text, count):
    try:
        value = float(text)
    except ValueError:
        return None
    if not math.isfinite(value) or (count and value != round(value)):
        return None
    return value


def read_cpu(path):
    """User plus system seconds as GNU time's "%U %S" wrote them, or None."""
    if not path.is_file():
        return None
    words = path.read_text().split()
    try:
        return sum(float(word) for word in words[-2:]) if len(words) >= 2 else None
    except ValueError:
        return None


def collect(runs):
    """{corner: folder} to the rows' names, figures, notes and cpu_s by corner, and the problems."""
    if not runs:
        raise TableError("no corners given")
    figures, notes, cpu, problems = {}, {}, {}, []
    for corner, folder in runs.items():
        got, said, wrong, seconds = read_run(folder)
        figures[corner], notes[corner], cpu[corner] = got, said, seconds
        problems += [f"{corner}: {text}" for text in wrong]
    nodes = []
    for corner in runs:
        nodes += [name for name in figures[corner] if NODE.fullmatch(name) and name not in nodes]
    names = ROWS + nodes
    # a figure that the deck's own error line names is not reported missing a second time
    for corner in runs:
        said = [problem for problem in problems if problem.startswith(f"{corner}: ")]
        if any(problem.startswith(f"{corner}: no log") for problem in said):
            continue
        problems += [f"{corner}: {name} missing from {pathlib.Path(runs[corner]) / LOG}"
                     for name in names if name not in figures[corner]
                     and not any(re.search(rf"\b{name}\b", problem) for problem in said)]
    return names, figures, notes, cpu, problems


def cell(name, value):
    if name in COUNTS:
        return f"{value:.0f}"
    if name.endswith("_ps"):
        return f"{value:.1f}"
    if name.endswith("_mv"):
        return f"{value:.3g}" if abs(value) < 1 else f"{value:.2f}"
    return f"{value:.3f}"


def table(runs):
    """The figures of every corner's run folder as one table, rows the figures; raises TableError."""
    names, figures, notes, cpu, problems = collect(runs)
    corners = list(runs)
    lines = ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    lines += [f"| {name} | " + " | ".join(cell(name, figures[c][name]) if name in figures[c] else "missing"
                                          for c in corners) + " |" for name in names]
    if any(seconds is not None for seconds in cpu.values()):
        lines.append("| cpu_s | " + " | ".join("-" if cpu[c] is None else f"{cpu[c]:.0f}" for c in corners) + " |")
    said = [f"{c}: {text}" for c in corners for text in notes[c]]
    if said:
        lines += ["", "notes:"] + [f"  {text}" for text in said]
    text = "\n".join(lines) + "\n"
    if problems:
        raise TableError("\n".join(problems), text)
    return text


def corner_folder(text):
    corner, sep, folder = text.partition("=")
    if not sep or not corner or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=FOLDER")
    return corner, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="one table of benches/receiver.sp's figures, a column a corner")
    parser.add_argument("runs", nargs="+", type=corner_folder, metavar="CORNER=FOLDER",
                        help="a corner and the run folder that holds its run.log")
    args = parser.parse_args(argv)
    runs = dict(args.runs)
    if len(runs) != len(args.runs):
        parser.error("a corner is given twice")
    try:
        sys.stdout.write(table(runs))
    except TableError as problem:
        sys.stdout.write(problem.partial)
        sys.stderr.write(f"receiver table: error:\n{problem}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
