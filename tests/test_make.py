import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sheet_runs  # noqa: E402

# the specification's commands, in its order
COMMANDS = [["tables"], ["sim", "CORNER=ss", "TEMP=-40"], ["wake"], ["layout", "pex"], ["model"], ["testmode"],
            ["datasheet"]]
LAYOUT = "layout/denlog_core.py build/gds"


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The project's sources without a build folder, as a fresh clone has them."""
    copy = tmp_path_factory.mktemp("fresh") / "denlog"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return copy


def dry_run(folder, arguments, environment=None):
    result = subprocess.run(["make", "-n", *arguments], cwd=folder, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0, f"make -n {' '.join(arguments)}: {result.stderr}"
    return result.stdout.splitlines()


def first_line(lines, text):
    matches = [index for index, line in enumerate(lines) if text in line]
    assert matches, f"no line with {text!r}"
    return matches[0]


# FRESH CLONE, IN THE SPECIFICATION'S ORDER

@pytest.mark.parametrize("arguments", COMMANDS, ids=[" ".join(command) for command in COMMANDS])
def test_command_dry_runs_from_empty_build(fresh, arguments):
    assert not (fresh / "build").exists()
    assert dry_run(fresh, arguments)


@pytest.mark.parametrize("target", ["sim", "wake", "testmode", "pex"])
def test_simulation_builds_the_layout_first(fresh, target):
    lines = dry_run(fresh, [target])
    step = "signoff extract" if target == "pex" else "signoff sim"
    assert first_line(lines, LAYOUT) < first_line(lines, step)


def test_sim_passes_corner_and_temperature(fresh):
    lines = dry_run(fresh, ["sim", "CORNER=ss", "TEMP=-40"])
    command = lines[first_line(lines, "signoff sim")]
    assert "--corner ss_cold" in command
    assert "--at temp=-40" in command
    assert "--at vref=0.310711" in command


# TEMP NEVER REACHES A RECIPE

def recipe_environment(arguments, environment=None):
    result = subprocess.run(["make", "-s", "--eval", "probe: ; @env", "probe", *arguments], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    return dict(line.split("=", 1) for line in result.stdout.splitlines() if "=" in line)


def test_temperature_on_command_line_stays_out_of_recipes():
    environment = recipe_environment(["TEMP=-40"])
    assert "TEMP" not in environment
    assert "PATH" in environment


def test_temperature_in_environment_stays_out_of_recipes():
    environment = recipe_environment([], dict(os.environ, TEMP="-40"))
    assert "TEMP" not in environment


# DATASHEET WITHOUT A RUN

def test_datasheet_names_the_run_that_it_needs(tmp_path):
    with pytest.raises(sheet_runs.DatasheetError, match=r"signoff run signoff/denlog\.toml"):
        sheet_runs.Run(str(tmp_path), os.path.join(ROOT, "signoff", "denlog.toml"))
