import sys

from snic import phase


def test_phase_prints_wall_time_and_core_minutes(capsys):
    status = phase.main(["demo", "--budget", "1", "--", sys.executable, "-c", "pass"])
    out = capsys.readouterr().out
    assert status == 0
    assert out.startswith("phase demo: wall ")
    assert "core-minutes (budget 1)" in out


def test_failing_command_passes_its_status_on(capsys):
    status = phase.main(["demo", "--", sys.executable, "-c", "raise SystemExit(3)"])
    assert status == 3
    assert "exit 3" in capsys.readouterr().out


def test_missing_command_fails(capsys):
    assert phase.main(["demo", "--", "no-such-command-here"]) == 127
    assert phase.main(["demo", "--"]) == 2
    assert phase.main(["demo"]) == 2


def test_core_minutes_counts_children():
    class Usage:
        def __init__(self, user, system):
            self.ru_utime = user
            self.ru_stime = system

    assert phase.core_minutes(Usage(10, 2), Usage(70, 62)) == 2.0
