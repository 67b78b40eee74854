import itertools
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
ADDER = REPO / "benches" / "kit_full_adder.sp"
AREAS = REPO / "benches" / "kit_full_adder.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice"
CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
VDD = 1.2
STATES = list(itertools.product((0, 1), repeat=3))  # A, B, CI
OUTPUTS = [f"v({pin}{index})" for index in range(len(STATES)) for pin in ("s", "co")]


class SimulationError(Exception):
    pass


# SIMULATION

def deck(adder):
    lines = ["kit full adder truth table",
             f".lib {MODELS / 'models' / 'cornerMOSlv.lib'} mos_tt",
             f".include {CELLS}",
             adder,
             ".temp 25",
             f"vdd vdd 0 {VDD}",
             "vss vss 0 0"]
    for index, state in enumerate(STATES):
        inputs = " ".join("vdd" if level else "vss" for level in state)
        lines.append(f"xadder{index} {inputs} co{index} s{index} vdd vss kit_full_adder")
    lines += [".control", "op", "print " + " ".join(OUTPUTS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, adder):
    # ngspice reads .spiceinit from its working folder
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {MODELS / 'osdi' / 'psp103.osdi'}\n"
        f"osdi {MODELS / 'osdi' / 'psp103_nqs.osdi'}\n")
    (folder / "truth.sp").write_text(deck(adder))
    result = subprocess.run(["ngspice", "-b", "truth.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    text = result.stdout + result.stderr
    errors = re.findall(r"(?im)^.*\berror\b.*$", text)
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice exit {result.returncode}: {errors[:3]}")
    return text


# CHECK

def read_outputs(text):
    values = {}
    for name, value in re.findall(r"(?m)^(v\(\w+\)) = (\S*)\s*$", text):
        if name in values:
            raise SimulationError(f"{name} is printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise SimulationError(f"{name} is {value!r}, not a number")
        if not math.isfinite(values[name]):
            raise SimulationError(f"{name} is {value}")
    if missing := [name for name in OUTPUTS if name not in values]:
        raise SimulationError(f"no value for {', '.join(missing)}")
    return values


def level(volts):
    if volts < 0.1 * VDD:
        return 0
    if volts > 0.9 * VDD:
        return 1
    return None


def misses(values):
    found = []
    for index, (a, b, ci) in enumerate(STATES):
        expected = {"s": a ^ b ^ ci, "co": a & b | ci & (a | b)}
        for pin, wanted in expected.items():
            volts = values[f"v({pin}{index})"]
            if level(volts) != wanted:
                found.append(f"{pin} at A={a} B={b} CI={ci} is {volts:.3f} V")
    return found


def swapped(adder, instance, first, second):
    """The adder with two pins of one cell instance exchanged."""
    lines = adder.split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0] == instance:
            one, other = words.index(first), words.index(second)
            words[one], words[other] = second, first
            lines[number] = " ".join(words)
            return "\n".join(lines)
    raise ValueError(f"no instance {instance}")


# TRUTH TABLE

def test_truth_table(tmp_path):
    values = read_outputs(simulate(tmp_path, ADDER.read_text()))
    assert misses(values) == []


def test_swapped_carry_pins_fail(tmp_path):
    adder = ADDER.read_text()
    faulty = swapped(adder, "xcarry_n", "A", "CI")
    assert faulty != adder
    values = read_outputs(simulate(tmp_path, faulty))
    found = misses(values)
    assert [miss.split(" is ")[0] for miss in found] == ["co at A=1 B=0 CI=0", "co at A=1 B=1 CI=0"]


def test_unknown_cell_fails(tmp_path):
    adder = ADDER.read_text().replace("sg13g2_inv_1", "sg13g2_inv_0")
    with pytest.raises(SimulationError):
        simulate(tmp_path, adder)


# BROKEN OUTPUT

def printed(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def good_values():
    values = {}
    for index, (a, b, ci) in enumerate(STATES):
        values[f"v(s{index})"] = VDD * (a ^ b ^ ci)
        values[f"v(co{index})"] = VDD * (a & b | ci & (a | b))
    return values


def test_good_values_pass():
    assert misses(read_outputs(printed(good_values()))) == []


def test_missing_output_fails():
    values = good_values()
    del values["v(co5)"]
    with pytest.raises(SimulationError, match=r"no value for v\(co5\)"):
        read_outputs(printed(values))


def test_empty_output_fails():
    with pytest.raises(SimulationError, match="no value for"):
        read_outputs("")


@pytest.mark.parametrize("garbled", ["1.2e+0x", "", "nan", "inf", "-"])
def test_garbled_number_fails(garbled):
    values = good_values() | {"v(s3)": garbled}
    with pytest.raises(SimulationError, match=r"v\(s3\)"):
        read_outputs(printed(values))


def test_value_printed_twice_fails():
    with pytest.raises(SimulationError, match="twice"):
        read_outputs(printed(good_values()) + "v(s0) = 0.0\n")


@pytest.mark.parametrize("volts", [0.6, 0.2, 1.0])
def test_middle_level_is_a_miss(volts):
    values = good_values() | {"v(co7)": volts}
    assert misses(read_outputs(printed(values))) == [f"co at A=1 B=1 CI=1 is {volts:.3f} V"]


# AREA

def test_area_matches_the_kit_lef():
    widths, heights, cell = {}, {}, None
    for line in LEF.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            cell = words[1]
        elif words[:1] == ["SIZE"] and cell:
            widths[cell], heights[cell] = float(words[1]), float(words[3])

    used = re.findall(r"(?im)^x\S+ .* (sg13g2_\w+)$", ADDER.read_text())
    entry = tomllib.loads(AREAS.read_text())["osc_mfa_1"]
    assert sorted(entry["kit_cells"]) == sorted(used)
    assert entry["kit_width_um"] == pytest.approx(sum(widths[name] for name in used), abs=1e-6)
    assert entry["kit_area_um2"] == pytest.approx(sum(widths[name] * heights[name] for name in used), abs=1e-6)
