import os
import subprocess
import sys
from pathlib import Path

import pytest

from choral import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"logic_{name}.log").read_text()


def test_figures_are_read_by_name():
    assert logic.figures(case("counts")) == {"mismatches": 7, "unknown_outputs": 2, "frames_checked": 4}


@pytest.mark.parametrize("name, message", [
    ("missing_line", "no unknown_outputs"),
    ("garbled_value", "not an integer"),
    ("repeated_line", "printed twice"),
    ("cut_off", "did not reach its end"),
])
def test_a_bad_log_is_refused(name, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.figures(case(name))


@pytest.mark.parametrize("body, message", [
    ("initial begin x = 1; end", "iverilog failed"),
    ('initial $fatal(1, "stopped");', "vvp exited with 1"),
    ('initial begin $display("mismatches = 0"); $finish; end', "did not reach its end"),
])
def test_a_bench_that_fails_to_run_is_refused(tmp_path, monkeypatch, body, message):
    source = tmp_path / "broken.sv"
    source.write_text(f"module sequencer_bench;\n    {body}\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCES", [source])
    with pytest.raises(logic.LogicError, match=message):
        logic.run(tmp_path / "run")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "command"))
    assert logic.main(["bench"]) == 1


def test_the_bench_passes_on_the_sequencer(tmp_path):
    result = subprocess.run([sys.executable, "-m", "choral.logic", "bench"], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["mismatches"] == "0"
    assert printed["unknown_outputs"] == "0"
    assert int(printed["frames_checked"]) >= 4
    kept = logic.figures((tmp_path / "logic.log").read_text())
    assert kept == {name: int(printed[name]) for name in logic.FIGURES}
