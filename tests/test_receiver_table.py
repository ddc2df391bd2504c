import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "receiver"
spec = importlib.util.spec_from_file_location("receiver_table", ROOT / "benches" / "receiver_table.py")
receiver_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(receiver_table)
TableError = receiver_table.TableError


def runs(**cases):
    """Five corners on the good logs, tt ss ff ss_cold ff_hot, with any corner set to another case."""
    chosen = {"tt": "good_tt", "ss": "good_ss", "ff": "good_tt", "ss_cold": "good_ss", "ff_hot": "good_tt"}
    chosen.update(cases)
    return {corner: CASES / case for corner, case in chosen.items()}


def test_known_logs_give_the_known_table():
    assert receiver_table.table(runs()) == (CASES / "good_table.md").read_text()


def test_each_figure_lands_in_its_corners_column():
    lines = receiver_table.table(runs()).splitlines()
    assert lines[0] == "| figure | tt | ss | ff | ss_cold | ff_hot |"
    assert "| threshold_pos_mv | 10.27 | 16.80 | 10.27 | 16.80 | 10.27 |" in lines
    assert "| code | 63 | 62 | 63 | 62 | 63 |" in lines
    assert "| wide_wrong_fires | 0 | 2 | 0 | 2 | 0 |" in lines
    assert "| cpu_s | 43 | 65 | 43 | 65 | 43 |" in lines


def test_node_rows_follow_the_fixed_rows_in_the_decks_order():
    names = [line.split(" | ")[0][2:] for line in receiver_table.table(runs()).splitlines()[2:] if line.startswith("| ")]
    assert names[:len(receiver_table.ROWS)] == receiver_table.ROWS
    nodes = names[len(receiver_table.ROWS):-1]
    assert nodes[:4] == ["node_gp_gn_pos_mv", "node_gp_gn_pos_ps", "node_ap_an_pos_mv", "node_ap_an_pos_ps"]
    assert len(nodes) == 20 and names[-1] == "cpu_s"


def test_notes_are_listed_under_the_table_by_corner():
    text = receiver_table.table(runs())
    assert text.endswith("notes:\n  tt: the 17 mV opposite pulse left its latch quiet 2 times\n"
                         "  ff: the 17 mV opposite pulse left its latch quiet 2 times\n"
                         "  ff_hot: the 17 mV opposite pulse left its latch quiet 2 times\n")


def test_a_missing_figure_fails_naming_corner_and_figure():
    with pytest.raises(TableError, match=r"ss_cold: latency_pos_ps missing from .*missing_figure/run.log"):
        receiver_table.table(runs(ss_cold="missing_figure"))


def test_a_node_missing_at_one_corner_fails():
    with pytest.raises(TableError, match=r"ff: node_xp_neg_mv missing") as failed:
        receiver_table.table(runs(ff="missing_node"))
    assert "node_xp_neg_ps missing" in str(failed.value)


def test_a_garbled_line_fails_with_its_place():
    with pytest.raises(TableError, match=r"tt: .*garbled/run.log:\d+: garbled figure line: 'threshold_neg_mv = 9.73.44'"):
        receiver_table.table(runs(tt="garbled"))


def test_an_error_line_fails_with_its_text_once():
    with pytest.raises(TableError, match=r"ss: .*error_line/run.log:\d+: error: latency_pos_ps not measured") as failed:
        receiver_table.table(runs(ss="error_line"))
    assert str(failed.value).count("latency_pos_ps") == 1
    assert "| latency_pos_ps | 236.8 | missing |" in failed.value.partial


def test_a_missing_log_fails_naming_the_corner(tmp_path):
    with pytest.raises(TableError, match=r"^ff_hot: no log .*empty/run.log$"):
        receiver_table.table(runs(ff_hot=tmp_path / "empty"))


@pytest.mark.parametrize("line", ["code = 63.5", "threshold_pos_mv = nan", "threshold_pos_mv = 10.3 mV",
                                  "threshold_pos_mv =", "node_ap_an_pos_mv = inf"])
def test_a_figure_that_is_no_finite_number_of_its_kind_is_garbled(tmp_path, line):
    name = line.split()[0]
    text = (CASES / "good_tt" / "run.log").read_text().splitlines()
    (tmp_path / "run.log").write_text("\n".join(line if row.startswith(name + " =") else row for row in text) + "\n")
    with pytest.raises(TableError, match="garbled figure line"):
        receiver_table.table(runs(tt=tmp_path))


def test_a_figure_printed_twice_fails(tmp_path):
    text = (CASES / "good_tt" / "run.log").read_text()
    (tmp_path / "run.log").write_text(text + "code = 64\n")
    with pytest.raises(TableError, match="code printed twice"):
        receiver_table.table(runs(tt=tmp_path))


def test_a_failed_table_still_shows_what_was_read():
    with pytest.raises(TableError) as failed:
        receiver_table.table(runs(ss="missing_figure", ff_hot="garbled"))
    lines = failed.value.partial.splitlines()
    assert "| latency_pos_ps | 236.8 | missing | 236.8 | 236.8 | 236.8 |" in lines
    assert "| threshold_neg_mv | 9.73 | 9.73 | 9.73 | 9.73 | missing |" in lines


def test_the_command_prints_the_table_or_fails(capsys):
    assert receiver_table.main([f"{corner}={folder}" for corner, folder in runs().items()]) == 0
    assert capsys.readouterr().out == (CASES / "good_table.md").read_text()
    assert receiver_table.main([f"{corner}={folder}" for corner, folder in runs(tt="garbled").items()]) == 1
    captured = capsys.readouterr()
    assert "| threshold_neg_mv | missing | 9.73 |" in captured.out
    assert captured.err.startswith("receiver table: error:\ntt: ") and "garbled figure line" in captured.err


def test_a_corner_named_twice_or_badly_is_refused(capsys):
    with pytest.raises(SystemExit):
        receiver_table.main([f"tt={CASES / 'good_tt'}", f"tt={CASES / 'good_ss'}"])
    with pytest.raises(SystemExit):
        receiver_table.main([str(CASES / "good_tt")])
