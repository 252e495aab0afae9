import os

import pytest

from namra import cpu_log

TICK = cpu_log.TICK_S


def stat_line(name, utime, stime, start=1234):
    fields = ["S", "1", "1", "1", "0", "-1", "0", "0", "0", "0", "0", str(utime), str(stime), "0", "0",
              "20", "0", "1", "0", str(start)]
    return f"42 ({name}) " + " ".join(fields)


def test_cpu_is_user_plus_system():
    assert cpu_log.cpu_seconds(stat_line("ngspice", 3 * TICK, TICK)) == pytest.approx(4.0)
    assert cpu_log.cpu_seconds(stat_line("ngspice", TICK, 3 * TICK)) == pytest.approx(4.0)


def test_name_with_spaces_and_brackets():
    assert cpu_log.cpu_seconds(stat_line("a (b) c", 2 * TICK, 0)) == pytest.approx(2.0)


def test_garbled_stat_fails():
    with pytest.raises(ValueError):
        cpu_log.cpu_seconds("42 (ngspice) S 1 2")


def test_folder_prefers_signoff_dir():
    environ = b"HOME=/x\0SIGNOFF_DIR=/w/build/signoff/namra/spec/march/tt\0"
    assert cpu_log.folder_of(environ, "/w") == "/w/build/signoff/namra/spec/march/tt"
    assert cpu_log.folder_of(b"HOME=/x\0", "/w/build/signoff/namra/spec/rnm/ss") == "/w/build/signoff/namra/spec/rnm/ss"


def test_keys():
    assert cpu_log.key("/w/build/signoff/namra/spec/march/tt/part0") == ("namra", "march", "tt")
    assert cpu_log.key("/w/build/signoff/namra_array/cells/namra_array") == ("namra_array", "cells", "namra_array")
    assert cpu_log.key("/w/main") is None
    assert cpu_log.key("/w/build/signoff/namra/spec/rnm/ss_sample_17") == ("namra", "rnm", "ss")
    assert cpu_log.key("/w/build/signoff/namra/spec/rnm/ss_sample_17/x") == ("namra", "rnm", "ss")


def test_summary_counts_each_process_once_at_its_highest():
    rows = [["10.0", "7", "100", "/w/build/signoff/namra/spec/march/tt", "5.00"],
            ["12.0", "7", "100", "/w/build/signoff/namra/spec/march/tt", "9.00"],
            ["12.0", "8", "200", "/w/build/signoff/namra/spec/march/tt/part0", "30.00"],
            ["14.0", "9", "300", "/w/build/signoff/namra/spec/rnm/ss", "2.00"],
            ["14.0", "10", "300", "/w/main", "50.00"]]
    benches = cpu_log.summary(rows)
    assert benches[("namra", "march", "tt")] == [pytest.approx(39.0), 10.0, 12.0]
    assert benches[("namra", "rnm", "ss")][0] == pytest.approx(2.0)
    assert len(benches) == 2


def test_reused_pid_is_another_process():
    rows = [["1", "7", "100", "/w/build/signoff/namra/spec/march/tt", "5"],
            ["9", "7", "900", "/w/build/signoff/namra/spec/march/tt", "3"]]
    assert cpu_log.summary(rows)[("namra", "march", "tt")][0] == pytest.approx(8.0)


def test_garbled_row_fails():
    with pytest.raises(ValueError):
        cpu_log.summary([["1", "7", "100", "/w/build/signoff/namra/spec/march/tt"]])
    with pytest.raises(ValueError):
        cpu_log.summary([["x", "7", "100", "/w/build/signoff/namra/spec/march/tt", "1"]])


def test_report_without_a_run_fails(tmp_path):
    log = tmp_path / "cpu.csv"
    log.write_text("1,7,100,/w/main,5\n")
    with pytest.raises(SystemExit):
        cpu_log.report(log)
    with pytest.raises(FileNotFoundError):
        cpu_log.report(tmp_path / "missing.csv")


def test_sample_sees_this_process():
    found = cpu_log.sample()
    assert os.getpid() in found
    assert found[os.getpid()][2] >= 0
