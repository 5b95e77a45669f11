# ----------------------------------------------------------------------------
# tests/test_rules.py  layout/rules.py: the kit's rule licon.15 in KLayout
# ----------------------------------------------------------------------------
"""Cells of one poly licon drawn here with npc at 0.1 um, 0.095 um and none;
each is checked by layout/rules.py in KLayout (which must be on PATH)."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"


def cell(folder, name, npc):
    """Poly strip with one 0.17 um licon at (0, 0); npc `npc` um past it, or none."""
    top = gdstk.Cell(name)
    top.add(gdstk.rectangle((-0.3, -0.2), (0.47, 0.37), layer=66, datatype=20))
    top.add(gdstk.rectangle((0, 0), (0.17, 0.17), layer=66, datatype=44))
    if npc is not None:
        top.add(gdstk.rectangle((-npc, -npc), (0.17 + npc, 0.17 + npc), layer=95, datatype=20))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def rules(*paths):
    return subprocess.run([sys.executable, str(RULES), *map(str, paths)],
                          capture_output=True, text=True)


def test_enclosure_of_0p1_passes(tmp_path):
    run = rules(cell(tmp_path, "good", 0.1))
    assert run.returncode == 0, run.stderr
    assert "good: licon.15 0 hits" in run.stdout


@pytest.mark.parametrize("name, npc", [("short", 0.095), ("bare", None)])
def test_short_or_missing_npc_is_a_hit(tmp_path, name, npc):
    run = rules(cell(tmp_path, name, npc))
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"{name}: licon.15 0 hits" not in run.stdout


def test_folder_with_one_bad_cell_fails(tmp_path):
    cell(tmp_path, "good", 0.1)
    cell(tmp_path, "short", 0.095)
    run = rules(tmp_path)
    assert run.returncode == 1
    assert "good: licon.15 0 hits" in run.stdout


@pytest.mark.parametrize("arg", ["missing.gds", "empty"])
def test_bad_input_is_an_error(tmp_path, arg):
    (tmp_path / "empty").mkdir()
    run = rules(tmp_path / arg)
    assert run.returncode == 2
    assert run.stderr.startswith("rules: ")


def test_unreadable_gds_is_an_error(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"not a gds file")
    run = rules(broken)
    assert run.returncode == 2
    assert "rules: klayout" in run.stderr
