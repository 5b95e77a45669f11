# ----------------------------------------------------------------------------
# tests/test_command.py  settings of a command bench, TOML values
# ----------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import command  # noqa: E402


def test_toml_value_round_trip():
    entry = {"name": 'a "quoted" \\ name', "vdd": 1.5, "n": 3, "on": False,
             "list": [1, "x"], "at": {"vdd": 1.5, "en_low_ns": [130, 205]}}
    text = "\n".join(f"{key} = {command.toml_value(value)}" for key, value in entry.items())
    assert tomllib.loads(text) == entry


def test_toml_value_refuses_what_toml_has_no_form_for():
    with pytest.raises(ValueError):
        command.toml_value(None)


def test_bench_settings(monkeypatch, capsys):
    bench = command.Bench("demo")
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert bench.number("VDD") == 1.5
    monkeypatch.setenv("SIGNOFF_VDD", "abc")
    with pytest.raises(SystemExit) as stop:
        bench.number("VDD")
    assert stop.value.code == 1
    assert "demo: error: SIGNOFF_VDD = 'abc' is not a number" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit):
        bench.setting("TEMP")
