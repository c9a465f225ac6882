"""The ring check passes ringed switch arrays and fails every missing, open or misplaced ring."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUTS = ROOT / "tests" / "cases" / "rings" / "layouts.py"
ARRAY_0 = "array 0 at (0.000, 0.000)-(4.000, 2.000) um"


def klayout_python():
    # the project's own Python: klayout is one of its dependencies
    return sys.executable


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([klayout_python(), *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def check(*paths):
    return run("-m", "wicpa.checks.rings", *paths)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    built = run(LAYOUTS, folder)
    assert built.returncode == 0, built.stderr
    return folder


def test_ringed_arrays_pass(cases):
    result = check(cases / "ringed.gds", cases / "ringed_pieces.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ringed array 0 (0.000, 0.000)-(4.000, 2.000) um: p-tap rings 1, deep n-well rings 1" in result.stdout
    assert "FAIL" not in result.stdout
    assert result.stdout.rstrip().endswith("check-rings: PASS, arrays 2, files 2")


@pytest.mark.parametrize("case, says", [
    ("no_ptap", "no closed p-tap ring"),
    ("no_dnwell", "no closed deep n-well ring (no deep n-well under it)"),
    ("ptap_gap", "no closed p-tap ring (the p-tap ring is open)"),
    ("ntap_gap", "no closed deep n-well ring (the n-tap ring is open)"),
    ("ptap_corners", "no closed p-tap ring (the p-tap ring is open)"),
])
def test_a_missing_or_open_ring_fails(cases, case, says):
    result = check(cases / f"{case}.gds")
    assert result.returncode == 1
    assert f"check-rings: FAIL {case} {ARRAY_0}: {says}" in result.stdout


def test_an_array_straddling_the_rings_fails(cases):
    result = check(cases / "straddle.gds")
    assert result.returncode == 1
    assert ("check-rings: FAIL straddle array 0 at (0.000, 0.000)-(7.000, 2.000) um:"
            " no closed p-tap ring (the p-tap ring crosses the array),"
            " no closed deep n-well ring (the nwell ring crosses the array)") in result.stdout


def test_only_the_unringed_array_fails(cases):
    result = check(cases / "two_arrays.gds")
    assert result.returncode == 1
    fails = [line for line in result.stdout.splitlines() if line.startswith("check-rings: FAIL two_arrays")]
    assert fails == ["check-rings: FAIL two_arrays array 1 at (12.000, 0.000)-(16.000, 2.000) um:"
                     " no closed p-tap ring, no closed deep n-well ring (no deep n-well under it)"]


def test_no_switch_array_fails(cases):
    result = check(cases / "no_array.gds")
    assert result.returncode == 1
    assert "no_array.gds: no switch array" in result.stdout


def test_missing_and_garbled_files_fail(cases, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    for path, says in [(tmp_path / "missing.gds", "no such file"), (garbled, "cannot be checked")]:
        result = check(cases / "ringed.gds", path)
        assert result.returncode != 0
        assert f"check-rings: FAIL {path}: {says}" in result.stdout
        assert "PASS" not in result.stdout


def test_no_file_given_fails():
    result = check()
    assert result.returncode != 0
    assert "check-rings: FAIL no GDS given" in result.stdout
