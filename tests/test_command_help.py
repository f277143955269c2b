# ============================================================================
# test_command_help.py  Usage lines of the measurement commands
# ============================================================================

import importlib

import pytest

COMMANDS = ["rf", "settle", "balun", "harmonics", "plot", "solver", "model", "records", "array_codes"]


@pytest.mark.parametrize("name", COMMANDS)
@pytest.mark.parametrize("flag", ["-h", "--help"])
def test_help_prints_usage_and_succeeds(name, flag, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    module = importlib.import_module(f"hydrac.{name}")
    assert module.main([flag]) == 0
    output = capsys.readouterr()
    assert output.out.startswith(f"usage: python3 -m hydrac.{name}")
    assert "Error" not in output.err


@pytest.mark.parametrize("name", COMMANDS)
def test_no_arguments_is_still_an_error(name, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    module = importlib.import_module(f"hydrac.{name}")
    assert module.main([]) == 1
    assert "Error:" in capsys.readouterr().err
