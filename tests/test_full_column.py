import threading

import pytest

from choral import full_column


def test_slots_hold_a_third_run_back(tmp_path):
    taken = []
    with full_column.slot(slots=2, folder=tmp_path) as first, full_column.slot(slots=2, folder=tmp_path) as second:
        assert {first, second} == {0, 1}

        def third():
            with full_column.slot(slots=2, folder=tmp_path) as index:
                taken.append(index)

        waiting = threading.Thread(target=third)
        waiting.start()
        waiting.join(timeout=3)
        assert waiting.is_alive() and not taken
    waiting.join(timeout=10)
    assert taken and taken[0] in (0, 1)


class Finished:
    def __init__(self, returncode=0, stdout="", stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def test_a_killed_run_fails_plainly(tmp_path, monkeypatch):
    monkeypatch.setattr(full_column.subprocess, "run", lambda *arguments, **options: Finished(-9))
    monkeypatch.setattr(full_column, "SLOT_FOLDER", tmp_path / "slots")
    with pytest.raises(full_column.FullColumnError, match="signal 9"):
        full_column.run(tmp_path / "run", "* deck\n")


def test_an_error_a_fallback_or_a_fault_of_the_check_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(full_column, "SLOT_FOLDER", tmp_path / "slots")
    logs = iter([Finished(0, "Error: no such model\n"), Finished(0, "Note: transient op started\n"),
                 Finished(0, "fine\n"), Finished(0, "fine\n")])
    monkeypatch.setattr(full_column.subprocess, "run", lambda *arguments, **options: next(logs))
    with pytest.raises(full_column.FullColumnError, match="failed"):
        full_column.run(tmp_path / "a", "* deck\n")
    with pytest.raises(full_column.FullColumnError, match="fell back"):
        full_column.run(tmp_path / "b", "* deck\n")

    def refuse(log):
        raise ValueError("refused")

    with pytest.raises(ValueError, match="refused"):
        full_column.run(tmp_path / "c", "* deck\n", check=refuse)
    assert full_column.run(tmp_path / "d", "* deck\n") == "fine\n"
    assert (tmp_path / "d" / "ngspice.log").read_text() == "fine\n"
