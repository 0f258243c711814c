import shutil

import pytest

from onelna import ctrlbench
from onelna.ctrlbench import BenchError
from support import CASES, figures


def case(name):
    return (name, (CASES / name).read_text())


# Log parsing

def test_count_reads_the_failures_of_a_log():
    assert ctrlbench.count(case("ctrl_log_three.txt")[1], "failures") == 3


def test_count_picks_its_own_line():
    text = case("ctrl_log_reset.txt")[1]
    assert ctrlbench.count(text, "unknown_outputs") == 4
    assert ctrlbench.count(text, "failures") == 1
    assert ctrlbench.count(text, "samples") == 20000


@pytest.mark.parametrize("names", [
    ["ctrl_log_three.txt", "ctrl_log_reset.txt"],
    ["ctrl_log_reset.txt", "ctrl_log_three.txt"],
])
def test_total_sums_in_either_order(names):
    logs = [case(name) for name in names]
    assert ctrlbench.total(logs, "failures") == 4


@pytest.mark.parametrize("names", [
    ["ctrl_log_clean.txt", "ctrl_log_three.txt"],
    ["ctrl_log_three.txt", "ctrl_log_clean.txt"],
])
def test_total_keeps_a_failing_log_beside_a_clean_one(names):
    assert ctrlbench.total([case(name) for name in names], "failures") == 3


@pytest.mark.parametrize("name", ["ctrl_log_missing.txt", "ctrl_log_garbled.txt"])
def test_missing_or_garbled_failures_line_fails(name):
    with pytest.raises(BenchError):
        ctrlbench.count(case(name)[1], "failures")
    with pytest.raises(BenchError):
        ctrlbench.total([case("ctrl_log_clean.txt"), case(name)], "failures")


def test_a_repeated_line_fails():
    text = case("ctrl_log_clean.txt")[1] + "failures = 0\n"
    with pytest.raises(BenchError):
        ctrlbench.count(text, "failures")


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.5", "failures =", "failures = 0 1"])
def test_a_line_without_a_count_fails(line):
    with pytest.raises(BenchError):
        ctrlbench.count(line + "\n", "failures")


def test_no_logs_fail():
    with pytest.raises(BenchError):
        ctrlbench.total([], "failures")


# Command

def test_bench_needs_a_folder(cli):
    result = cli("ctrlbench")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_on_the_rtl(cli, tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    result = cli("ctrlbench", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}
    assert (tmp_path / "tb_lna_ctrl_reset_seed1.log").is_file()
