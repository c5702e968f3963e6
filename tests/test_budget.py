import hashlib

import pytest

from margin_atlas import AtlasError, cli, jobs, report
from margin_atlas.jobs import Job, Record, Runner, Summary

WRITTEN_LOG = """job,cache_hit,cpu_s,wall_s,made_cpu_s
tt_0p55v_25c/DHLx1_ASAP7_75t_R/state/CLK=0 D=0 2~0,0,0.300,0.350,0.300
tt_0p55v_25c/DHLx1_ASAP7_75t_R/state/CLK=0 D=0 2~1,1,0.000,0.000,0.300
tt_0p55v_25c/DHLx1_ASAP7_75t_R/dc/D stage S1 swept D [CLK=1],0,0.400,0.450,0.400
tt_0p55v_25c/DHLx1_ASAP7_75t_R/tran/CLK-Q-rise/5ps-0.72fF,0,0.900,1.000,0.900
tt_0p55v_25c/DHLx1_ASAP7_75t_R/tran/CLK-Q-fall/5ps-0.72fF,1,0.000,0.000,1.100
tt_0p55v_25c/DHLx1_ASAP7_75t_R/cap/D/CLK=0,0,0.500,0.550,0.500
tt_0p55v_25c/DHLx1_ASAP7_75t_R/leak/CLK=0 D=1 Q=1,1,0.000,0.000,0.600
tt_0p70v_25c/DHLx1_ASAP7_75t_R/cons/D-CLK-setup/5ps-5ps,0,1.000,1.050,1.000
"""


def write_log(tmp_path, text):
    path = tmp_path / "job_log.csv"
    path.write_text(text)
    return path


def test_step_sums_of_a_written_log(tmp_path):
    records = jobs.read_job_log(write_log(tmp_path, WRITTEN_LOG))
    totals = report.step_totals(records)
    low = "tt_0p55v_25c"
    assert totals[(low, "state")] == {"runs": 2, "core": pytest.approx(0.6), "unknown": 0}
    assert totals[(low, "tran")]["runs"] == 2 and totals[(low, "tran")]["core"] == pytest.approx(2.0)
    assert totals[(low, "dc")]["core"] == pytest.approx(0.4)
    assert totals[("tt_0p70v_25c", "cons")] == {"runs": 1, "core": pytest.approx(1.0), "unknown": 0}
    text = report.budget_report("test generator line", records, 2, 4.0)
    # state, cap and leak share a row: 4 runs and 0.3 + 0.3 + 0.5 + 0.6 core-seconds
    # the last column is core-seconds over runs: 1.7 / 4 and 2.0 / 2
    assert "| capacitance and leakage | state 2, cap 1, leak 1 | 4 | 240 | 0.02 | 1.7 | 170 | 0.01 | 0.43 |" in text
    assert "| delay and slew | tran 2 | 2 | 1,600 | 0.00 | 2.0 | 800 | 0.00 | 1.00 |" in text
    # this command ran 5 jobs using 3.1 core-seconds of the 8 its workers had
    assert "It ran 5 of its 8 jobs" in text and "3.1 core-seconds, 39%" in text
    assert "ran within its budget" in text


def test_row_just_over_budget_is_named():
    name = "tt_0p70v_25c/DFFHQNx2_ASAP7_75t_R/dc/curve {}"
    at_limit = [Record(name.format(i), False, 0.3, 0.3, 0.3) for i in range(200)]
    text = report.budget_report("g", at_limit, 8, 60.0)
    assert "ran within its budget" in text
    over = at_limit + [Record(name.format(200), True, 0.0, 0.0, 0.3)]
    text = report.budget_report("g", over, 8, 60.0, {"margins": "one curve more."})
    assert "At tt_0p70v_25c, margins is over budget: 201 runs against 200 (0% over) and 60 core-seconds " \
           "against 60 (0% over)." in text
    assert "## Why\n\nMargins: one curve more." in text
    heavy = [Record(name.format(i), False, 0.5, 0.5, 0.5) for i in range(150)]
    text = report.budget_report("g", heavy, 8, 60.0, {"margins": "slow curves.", "constraints": "unused."})
    assert "margins is over budget: 75 core-seconds against 60 (25% over)." in text
    assert "| margins | dc 150 | 150 | 200 | 0.75 | 75.0 | 60 | 1.25 | 0.50 |" in text


