"""Tests of the make targets' checks"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def run_make(folder, target, pdk_root):
    """Run make in a copy of the Makefile and the layout scripts, with PDK_ROOT as given (None unsets it)."""
    make = shutil.which("make")
    assert make, "make is not on the PATH"
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    shutil.copytree(ROOT / "layout", folder / "layout")
    # Drop what a calling make passes down, so this make runs as a top-level one
    inherited = {"PDK_ROOT", "MAKELEVEL", "MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES"}
    environment = {name: value for name, value in os.environ.items() if name not in inherited}
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    print(f"running make {target} with PDK_ROOT={pdk_root!r}")
    return subprocess.run([make, target], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)


def own_lines(result):
    """Output lines other than make's own error line."""
    lines = (result.stdout + result.stderr).splitlines()
    return [line for line in lines if not line.startswith("make: ***")]


@pytest.mark.parametrize("target", ["gds", "layout_png"])
@pytest.mark.parametrize("pdk_root", [None, "", " "])
def test_make_without_pdk_root_says_so(tmp_path, target, pdk_root):
    result = run_make(tmp_path, target, pdk_root)
    assert result.returncode != 0
    assert own_lines(result) == ["PDK_ROOT is unset or empty, so klayout cannot find the SG13G2 PCells"]
    assert not (tmp_path / "build").exists()


def test_make_with_a_pdk_root_lacking_klayout_says_so(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    folder = tmp_path / "work"
    folder.mkdir()
    result = run_make(folder, "gds", str(empty))
    assert result.returncode != 0
    assert own_lines(result) == [f"PDK_ROOT={empty} holds no {empty}/ihp-sg13g2/libs.tech/klayout folder"]
    assert not (folder / "build").exists()
