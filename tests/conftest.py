"""Runners for Tcl and Magic in the tests."""

import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


class Result:
    def __init__(self, completed):
        self.code = completed.returncode
        self.out = completed.stdout
        self.err = completed.stderr


def _run(command, script, folder, env=None):
    path = folder / "script.tcl"
    path.write_text(script)
    completed = subprocess.run(
        command + [str(path)], cwd=folder, capture_output=True, text=True,
        timeout=300, env=env, stdin=subprocess.DEVNULL)
    return Result(completed)


@pytest.fixture
def tcl(tmp_path):
    """Run a script in tclsh with the reuprim package on the path."""
    def run(body):
        script = f"lappend auto_path {ROOT / 'lib'}\npackage require reuprim\n{body}\n"
        return _run(["tclsh"], script, tmp_path)
    return run


@pytest.fixture
def magic(tmp_path):
    """Run a script in Magic in batch mode with the sky130A technology."""
    def run(body, env=None):
        script = f"lappend auto_path {ROOT / 'lib'}\npackage require reuprim\n{body}\nexit 0\n"
        return _run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC)],
                    script, tmp_path, env)
    return run


@pytest.fixture
def build(tmp_path):
    """Run the batch build on a sweep file, into a folder of the test's own."""
    def run(sweep):
        folder = tmp_path / "build"
        env = dict(os.environ, REUPRIM_SWEEP=str(sweep), REUPRIM_BUILD=str(folder))
        completed = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
             str(ROOT / "primitives" / "build.tcl")],
            cwd=tmp_path, capture_output=True, text=True, timeout=300, env=env,
            stdin=subprocess.DEVNULL)
        return Result(completed), folder
    return run