def test_an_overrun_of_runs_without_its_reason_raises():
    name = "tt_0p70v_25c/DFFHQNx2_ASAP7_75t_R/dc/curve {}"
    over = [Record(name.format(i), False, 0.2, 0.2, 0.2) for i in range(201)]
    with pytest.raises(AtlasError, match="no reason for the overrun of margins"):
        report.budget_report("g", over, 8, 60.0, {"constraints": "not this row."})


def test_an_overrun_of_core_seconds_alone_is_reported_without_a_reason():
    # 200 runs at 0.31 core-seconds: within the runs, 2 core-seconds over, as on a slow host
    name = "tt_0p70v_25c/DFFHQNx2_ASAP7_75t_R/dc/curve {}"
    slow = [Record(name.format(i), False, 0.31, 0.31, 0.31) for i in range(200)]
    text = report.budget_report("g", slow, 8, 60.0, {"constraints": "not this row."})
    assert "margins is over budget: 62 core-seconds against 60 (3% over)." in text
    assert "Margins: over in core-seconds alone, for which the configuration gives no reason; core-seconds " \
           "depend on the host, and these runs took 0.31 core-seconds each on the mean." in text
    assert "Constraints" not in text.split("## Why")[1]
    within = report.budget_report("g", slow[:193], 8, 60.0)
    assert "ran within its budget" in within and "## Why" not in within


def test_the_budget_command_rewrites_the_report_from_the_saved_log(tmp_path, capsys):
    summary = Summary()
    summary.records = [Record("tt_0p70v_25c/DFFHQNx2_ASAP7_75t_R/dc/curve 1", False, 0.3, 0.3, 0.3)]
    jobs.write_job_log(tmp_path / "job_log.csv", summary)
    (tmp_path / "run_summary.txt").write_text("margin-atlas run --jobs 3\nruns 1, cache hits 0\n"
                                              "whole command 12.5 s on 3 workers\n")
    assert cli.main(["budget", "--build", str(tmp_path)]) == 0
    text = (tmp_path / "reports" / "budget.md").read_text()
    assert "'margin-atlas run --jobs 3'" in text and "on 3 workers" in text
    (tmp_path / "run_summary.txt").write_text("margin-atlas run --jobs 3\n")
    assert cli.main(["budget", "--build", str(tmp_path)]) == 2
    assert "no 'whole command" in capsys.readouterr().err


def test_old_cache_entries_make_a_lower_bound():
    records = [Record("tt_0p70v_25c/X/leak/A=0", True, 0.0, 0.0, None),
               Record("tt_0p70v_25c/X/leak/A=1", False, 0.4, 0.5, 0.4)]
    text = report.budget_report("g", records, 1, 1.0)
    # the mean runs over the one job of known cost
    assert "0.4 and 1 of unknown cost | 170 | 0.00 | 0.40 |" in text
    assert "1 cached job of capacitance and leakage came from cache entries without a CPU figure" in text


@pytest.mark.parametrize("line, message", [
    ("a/b/dc/x,2,0.1,0.1,0.1", "cache_hit"),
    ("a/b/dc/x,0,fast,0.1,0.1", "not a number"),
    ("a/b/dc/x,0,0.1,0.1", "4 fields"),
    ("a/b/dc/x,0,-0.1,0.1,0.1", "negative"),
    ("a/b/dc/x,0,0.1,0.1,", "without its CPU"),
])
def test_garbled_log_line_raises(tmp_path, line, message):
    path = write_log(tmp_path, WRITTEN_LOG + line + "\n")
    with pytest.raises(AtlasError, match=f"line 10: .*{message}"):
        jobs.read_job_log(path)


def test_missing_or_headless_log_raises(tmp_path):
    with pytest.raises(AtlasError, match="job log"):
        jobs.read_job_log(tmp_path / "none.csv")
    with pytest.raises(AtlasError, match="first line"):
        jobs.read_job_log(write_log(tmp_path, WRITTEN_LOG.split("\n", 1)[1]))


@pytest.mark.parametrize("name, message", [("tt/X/glitch/a", "no budget row"), ("tt/X/dc", "not named")])
def test_unknown_step_raises(name, message):
    with pytest.raises(AtlasError, match=message):
        report.budget_report("g", [Record(name, False, 0.1, 0.1, 0.1)], 1, 1.0)


def test_log_written_and_read_back(tmp_path):
    summary = Summary(records=[Record("c/x/tran/a, with comma", False, 0.8123, 0.9, 0.8123),
                               Record("c/x/tran/b", True, 0.0, 0.0, None)])
    path = jobs.write_job_log(tmp_path / "build" / "job_log.csv", summary)
    assert jobs.read_job_log(path) == [Record("c/x/tran/a, with comma", False, 0.812, 0.9, 0.812),
                                       Record("c/x/tran/b", True, 0.0, 0.0, None)]


