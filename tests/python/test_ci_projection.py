import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "scripts" / "ci_projection.py"
sys.path.insert(0, str(SCRIPT.parent))

import ci_projection  # noqa: E402

STEPS = {
    "apt packages": 0, "cargo fetch": 2, "cargo build": 150, "solve osc_pg_1": 3, "write osc_pg_1": 0,
    "extract osc_pg_1": 4, "fo4 bench": 40, "fo4_kit bench": 36, "char osc_pg_1 typ_1p20V_25C": 50,
    "char osc_pg_1 slow_1p08V_125C": 52, "char osc_pg_1 fast_1p32V_m40C": 44, "cargo test": 300, "pytest": 15,
    "proofs": 0, "backends": 170, "fo4_lumped bench": 20, "fo4 compare": 0, "signoff cells": 200,
}
SECONDS = {"typ_1p20V_25C": 40.0, "slow_1p08V_125C": 42.0, "fast_1p32V_m40C": 36.0}


def write_log(path, steps=STEPS, seconds=SECONDS, faults="PASS  faults       1 of 1 items passed, 80 s"):
    lines = [f"time {name}: {value} s" for name, value in steps.items()]
    for corner, value in seconds.items():
        lines.append(f"counts osc_pg_1 {corner}: transients 200 edges 200 points 97680 seconds {value} "
                     "settle_ohms 24914 step_ohms 166 check_points 25 check_states 6 check_transients 0 check_added 0 ")
    lines.append(faults)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(log):
    return subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True, timeout=60)


# EDGE COUNTS

def test_toggles_as_oscell_counts_them():
    assert ci_projection.toggles(["A", "B"], {"G": "A & B", "P": "A ^ B"}) == 4
    assert ci_projection.toggles(["A", "B", "CI"], {"CO": "A & B | CI & (A | B)", "S": "A ^ B ^ CI"}) == 12
    assert ci_projection.toggles(["A", "B"], {"Y": "A & B"}) == 2


def test_cla4_toggles_with_and_without_legal_states():
    assert ci_projection.cla4_toggles() == (1088, 351)
    assert ci_projection.toggles(["G0", "P0"], {"C": "G0 | P0"}, "(1 ^ G0 & P0)") == 2


def test_cells_to_come():
    transients = {name: count for name, _, _, count in ci_projection.cells_to_come()}
    assert transients["osc_mfa_1"] == 600 and transients["osc_xor3_1"] == 600
    assert transients["osc_cla4_1"] == 50 * 1088
    # CLK to Q 50, reset in 4 states 100, setup and hold 80, recovery and removal 40, pulse width 60
    assert transients["osc_dfrq_1"] == 330
    assert transients["osc_sdfrq_1"] == 200 + 400 + 240 + 40 + 60
    # with SE and DE low a clock edge keeps Q, so 12 of the 16 data states store a value
    assert transients["osc_sdfreq_1"] == 300 + 800 + 320 + 40 + 60


def test_a_function_with_other_words_fails():
    with pytest.raises(ci_projection.InputError, match="more than"):
        ci_projection.toggles(["A"], {"Y": "__import__('os')"})


# PROJECTION

def test_projection_from_a_log(tmp_path):
    result = run(write_log(tmp_path / "ci.log"))
    assert result.returncode == 0, result.stderr
    fixed, rows, faults, block, total, seconds = ci_projection.project(tmp_path / "ci.log")
    assert seconds["typ_1p20V_25C"] == pytest.approx(0.2)
    measured = rows[0]
    assert measured[:4] == ("osc_pg_1", 14, "cells/osc_pg_1/osc_pg_1.cdl (built)", 200)
    assert measured[4] == pytest.approx((50 + 52 + 44) / 2)
    # 600 transients at 0.2, 0.21 and 0.18 s, twice the devices, two corners at a time
    mfa = next(row for row in rows if row[0] == "osc_mfa_1")
    assert mfa[4] == pytest.approx(600 * (0.2 + 0.21 + 0.18) * 2 / 2)
    assert mfa[5] == pytest.approx((3 + 0 + 4 + 40 + 36 + 20) / 2)
    assert mfa[6] == pytest.approx((200 - 80) * 2)
    assert faults == 80 * 3 and block == 660
    assert "total" in result.stdout and "osc_cla4_1" in result.stdout


@pytest.mark.parametrize("damage, reason", [
    ("missing", "missing file"),
    ("step", "no 'time fo4_kit bench' line"),
    ("counts", "0 counts lines of osc_pg_1 at slow_1p08V_125C"),
    ("zero", "0 transients"),
    ("garbled", "counts line without transients and seconds"),
    ("unequal", "has [150, 200] transients at its corners"),
    ("faults", "0 faults lines")])
def test_missing_or_garbled_log_fails(tmp_path, damage, reason):
    log = write_log(tmp_path / "ci.log", steps={k: v for k, v in STEPS.items() if damage != "step" or k != "fo4_kit bench"},
                    seconds={k: v for k, v in SECONDS.items() if damage != "counts" or k != "slow_1p08V_125C"},
                    faults="" if damage == "faults" else "PASS  faults       1 of 1 items passed, 80 s")
    text = log.read_text()
    if damage == "missing":
        log.unlink()
    elif damage == "zero":
        log.write_text(text.replace("transients 200", "transients 0", 1))
    elif damage == "unequal":
        log.write_text(text.replace("transients 200", "transients 150", 1))
    elif damage == "garbled":
        log.write_text(text.replace("seconds 40.0", "seconds 4x.0", 1))
    result = run(log)
    assert result.returncode == 1
    assert reason in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
