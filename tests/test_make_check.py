# ------------------------------------------------------------------------------------------
# test_make_check.py  set-up check and help of the Makefile
# ------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["xschem", "ngspice", "iverilog", "vvp", "yosys", "magic", "netgen", "klayout",
         "openroad", "sta", "signoff", "rsync", "patch", "git"]
# what make and the check recipe call, besides the tools
BASICS = ["make", "bash", "sh", "env", "mkdir", "sed", "realpath", "date"]


def make(*arguments, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run(["make", "-s", "--no-print-directory", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def linked_path(folder, names):
    """a PATH of one folder that holds links to the named commands only"""
    folder.mkdir()
    for name in names:
        found = shutil.which(name)
        if found is None:
            pytest.fail(f"{name} is not on PATH, so this test cannot run")
        (folder / name).symlink_to(found)
    return folder


def missing_lines(result):
    return [line for line in result.stdout.splitlines() if line.startswith("check: ")]


# ---- kit ------------------------------------------------------------------------------------
def test_wrong_kit_root_is_named():
    result = make("check", "PDK_ROOT=/tmp/nokit")
    assert result.returncode != 0
    assert missing_lines(result) == ["check: no IHP SG13G2 kit at /tmp/nokit/ihp-sg13g2 (set PDK_ROOT)"]


def test_wrong_kit_root_stops_the_build():
    result = make("build", "PDK_ROOT=/tmp/nokit")
    assert result.returncode != 0
    assert "/tmp/nokit/ihp-sg13g2" in result.stdout
    assert "mk/check.mk" in result.stderr


# ---- tools ----------------------------------------------------------------------------------
@pytest.mark.parametrize("absent", ["ngspice", "signoff"])
def test_missing_tool_is_named(tmp_path, absent):
    names = [name for name in TOOLS if name != absent] + BASICS
    path = linked_path(tmp_path / "bin", names)
    (path / "python3").symlink_to(sys.executable)
    result = make("check", f"PYTHON={sys.executable}", path=path)
    assert result.returncode != 0
    assert missing_lines(result) == [f"check: {absent} is not on PATH"]


# ---- Python modules -------------------------------------------------------------------------
def test_python_without_site_packages_is_named(tmp_path):
    bare = tmp_path / "python-bare"
    bare.write_text(f"#!/bin/sh\nexec {sys.executable} -S \"$@\"\n")
    bare.chmod(0o755)
    result = make("check", f"PYTHON={bare}", f"PYTHON_EXE={bare}")
    assert result.returncode != 0
    assert missing_lines(result) == [
        f"check: {bare} has no Python module pytest",
        f"check: {bare} has no Python module numpy",
        f"check: {bare} has no Python module matplotlib",
        f"check: {bare} has no Python module klayout (set PYTHON_EXE)",
    ]


# ---- help -----------------------------------------------------------------------------------
def readme_targets():
    text = (ROOT / "README.md").read_text()
    rows = re.findall(r"^\| `(make [^`]+)` +\|(.*)$", text, re.MULTILINE)
    if not rows:
        pytest.fail("README.md has no table of make targets")
    return {target: cells.split("|")[-2].strip() for target, cells in rows}


def test_help_lists_the_readme_targets_with_their_times():
    result = make("help")
    assert result.returncode == 0
    printed = {}
    for line in result.stdout.splitlines()[1:]:
        match = re.match(r"(make \S+(?: RUN=name)?)\s", line + " ")
        assert match, f"unexpected help line {line!r}"
        printed[match[1]] = line
    targets = readme_targets()
    assert sorted(printed) == sorted(targets)
    for target, time in targets.items():
        assert printed[target].rstrip().endswith(time), target
