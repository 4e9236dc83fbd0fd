"""CPU table of sign-off's runs."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import cpu_table

CASES = ROOT / "tests/cases/cpu_table/mastip"


def test_sums_runs_by_bench_and_corner():
    rows, _ = cpu_table.collect([CASES])
    print(dict(rows))
    assert rows[("mastip", "spec", "cancel", "tt_27C_1v80")] == [2, 120.0]
    assert rows[("mastip", "fault cancel_sign", "cancel", "tt_27C_1v80")] == [1, 45.0]


def test_command_bench_reads_its_children_not_a_deck_line():
    rows, _ = cpu_table.collect([CASES])
    assert rows[("mastip", "spec", "model", "ss_125C_1v71")] == [1, 600.0]


def test_missing_or_garbled_logs_are_unread_never_zero():
    rows, unread = cpu_table.collect([CASES])
    reasons = {(bench, folder.name): reason for _, _, bench, folder, reason in unread}
    print(reasons)
    assert set(reasons) == {("divider", "tt_27C_1v80"), ("pump", "ff_m40C_1v89"),
                            ("bias_startup", "tt_27C_1v80"), ("bias_startup", "ss_125C_1v71")}
    assert "no run.log" in reasons[("divider", "tt_27C_1v80")]
    assert not any(key[2] in ("divider", "pump", "bias_startup") for key in rows)


def test_table_lists_unread_and_fails():
    done = subprocess.run([sys.executable, str(ROOT / "bench/cpu_table.py"), str(CASES), str(CASES.parent / "none")],
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 1
    assert "total 12.8 CPU min in 4 runs read" in done.stdout
    assert done.stdout.count("unread:") == 5


@pytest.mark.parametrize("text", ["", "ngspice_cpu_s =\n", "ngspice_cpu_s = -3\n", "ngspice_cpu_s = 2,5\n"])
def test_bad_lines_raise(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(cpu_table.Unread):
        cpu_table.run_seconds(log)


def test_corner_from_sample_and_crossing_folders():
    assert cpu_table.corner_of("ff_m40C_1v89_sample_10003") == "ff_m40C_1v89"
    assert cpu_table.corner_of("ss_125C_1v71_temp_-40_vdd_1.71") == "ss_125C_1v71"
    assert cpu_table.corner_of("nominal") == "nominal"


def test_deck_script_prints_ngspice_time(tmp_path):
    deck = tmp_path / "tiny.sp"
    deck.write_text("cpu line\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p 2u\n"
                    f"shell sh {ROOT}/bench/ngspice_cpu.sh\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    (tmp_path / "run.log").write_text(done.stdout + done.stderr)
    seconds = cpu_table.run_seconds(tmp_path / "run.log")
    assert 0 < seconds < 60
