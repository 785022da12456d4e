# Shared test fixtures
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def kit():
    from ametripler.kit import Kit

    return Kit()


def run_klayout(script, variables, kit):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    command = ["klayout", "-zz", "-r", script]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    with kit.klayout_environment() as environment:
        return subprocess.run(command, env=environment, capture_output=True, text=True)


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)


def run_post(script, folder):
    return subprocess.run([sys.executable, script, str(folder)], capture_output=True, text=True)


def printed_figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in {output!r}")


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    print(f"drawing the whole library into {folder} in one KLayout run")
    result = subprocess.run([sys.executable, "-m", "ametripler.draw", "--library", "--build",
                             str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder

