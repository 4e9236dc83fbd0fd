"""Flow runs under their lock."""

import importlib.util
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# Stand-in for the stock flow: it counts its calls beside the work folder and writes the two results
FAKE_MAKE = """#!/bin/sh
for word in "$@"; do
  case "$word" in WORK_HOME=*) work="${word#WORK_HOME=}" ;; esac
done
echo "$work" >> "$work/../make_calls"
sleep "${FAKE_FLOW_SECONDS:-0}"
mkdir -p "$work/results/STAGE"
touch "$work/results/STAGE/6_final.odb" "$work/results/STAGE/6_final.spef"
"""


@pytest.fixture
def fake_flow(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, text in (("make", FAKE_MAKE.replace("STAGE", bench.STAGE)), ("yosys", "#!/bin/sh\n"),
                       ("openroad", "#!/bin/sh\n")):
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)
    home = tmp_path / "orfs_home"
    home.mkdir()
    (home / "Makefile").write_text("")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("FLOW_HOME", str(home))
    return tmp_path / "flow" / "orfs"


def make_calls(work):
    calls = work.parent / "make_calls"
    return len(calls.read_text().splitlines()) if calls.is_file() else 0


def test_second_run_waits_and_takes_the_first(fake_flow, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_FLOW_SECONDS", "1")
    results = []

    def run():
        results.append(bench.run_flow(fake_flow))

    # Start the builder, then a second caller while the builder holds the lock
    first = threading.Thread(target=run)
    first.start()
    deadline = time.monotonic() + 10
    while make_calls(fake_flow) == 0 and time.monotonic() < deadline:
        time.sleep(0.02)
    assert make_calls(fake_flow) == 1
    second = threading.Thread(target=run)
    second.start()
    first.join(20)
    second.join(20)

    output = capsys.readouterr().out
    assert "waiting for the flow run" in output
    assert "taking the finished flow run" in output
    assert make_calls(fake_flow) == 1
    assert len(results) == 2 and results[0] == results[1]
    assert all(path.is_file() for path in results[0])


def test_changed_inputs_or_missing_stamp_build_afresh(fake_flow, monkeypatch):
    bench.run_flow(fake_flow)
    bench.run_flow(fake_flow)
    assert make_calls(fake_flow) == 1

    # Rebuild after an input changes
    stamp = bench.input_stamp
    monkeypatch.setattr(bench, "input_stamp", lambda home: stamp(home) + "changed\n")
    bench.run_flow(fake_flow)
    assert make_calls(fake_flow) == 2

    # Rebuild after a run that stopped before its stamp
    (fake_flow / "inputs.txt").unlink()
    bench.run_flow(fake_flow)
    assert make_calls(fake_flow) == 3


def test_failed_flow_leaves_no_stamp_and_frees_the_lock(fake_flow):
    make = Path(bench.shutil.which("make"))
    text = make.read_text()
    make.write_text(text.replace("mkdir", "exit 1\nmkdir"))
    with pytest.raises(bench.flow.FlowError, match="make exited 1"):
        bench.run_flow(fake_flow)
    assert not (fake_flow / "inputs.txt").exists()

    make.write_text(text)
    bench.run_flow(fake_flow)
    assert (fake_flow / "inputs.txt").is_file()
