#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

TOLERANCE = 0.03
SPREAD = 0.10
HEADER = ["row", "where", "value", "unit", "netlist"]
BENCHES = ("fo4", "fo4_kit")  # the FO4 rows, over two decks


class InputError(Exception):
    pass


# CONFIGURATION

def read_config(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        raise InputError(f"{path} includes itself")
    seen.add(path)
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"missing file {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path} can't be read: {error}")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not TOML: {error}")

    corners = [corner.get("name") for corner in config.get("corner", [])]
    if not all(isinstance(corner, str) for corner in corners):
        raise InputError(f"{path}: a corner has no name")
    specs = [spec for spec in config.get("spec", []) if isinstance(spec.get("figure"), str)]
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = read_config(include, seen)
        corners += more_corners
        specs += more_specs
    return corners, specs


def compared_rows(specs):
    rows = []
    for spec in specs:
        name = str(spec.get("name", ""))
        if spec["figure"].split(".")[0] in BENCHES and name.endswith(("_rise", "_fall")):
            rows.append(name)
    if not rows:
        raise InputError("the configuration has no fo4 rows with a rise or fall edge")
    return rows


# a lumped row may name the corners of its run; without a list it runs at every corner
def lumped_corners(specs, rows, corners):
    named = {str(spec.get("name", "")): spec.get("corners") for spec in specs}
    found = {}
    for row in rows:
        listed = named.get("lumped_" + row)
        if listed is None:
            found[row] = corners
            continue
        if not isinstance(listed, list) or not listed or not all(isinstance(corner, str) for corner in listed):
            raise InputError(f"lumped_{row}: corners is not a list of corner names ({listed!r})")
        for corner in listed:
            if corner not in corners:
                raise InputError(f"lumped_{row}: corner {corner} is not a corner of the configuration")
        found[row] = listed
    return found


# VALUES

def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"missing file {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path} can't be read: {error}")

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise InputError(f"{path}: the header is not {','.join(HEADER)}")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise InputError(f"{path}:{number}: garbled line {','.join(line)!r}")
        row, where, value, unit, netlist = line
        try:
            number_value = float(value)
        except ValueError:
            raise InputError(f"{path}:{number}: {row} at {where} has no number ({value!r})")
        if not math.isfinite(number_value):
            raise InputError(f"{path}:{number}: {row} at {where} is {value}")
        if (row, where) in values:
            raise InputError(f"{path}:{number}: {row} at {where} is given twice")
        values[(row, where)] = (number_value, unit, netlist)
    return values


def lookup(values, path, row, corner):
    if (row, corner) not in values:
        raise InputError(f"{path}: no {row} at {corner}")
    return values[(row, corner)]


# COMPARISON

def compare(config, fo4_path, lumped_path):
    corners, specs = read_config(config)
    # a corner named in the limits file and again in the configuration, for its Liberty
    corners = list(dict.fromkeys(corners))
    if not corners:
        raise InputError(f"{config} names no corner")
    rows = compared_rows(specs)
    compared = lumped_corners(specs, rows, corners)
    fo4 = read_values(fo4_path)
    lumped = read_values(lumped_path)

    failures = []
    for corner in corners:
        delays = {}
        for row in rows:
            if corner not in compared[row]:
                continue
            value, unit, netlist = lookup(fo4, fo4_path, row, corner)
            lumped_value, lumped_unit, lumped_netlist = lookup(lumped, lumped_path, "lumped_" + row, corner)
            if value <= 0:
                raise InputError(f"{fo4_path}: {row} at {corner} is not a delay ({value})")
            if (unit, netlist) != (lumped_unit, lumped_netlist):
                raise InputError(f"{row} at {corner}: {unit} on {netlist} against {lumped_unit} on {lumped_netlist}")

            error = (lumped_value - value) / value
            verdict = "ok" if abs(error) <= TOLERANCE else "FAIL"
            print(f"{corner} {row}: {value:.2f} {unit}, lumped {lumped_value:.2f} {unit}, "
                  f"{100 * error:+.2f} % {verdict}")
            if verdict != "ok":
                failures.append(f"{corner} {row} is {100 * error:+.2f} % off, beyond {100 * TOLERANCE:g} %")
            delays[row] = value

        # Only an arc with distinct edges shows that rise and fall were not exchanged.
        if not delays:
            continue
        spreads = []
        for row in rows:
            if row.endswith("_rise") and row[:-4] + "fall" in delays:
                rise, fall = delays[row], delays[row[:-4] + "fall"]
                spreads.append(abs(rise - fall) / max(rise, fall))
        if not any(spread > SPREAD for spread in spreads):
            failures.append(f"{corner}: no arc has rise and fall more than {100 * SPREAD:g} % apart")
    return failures


def main():
    parser = argparse.ArgumentParser(description="FO4 delays against the lumped-load delays")
    parser.add_argument("fo4", help="values.csv of the fo4 bench")
    parser.add_argument("lumped", help="values.csv of the fo4_lumped bench")
    parser.add_argument("--config", default="signoff/osc_cells.toml", help="corners and fo4 rows")
    arguments = parser.parse_args()

    try:
        failures = compare(arguments.config, arguments.fo4, arguments.lumped)
    except InputError as error:
        failures = [str(error)]
    sys.stdout.flush()
    for failure in failures:
        print(failure, file=sys.stderr)
    print(f"fo4 compare: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
