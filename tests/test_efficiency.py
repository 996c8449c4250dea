import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "efficiency.py"
NETWORK = ROOT / "tests" / "cases" / "efficiency_network.spice"


def run_script(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "efficiency_pct"
    return float(value)


@pytest.fixture(scope="module")
def network_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("network")
    shutil.copy(NETWORK, folder)
    subprocess.run(["ngspice", "-b", NETWORK.name], cwd=folder, check=True,
                   capture_output=True)
    return folder / "efficiency.txt"


def test_network_known_answer(network_table):
    assert figure(run_script(network_table, "--start", 1e-6, "--stop", 3e-6)) == \
        pytest.approx(28.846, abs=0.05)


def test_window_phase_does_not_matter(network_table):
    assert figure(run_script(network_table, "--start", 1.25e-6, "--stop", 3.25e-6)) == \
        pytest.approx(28.846, abs=0.05)


def test_load_half_alone(network_table):
    # load on during 1.0 to 1.5 us: 50 uW out of 120 uW
    assert figure(run_script(network_table, "--start", 1.05e-6, "--stop", 1.45e-6)) == \
        pytest.approx(41.667, abs=0.05)


def test_reads_signoff_dir(network_table, monkeypatch):
    env = {"SIGNOFF_DIR": str(network_table.parent), "PATH": "/usr/bin:/bin"}
    assert figure(run_script("efficiency.txt", "--start", 1e-6, "--stop", 3e-6, env=env)) == \
        pytest.approx(28.846, abs=0.05)


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


GOOD_HEADER = " time vout iload vin iin\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time vout iload vin\n 0 1 1 1\n 1 1 1 1\n", "lacks column"),
    (GOOD_HEADER + " 0 1 1 1 1\n 1e-6 1 1 1\n", "fields"),
    (GOOD_HEADER + " 0 1 1 1 1\n 1e-6 1 x 1 1\n", "not a number"),
    (GOOD_HEADER + " 0 1 1 1 1\n 1e-6 1 nan 1 1\n", "not finite"),
    (GOOD_HEADER + " 0 1 1 1 1\n", "fewer than two"),
    (GOOD_HEADER + " 1e-6 1 1 1 1\n 0 1 1 1 1\n", "backwards"),
    (GOOD_HEADER + " 0 1 1e-6 1 -1e-5\n 2e-6 1 1e-6 1 -1e-5\n", "not positive"),
])
def test_garbled_table_fails(tmp_path, text, message):
    result = run_script(write(tmp_path, text), "--start", 0, "--stop", 1e-6)
    assert result.returncode == 1
    assert message in result.stderr
    assert "efficiency_pct" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.txt", "--start", 0, "--stop", 1e-6)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_window_outside_run_fails(network_table):
    result = run_script(network_table, "--start", 1e-6, "--stop", 9e-6)
    assert result.returncode == 1
    assert "not inside the run" in result.stderr
