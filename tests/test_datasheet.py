import json
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import datasheet  # noqa: E402

CONFIG = Path(__file__).parent / "cases" / "datasheet.toml"


def write_run(folder, length_minutes):
    """One run folder whose command line and log are length_minutes apart."""
    folder.mkdir(parents=True)
    for name, offset in [("run.log.cmd", 0), ("run.log", 60 * length_minutes), ("post.log", 60 * length_minutes + 1)]:
        (folder / name).write_text("")
        os.utime(folder / name, (1.8e9 + offset, 1.8e9 + offset))


def write_report(folder, items):
    folder.mkdir(parents=True, exist_ok=True)
    checks = {"spec": {"status": "pass", "seconds": 600.0, "items": items}, "lock": {"status": "n/a", "seconds": 0.0, "items": []}}
    (folder / "report.json").write_text(json.dumps({"name": "lubtick", "verdict": "PASS", "not_run": [], "figures": {}, "checks": checks}))


# LIMITS AND CONDITIONS
def test_limits_and_conditions_come_from_the_configuration():
    spec = datasheet.Spec(CONFIG)
    assert spec.row_limit("freq_typ") == "7.68 to 8.32 MHz"
    assert spec.row_limit("pd_current") == "at most 2 uA"
    assert spec.row_limit("function") == "0"
    assert spec.row_limit("freq_sigma") == "at most 1.5%"
    assert spec.goal_limit("freq_error_pct") == "at most 7%"
    assert spec.condition("freq_typ") == "tt, 3.3 V, 27 C"
    assert spec.condition("pd_current") == "ff, 3.6 V, 125 C"
    assert spec.span("vdd") == (3.0, 3.6) and spec.span("temp") == (-40, 125)


def test_a_row_missing_from_the_configuration_fails():
    with pytest.raises(datasheet.Missing, match="supply_deviation"):
        datasheet.Spec(CONFIG).row_limit("supply_deviation")


def test_conditions_match_whatever_the_number_format():
    # signoff sim prints the conditions given on its command line as floats (temp=125.0).
    assert {"temp": 125, "vdd": 3.6}.items() <= datasheet.conditions("fast temp=125.0 vdd=3.6")
    assert not {"temp": 125, "vdd": 3.6}.items() <= datasheet.conditions("fast temp=125 vdd=3.0")


# RUN TIMES
def test_run_times_per_bench_and_check(tmp_path):
    for where, minutes in [("tt", 4), ("fast_temp_125_vdd_3.6", 7)]:
        write_run(tmp_path / "spec" / "clock" / where, minutes)
    write_report(tmp_path, [])
    run = datasheet.Report(tmp_path)
    lines = datasheet.run_times(run, "the test run", datasheet.Spec(CONFIG))
    assert "| clock | 2 | 4.0 | 7.0 | 11.0 |" in lines
    assert "| spec | pass | 10.0 |" in lines
    assert not any(line.startswith("| lock ") for line in lines)


def test_a_run_without_its_log_fails(tmp_path):
    write_run(tmp_path / "spec" / "clock" / "tt", 4)
    (tmp_path / "spec" / "clock" / "tt" / "run.log.cmd").unlink()
    write_report(tmp_path, [])
    with pytest.raises(datasheet.Missing, match="run time is unknown"):
        datasheet.run_times(datasheet.Report(tmp_path), "the test run", datasheet.Spec(CONFIG))


# SIGN-OFF TABLE
def test_the_period_error_row_names_the_window_that_was_read(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n| Largest period error after READY, against the settled frequency | at most 2 |\n")
    text = datasheet.signoff_table(SimpleNamespace(table=table), datasheet.Spec(CONFIG))
    assert "| Largest period error after READY, against the frequency about 2 us after READY | at most 2 |" in text
    assert "settled" not in text


def test_a_table_without_the_period_error_row_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(datasheet.Missing, match="no single row"):
        datasheet.signoff_table(SimpleNamespace(table=table), datasheet.Spec(CONFIG))


# MISSING INPUTS
def test_a_missing_report_item_fails(tmp_path):
    write_report(tmp_path, [{"name": "freq_typ", "status": "pass", "text": ""}])
    report = datasheet.Report(tmp_path)
    assert report.status("spec", "freq_typ") == "met"
    with pytest.raises(datasheet.Missing, match="spec:pd_current"):
        report.status("spec", "pd_current")


def test_a_missing_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("freq_mhz = 7.92\npd_ua = 1.43\n")
    assert datasheet.printed(log, ["pd_ua"]) == {"pd_ua": 1.43}
    with pytest.raises(datasheet.Missing, match="pd_after_1us_ua"):
        datasheet.printed(log, ["pd_ua", "pd_after_1us_ua"])


def test_a_run_without_a_report_fails(tmp_path):
    with pytest.raises(datasheet.Missing, match="no such report"):
        datasheet.Report(tmp_path)

