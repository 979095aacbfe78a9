import json
import os

import pytest

from tools import ci_budget

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "ss_fast_rc", "ff_slow_rc"]


def test_corner_of_takes_the_longest_corner_that_fits():
    assert ci_budget.corner_of("ss_fast_rc_dc_in_-0.6_range_lo_1.0", CORNERS) == "ss_fast_rc"
    assert ci_budget.corner_of("ff_cold_sample_7", CORNERS) == "ff_cold"
    assert ci_budget.corner_of("tt", CORNERS) == "tt"


def test_corner_of_refuses_an_unknown_corner():
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.corner_of("nokit_slow", CORNERS)


def run_folder(path, started, ended, log=None):
    path.mkdir(parents=True)
    command = path / "command.log.cmd"
    command.write_text("cd here && python3 bench.py\n")
    output = path / "command.log"
    output.write_text(log or "")
    os.utime(command, (started, started))
    os.utime(output, (ended, ended))
    return path


def test_run_seconds_reads_wall_time_and_printed_cpu(tmp_path):
    folder = run_folder(tmp_path / "tt", 1000.0, 1250.0, "dc_cpu_s = 200.0\nbench_cpu_s = 231.5\n")
    assert ci_budget.run_seconds(folder) == (pytest.approx(250.0), pytest.approx(231.5))


def test_run_seconds_without_printed_cpu(tmp_path):
    folder = run_folder(tmp_path / "tt", 1000.0, 1040.0)
    assert ci_budget.run_seconds(folder) == (pytest.approx(40.0), None)


def test_run_seconds_refuses_a_garbled_cpu_figure(tmp_path):
    folder = run_folder(tmp_path / "tt", 1000.0, 1040.0, "bench_cpu_s = nan s\n")
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.run_seconds(folder)


def test_run_seconds_refuses_a_folder_without_its_command(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.log").write_text("")
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.run_seconds(folder)


def test_checks_need_seconds_unless_not_applicable(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"status": "pass", "seconds": 12.4},
                                                                 "lef": {"status": "n/a"}}}))
    assert ci_budget.checks(tmp_path) == {"spec": "12", "lef": "n/a"}
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"status": "pass"}}}))
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.checks(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.checks(tmp_path)
