import os
import shutil
import subprocess
import sys

import pytest

from ocadet import rtl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_script(project, folder, path=None):
    env = dict(os.environ)
    if path is not None:
        env["PATH"] = path
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "ocadet.rtl", str(folder)], cwd=project,
                          capture_output=True, text=True, env=env)


def copy_project(tmp_path):
    project = tmp_path / "project"
    for folder in ("rtl", "ocadet"):
        shutil.copytree(os.path.join(ROOT, folder), project / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    return project


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = int(value)
    return values


# the block as built

def test_product_passes(tmp_path):
    result = run_script(ROOT, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-2:] == ["failures = 0", "unknown_outputs = 0"]


def test_planted_fault_is_caught(tmp_path):
    project = copy_project(tmp_path)
    patch = os.path.join(ROOT, "tests", "faults", "losctl_valid_64.patch")
    subprocess.run(["patch", "-p1", "-i", patch], cwd=project, check=True, capture_output=True)
    result = run_script(project, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0
    assert "valid rose 64 cycles after en" in result.stdout


# runs that can't give a figure

def test_compile_error_gives_no_figure(tmp_path):
    project = copy_project(tmp_path)
    shutil.copy(os.path.join(ROOT, "tests", "cases", "losctl_syntax_error.sv"),
                project / "rtl" / "losctl.sv")
    result = run_script(project, tmp_path / "out")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "iverilog failed" in result.stderr


def test_missing_figure_line_fails(tmp_path):
    project = copy_project(tmp_path)
    bench = project / "rtl" / "tb" / "losctl_tb.sv"
    text = bench.read_text()
    assert 'failures = %0d' in text
    bench.write_text(text.replace('failures = %0d', 'failures: %0d'))
    result = run_script(project, tmp_path / "out")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_missing_iverilog_fails(tmp_path):
    result = run_script(ROOT, tmp_path / "out", path=str(tmp_path))
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "iverilog is not on PATH" in result.stderr


# the parser

def test_parse_last_line():
    assert rtl.parse_figure("short sd_hold 0 failed\nfailures = 3\n\n", "failures") == 3
    assert rtl.parse_figure("unknown_outputs = 12", "unknown_outputs") == 12


def test_parse_takes_the_last_of_two():
    assert rtl.parse_figure("failures = 5\nfailures = 0\n", "failures") == 0
    assert rtl.parse_figure("failures = 0\nfailures = 5\n", "failures") == 5


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "short sd_hold 0 failed\n",
    "failures = 0\nSegmentation fault\n",
    "unknown_outputs = 0\n",
    "failures = \n",
    "failures = abc\n",
    "failures = 1.5\n",
    "failures = -1\n",
    "failures=0\n",
    "failures = 0 of 12\n",
])
def test_parse_refuses_missing_or_garbled(text):
    with pytest.raises(rtl.RtlError):
        rtl.parse_figure(text, "failures")
