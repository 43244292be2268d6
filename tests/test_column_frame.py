import io
import os
import subprocess
import sys

from choral import column_frame


def test_only_start_and_end_lines_count_and_a_partial_line_waits():
    text = "search at code 8\ndark: started\nambient: started\ndark: ended after 459 s\nhalf: sta"
    assert column_frame.progress_lines(text) == ["dark: started", "ambient: started", "dark: ended after 459 s"]


def test_each_line_is_printed_once_as_the_log_grows(tmp_path):
    log = tmp_path / "command.log"
    writer = ("import time, pathlib\n"
              f"log = pathlib.Path({str(log)!r})\n"
              "log.write_text('dark: started\\n')\n"
              "time.sleep(0.3)\n"
              "log.write_text('dark: started\\nnoise\\ndark: ended after 5 s\\n')\n"
              "time.sleep(0.3)\n")
    process = subprocess.Popen([sys.executable, "-c", writer])
    out = io.StringIO()
    assert column_frame.follow(process, log, out=out, poll=0.05) == 0
    assert out.getvalue().splitlines() == ["frame dark: started", "frame dark: ended after 5 s"]


def test_a_failed_bench_returns_its_status_and_a_missing_log_prints_nothing(tmp_path):
    process = subprocess.Popen([sys.executable, "-c", "raise SystemExit(3)"])
    out = io.StringIO()
    assert column_frame.follow(process, tmp_path / "none.log", out=out, poll=0.05) == 3
    assert out.getvalue() == ""


def test_a_former_runs_log_is_not_printed(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("dark: started\ndark: ended after 5 s\n")
    os.utime(log, (0, 0))
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    out = io.StringIO()
    assert column_frame.follow(process, log, out=out, poll=0.05) == 0
    assert out.getvalue() == ""


def test_a_new_log_file_is_read_from_its_start(tmp_path):
    log = tmp_path / "command.log"
    writer = ("import os, time, pathlib\n"
              f"log = pathlib.Path({str(log)!r})\n"
              "log.write_text('dark: started\\ndark: ended after 5 s\\n')\n"
              "time.sleep(0.3)\n"
              "new = log.with_name('new.log')\n"
              "new.write_text('half: started\\n')\n"
              "os.replace(new, log)\n"
              "time.sleep(0.3)\n")
    process = subprocess.Popen([sys.executable, "-c", writer])
    out = io.StringIO()
    assert column_frame.follow(process, log, out=out, poll=0.05) == 0
    assert out.getvalue().splitlines() == ["frame dark: started", "frame dark: ended after 5 s",
                                           "frame half: started"]
