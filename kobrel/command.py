# ----------------------------------------------------------------------------
# kobrel/command.py  what the project's command benches and scripts share
# ----------------------------------------------------------------------------
"""Errors and settings of a command bench (signoff passes SIGNOFF_* variables), and
TOML values for the scratch configurations that the standalone scripts write."""

import os
import sys


class Bench:
    """fail, setting and number of one command bench, its name on every error."""

    def __init__(self, name):
        self.name = name

    def fail(self, message):
        print(f"{self.name}: error: {message}", file=sys.stderr)
        sys.exit(1)

    def setting(self, name):
        value = os.environ.get(f"SIGNOFF_{name}", "")
        if not value:
            self.fail(f"SIGNOFF_{name} is not set")
        return value

    def number(self, name):
        try:
            return float(self.setting(name))
        except ValueError:
            self.fail(f"SIGNOFF_{name} = {os.environ[f'SIGNOFF_{name}']!r} is not a number")


def toml_value(value):
    """A Python value as TOML: booleans, numbers, strings, lists and inline tables."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"cannot write {value!r} to TOML")
