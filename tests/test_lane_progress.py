import importlib.util
import io
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
import types

import pytest

from model import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = (ROOT / "signoff" / "couple.limits.toml").read_text()
# the head of a whole-lane run's log at tt, its node table cut short, and its first 40 progress records
# (ngspice 45 writes them on stdout, so into run.log)
SAMPLE = (ROOT / "tests" / "cases" / "lane_progress_run.log").read_bytes()


def load_lane():
    spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_spice():
    """A fresh copy of model/spice.py, which reads the cores and LANE_JOBS as it is imported; the
    shared module stays as it was."""
    spec = importlib.util.spec_from_file_location("spice_fresh", ROOT / "model" / "spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load_lane()


def records(text):
    return [float(value) for value in re.findall(r"Reference value :\s+(\S+)\r", text)]


# the progress reader

def test_recorded_run_gives_its_last_record():
    text = SAMPLE.decode("latin-1")
    values = records(text)
    assert len(values) == 40 and values == sorted(values)
    assert spice.latest_time_s(text) == values[-1]
    assert 1e-9 < values[-1] < 100e-9


def test_reader_follows_a_growing_log_and_waits_for_a_cut_record(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b"")
    reader = spice.ProgressReader(log)
    assert reader.read() is None
    values, seen = records(SAMPLE.decode("latin-1")), []
    # 23-byte writes cut records in every place, digits and exponent included
    with open(log, "ab") as out:
        for start in range(0, len(SAMPLE), 23):
            out.write(SAMPLE[start:start + 23])
            out.flush()
            seen.append(reader.read())
    read = [value for value in seen if value is not None]
    assert set(read) <= set(values)
    assert read == sorted(read)
    assert read[-1] == values[-1]


def test_no_record_yet_reads_none():
    assert spice.latest_time_s("") is None
    head = SAMPLE.decode("latin-1").split("Reference value")[0]
    assert head.strip() and spice.latest_time_s(head) is None
    # a record with no return after it may be half written
    assert spice.latest_time_s(head + " Reference value :  3.21203e-08") is None
    assert spice.latest_time_s(" Reference value :  3.21203e-08\r Reference value :  6.7") == pytest.approx(3.21203e-08)


def test_empty_log_reads_none(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b"")
    assert spice.ProgressReader(log).read() is None


@pytest.mark.parametrize("record", [" Reference value :  3.2x1e-08\r", " Reference value : \r",
                                    " Reference value :  nan\r", " Reference value :  1.5e-08 ns\r"])
def test_garbled_record_fails(record):
    with pytest.raises(spice.ProgressUnreadable):
        spice.latest_time_s(" Reference value :  1.00000e-09\r" + record)


def test_garbled_record_is_told_in_the_report_line(tmp_path):
    (tmp_path / "run.log").write_text(" Reference value :  1.00000e-09\r Reference value :  1.0e-0x\r")
    run = spice.Running("lane000", tmp_path, os.getpid(), 60e-9)
    assert run.simulated().startswith("simulated time unreadable")


def test_running_run_tells_its_simulated_ns_of_the_total(tmp_path):
    (tmp_path / "run.log").write_bytes(SAMPLE)
    run = spice.Running("lane000", tmp_path, os.getpid(), 60e-9)
    assert run.simulated() == f"{records(SAMPLE.decode('latin-1'))[-1] * 1e9:.1f} of 60.0 ns simulated"


# CPU time of a running process

def test_stat_line_gives_user_and_system_time():
    stat = "4242 (ng spice) x) R 1 4242 4242 0 -1 4194304 900 0 0 0 250 50 0 0 20 0 1 0 100 1000 10"
    assert spice.stat_cpu_s(stat, 100) == pytest.approx(3.0)
    assert spice.stat_cpu_s(stat.replace(" 250 50 ", " 50 250 "), 100) == pytest.approx(3.0)
    assert spice.stat_cpu_s(stat, 50) == pytest.approx(6.0)


@pytest.mark.parametrize("stat", ["", "4242 (ngspice) R 1 2", "4242 (ngspice) R 1 4242 4242 0 -1 4194304 900 0 0 0 x 50 0"])
def test_garbled_stat_line_fails(stat):
    with pytest.raises(ValueError):
        spice.stat_cpu_s(stat, 100)


def test_process_cpu_of_a_busy_child_then_none_once_reaped():
    child = subprocess.Popen([sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.8: pass"])
    name = pathlib.Path(f"/proc/{child.pid}/comm").read_text().strip()
    for _ in range(100):
        seconds = spice.process_cpu_s(child.pid, command=name)
        if seconds > 0.2:
            break
        time.sleep(0.05)
    assert 0.2 < seconds < 0.8
    assert spice.process_cpu_s(child.pid) is None  # not ngspice
    os.wait4(child.pid, 0)
    assert spice.process_cpu_s(child.pid, command=name) is None


def test_run_ngspice_lists_a_run_while_it_runs(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* no models\n")
    (folder / "cells.spice").write_text("* no cells\n")
    setting = types.SimpleNamespace(folder=folder, corner="tt", header=folder / "header.spice",
                                    netlist=folder / "cells.spice", env=dict(os.environ), cpu_s={})
    body = "v1 a 0 sin(0 1 1e9)\nr1 a b 1k\nc1 b 0 1p\n.control\nset num_threads=1\ntran 1p 300n\n.endc"
    seen = []
    work = threading.Thread(target=lambda: seen.append(spice.run_ngspice(setting, "rc", body, stop_s=300e-9)))
    work.start()
    watched = []
    while work.is_alive():
        watched += [(run.name, run.stop_s, run.cpu_s(), run.progress.read()) for run in spice.in_flight()]
        time.sleep(0.2)
    work.join()
    assert seen and not spice.in_flight()
    assert setting.cpu_s["rc"] > 0
    assert {name for name, *_ in watched} == {"rc"} and all(stop == 300e-9 for _, stop, *_ in watched)
    assert any(cpu for _, _, cpu, _ in watched)
    times = [time_s for *_, time_s in watched if time_s is not None]
    assert times and times == sorted(times) and 0 < times[-1] <= 300e-9


# the cap on ngspice runs

@pytest.mark.parametrize("cores, override, jobs", [(2, None, 2), (8, None, 8), (1, None, 1), (2, "", 2), (2, " ", 2),
                                                   (2, "3", 3), (8, "1", 1), (2, "0", 0)])
def test_job_cap_from_the_cores_or_lane_jobs(cores, override, jobs):
    assert spice.job_cap(cores, override) == jobs


@pytest.mark.parametrize("override", ["x", "-1", "1.5", "2 3"])
def test_job_cap_refuses_a_garbled_lane_jobs(override):
    with pytest.raises(ValueError):
        spice.job_cap(2, override)


def test_whole_lane_runs_at_once_under_the_cap():
    assert spice.runs_at_once(2, 1) == 1
    assert spice.runs_at_once(2, 2) == 2
    assert spice.runs_at_once(2, 8) == 2
    assert spice.runs_at_once(2, 0) == 2


@pytest.mark.parametrize("cores, override, jobs", [({0, 1}, None, 2), ({3}, None, 1), ({0, 1}, "5", 5)])
def test_module_cap_comes_from_the_cores_this_process_may_use(monkeypatch, cores, override, jobs):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: cores)
    if override is None:
        monkeypatch.delenv("LANE_JOBS", raising=False)
    else:
        monkeypatch.setenv("LANE_JOBS", override)
    module = load_spice()
    assert module.CORES == len(cores) and module.JOBS == jobs
    for _ in range(jobs):
        assert module._slots.acquire(blocking=False)
    assert not module._slots.acquire(blocking=False)


# the rows of the locked limits

def test_rows_read_from_the_locked_limits():
    rows = {row["name"]: row for row in lane.lane_rows()}
    assert set(lane.LANE_ROWS) <= set(rows)
    assert all(row["figure"].startswith("lane.") for row in rows.values())
    assert rows["prbs_tt"]["corners"] == ["tt"] and rows["prbs"]["corners"] == ["tt", "ss", "ff"]
    assert (rows["prbs"]["min"], rows["prbs"]["max"]) == (None, 0)
    assert (rows["prbs_bits"]["min"], rows["rate"]["min"], rows["energy"]["max"]) == (254, 1.6, 30)
    assert (rows["model_pda"]["min"], rows["model_pda"]["max"]) == (-20, 20)
    assert rows["energy_stretch"]["stretch"] and not rows["energy"]["stretch"]


def test_table_limit_comes_from_the_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace('name = "energy"\nfigure = "lane.energy_pj_per_bit"\nmax = 30',
                                   'name = "energy"\nfigure = "lane.energy_pj_per_bit"\nmax = 25'))
    printed = {"errors": 0, "bits": 254, "rate_gbps": 1.6, "energy_pj_per_bit": 27.0, "pda_error_pct": 3.0}
    lines = lane.closing_table(lane.lane_rows(path), printed, "tt")
    energy = next(line for line in lines if line.startswith("energy "))
    assert "max 25" in energy and energy.endswith("  missed")
    lines = lane.closing_table(lane.lane_rows(), printed, "tt")
    assert next(line for line in lines if line.startswith("energy ")).endswith("  met")


@pytest.mark.parametrize("row", ["prbs_bits", "prbs", "model_pda"])
def test_missing_row_fails(tmp_path, row):
    blocks = LIMITS.split("[[spec]]")
    kept = [block for block in blocks if f'name = "{row}"\n' not in block]
    assert len(kept) == len(blocks) - 1
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]".join(kept))
    with pytest.raises(lane.SimulationFailed):
        lane.lane_rows(path)


@pytest.mark.parametrize("garble", [
    lambda text: text[:text.index("[[spec]]") + 20],
    lambda text: text.replace("max = 30", "max = thirty"),
    lambda text: text.replace("max = 30", 'max = "30"'),
    lambda text: text.replace('min = 254\nunit = "bits"', 'unit = "bits"'),
    lambda text: text.replace('corners = ["tt"]\nreason = "the lane closes first', 'corners = ["nokit"]\nreason = "x'),
    lambda text: re.sub(r'(?m)^name = "(tt|ss|ff)"$', "", text),
    lambda text: "",
])
def test_garbled_limits_fail(tmp_path, garble):
    path = tmp_path / "limits.toml"
    path.write_text(garble(LIMITS))
    with pytest.raises(lane.SimulationFailed):
        lane.lane_rows(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(lane.SimulationFailed):
        lane.lane_rows(tmp_path / "none.toml")


def row(**changes):
    base = {"name": "x", "figure": "lane.x", "min": None, "max": None, "corners": ["tt", "ss", "ff"],
            "stretch": False, "about": ""}
    return {**base, **changes}


def test_verdict_on_either_side_of_each_limit():
    assert lane.verdict(row(max=30), 29.9, "tt") == "met"
    assert lane.verdict(row(max=30), 30.0, "tt") == "met"
    assert lane.verdict(row(max=30), 30.1, "tt") == "missed"
    assert lane.verdict(row(min=1.6), 1.5999, "tt") == "missed"
    assert lane.verdict(row(min=1.6), 1.6001, "tt") == "met"
    assert lane.verdict(row(min=254), 254, "tt") == "met"
    assert lane.verdict(row(min=-20, max=20), -20.5, "tt") == "missed"
    assert lane.verdict(row(min=-20, max=20), 20.5, "tt") == "missed"
    assert lane.verdict(row(min=-20, max=20), -19.5, "tt") == "met"
    assert lane.verdict(row(max=0), float("nan"), "tt") == "missed"


def test_verdict_for_stretch_other_corners_and_the_extracted_receiver():
    assert lane.verdict(row(max=20, stretch=True), 22.0, "tt") == "missed (stretch, gates nothing)"
    assert lane.verdict(row(max=20, stretch=True), 18.0, "tt") == "met (stretch, gates nothing)"
    assert lane.verdict(row(max=0, corners=["tt"]), 5, "ss") == "not held at ss"
    about = "PRBS7 bit errors at the eighth coupler, transistors with the extracted receiver front end"
    assert lane.verdict(row(max=0, about=about), 0, "ff") == "met on the schematic (the row names the extracted receiver)"
    assert lane.verdict(row(max=0, about=about), 1, "ff").startswith("missed on the schematic")


def test_table_fails_on_a_figure_the_bench_did_not_print():
    printed = {"errors": 0, "bits": 254, "rate_gbps": 1.6, "energy_pj_per_bit": 20.0}
    with pytest.raises(lane.SimulationFailed):
        lane.closing_table(lane.lane_rows(), printed, "tt")


def test_table_lines_are_not_read_as_figures():
    printed = {"errors": 0, "bits": 32, "rate_gbps": 1.6, "energy_pj_per_bit": 20.0, "pda_error_pct": 2.0}
    lines = lane.closing_table(lane.lane_rows(), printed, "tt")
    assert len(lines) == 1 + len(lane.lane_rows())
    assert lane.figures("\n".join(lines)) == {}
    assert next(line for line in lines if line.startswith("prbs_bits ")).endswith("  missed")


# the reporter thread

def setting_for(tmp_path):
    return types.SimpleNamespace(corner="tt", folder=tmp_path, cpu_s={})


def test_reporter_prints_and_stops(tmp_path):
    stream = io.StringIO()
    with lane.Reporter(setting_for(tmp_path), time.time(), interval_s=0.02, stream=stream) as reporter:
        time.sleep(0.15)
    assert not reporter._thread.is_alive()
    lines = stream.getvalue().splitlines()
    assert len(lines) >= 3
    assert all(line.startswith("lane at tt, code searches, 0 min 00 s: ") and "CPU s so far in all" in line for line in lines)


def test_reporter_passes_the_work_error_through_and_stops(tmp_path):
    stream = io.StringIO()
    with pytest.raises(KeyError):
        with lane.Reporter(setting_for(tmp_path), time.time(), interval_s=0.02, stream=stream) as reporter:
            raise KeyError("the work")
    assert not reporter._thread.is_alive()


def test_reporter_failure_is_printed_and_raised_after_the_work(tmp_path, monkeypatch):
    stream = io.StringIO()
    reporter = lane.Reporter(setting_for(tmp_path), time.time(), interval_s=0.02, stream=stream)
    monkeypatch.setattr(reporter, "line", lambda: 1 / 0)
    with pytest.raises(lane.SimulationFailed, match="ZeroDivisionError"):
        with reporter:
            time.sleep(0.1)
    assert "the progress report failed" in stream.getvalue()
    assert not reporter._thread.is_alive()


def test_reporter_line_for_the_whole_lane_runs(tmp_path, monkeypatch):
    (tmp_path / "lane000").mkdir()
    (tmp_path / "lane000" / "run.log").write_bytes(SAMPLE)
    setting = setting_for(tmp_path)
    setting.cpu_s = {"lane128": 40.4}
    monkeypatch.setattr(spice, "process_cpu_s", lambda pid: 12.2)
    monkeypatch.setitem(spice.RUNNING, tmp_path / "lane000", spice.Running("lane000", tmp_path / "lane000", 1, 60e-9))
    reporter = lane.Reporter(setting, time.time() - 125)
    reporter.stage, reporter.pieces = "whole-lane runs", ["lane000", "lane128", "lane256"]
    last = records(SAMPLE.decode("latin-1"))[-1]
    line = reporter.line()
    assert line.startswith("lane at tt, whole-lane runs, 2 min 05 s: ")
    assert f"lane000 {last * 1e9:.1f} of 60.0 ns simulated, 12 CPU s; lane128 done, 40 CPU s; lane256 waiting for a slot; " in line
    reporter.pieces = []
    assert ": running lane000 12 CPU s; " in reporter.line()


def test_a_start_up_file_with_norefvalue_is_quiet(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset numdgt=10\n")
    assert spice.quiet_start({"SPICE_USERINIT_DIR": str(tmp_path)})
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n* set norefvalue\n")
    assert not spice.quiet_start({"SPICE_USERINIT_DIR": str(tmp_path)})
    assert not spice.quiet_start({"SPICE_USERINIT_DIR": str(tmp_path / "none")})
    assert not spice.quiet_start({})