# cache entries keep the cost of the run that made them

def test_cache_hit_carries_the_cpu_seconds_of_its_run(kit, tmp_path):
    deck = "rc cost\nr1 a b 1k\nc1 b 0 1p\nv1 a 0 1\n.tran 1n 100n\n.end\n"
    first = Runner(tmp_path, kit.osdi, workers=1)
    first.run([Job("c/x/tran/rc", deck)])
    (made,) = first.summary.records
    assert not made.hit and made.cpu > 0 and made.made_cpu == made.cpu
    again = Runner(tmp_path, kit.osdi, workers=1)
    again.run([Job("c/x/tran/rc", deck)])
    (hit,) = again.summary.records
    assert hit.hit and (hit.cpu, hit.wall) == (0.0, 0.0)
    assert hit.made_cpu == pytest.approx(made.cpu, abs=0.001)


def test_entry_of_the_older_format_is_run_again(kit, tmp_path):
    deck = "rc old\nr1 a b 1k\nc1 b 0 1p\nv1 a 0 1\n.tran 1n 100n\n.end\n"
    Runner(tmp_path, kit.osdi, workers=1).run([Job("c/x/tran/rc", deck)])
    entry = next(tmp_path.glob("cache/**/*.entry"))
    raw = jobs.entry_raw(entry.read_bytes())
    # the head of the entries before their key was bound
    entry.write_bytes(b"margin-atlas raw sha256 " + hashlib.sha256(raw).hexdigest().encode() + b" cpu 1.000\n" + raw)
    runner = Runner(tmp_path, kit.osdi, workers=1)
    runner.run([Job("c/x/tran/rc", deck)])
    assert (runner.summary.runs, runner.summary.discarded) == (1, ["c/x/tran/rc"])


@pytest.mark.parametrize("cost", [b"fast", b"-1.0", b"nan", b"inf"])
def test_entry_with_a_garbled_cost_fails_like_a_bad_digest(cost):
    raw = b"Title: x\nBinary:\n" + bytes(range(16))
    key = "ab" * 32
    good = jobs.entry_bytes(key, raw, 1.5)
    assert jobs.read_entry(good, key) == (raw, 1.5)
    head, _, _ = good.partition(b"\n")
    garbled = head.rsplit(b" ", 1)[0] + b" " + cost + b"\n" + raw
    assert jobs.entry_problem(garbled, key)[2] == "has a garbled cost"


def test_an_entry_whose_cost_was_edited_fails_its_digest(kit, tmp_path):
    deck = "rc edited\nr1 a b 1k\nc1 b 0 1p\nv1 a 0 1\n.tran 1n 100n\n.end\n"
    Runner(tmp_path, kit.osdi, workers=1).run([Job("c/x/tran/rc", deck)])
    entry = next(tmp_path.glob("cache/**/*.entry"))
    head, _, raw = entry.read_bytes().partition(b"\n")
    fields = head.split(b" ")
    assert fields[-2] == b"cpu"
    key = fields[3].decode()
    made = float(fields[-1])
    assert jobs.read_entry(entry.read_bytes(), key) == (raw, made)
    # a cost four times the run's own, as an edit that swells the budget would put there
    edited = b" ".join(fields[:-1] + [f"{4 * made + 1:.3f}".encode()]) + b"\n" + raw
    assert jobs.entry_problem(edited, key)[2] == "failed its digest check"
    entry.write_bytes(edited)
    runner = Runner(tmp_path, kit.osdi, workers=1)
    runner.run([Job("c/x/tran/rc", deck)])
    (record,) = runner.summary.records
    assert (runner.summary.runs, runner.summary.discarded) == (1, ["c/x/tran/rc"])
    assert not record.hit and record.made_cpu < 4 * made + 1


@pytest.mark.parametrize("head", [b" time 1.0", b"", b" cpu 1.0 more"])
def test_entry_with_a_garbled_head_is_refused(head):
    raw = b"Title: x\nBinary:\n" + bytes(range(16))
    key = "ab" * 32
    first = jobs.entry_bytes(key, raw, 1.5).partition(b"\n")[0].rsplit(b" cpu", 1)[0]
    assert jobs.read_entry(first + head + b"\n" + raw, key) is None
