# -----------------------------------------------------------------------------
# test_cli.py
# Command line of hence-aged
# -----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from hence_aged import cli

COMMANDS = ("build", "reference", "chain", "check", "report", "merge", "readers", "sta",
            "paths-report", "bench")


def test_no_command_exits_with_usage(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main([])
    assert stopped.value.code == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("usage: hence-aged ")
    assert "error: the following arguments are required: command" in printed.err
    for command in COMMANDS:
        assert command in printed.err


def test_module_without_command_exits_with_status_2():
    completed = subprocess.run([sys.executable, "-m", "hence_aged"], capture_output=True,
                               text=True, stdin=subprocess.DEVNULL)
    assert completed.returncode == 2
    assert completed.stderr.startswith("usage: hence-aged ")
    assert "the following arguments are required: command" in completed.stderr


def test_unknown_command_exits_with_usage(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["characterise"])
    assert stopped.value.code == 2
    assert "invalid choice: 'characterise'" in capsys.readouterr().err


def test_sta_takes_design_files_and_a_top():
    args = cli.parser().parse_args(["sta", "--design", "rtl/adder.v", "compare4", "--top", "adder"])
    assert args.design == ["rtl/adder.v", "compare4"] and args.top == "adder"
    args = cli.parser().parse_args(["sta"])
    assert args.design == ["compare4"] and args.top is None
