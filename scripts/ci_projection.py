#!/usr/bin/env python3
import argparse
import itertools
import re
import sys
from pathlib import Path

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
POINTS = 25  # grid points of a delay table
CONSTRAINT_POINTS = 4  # 2 x 2
BISECTION_STEPS = 5
MEASURED = "osc_pg_1"
MEASURED_DEVICES = 14
FAULTS_TO_COME = 2  # generate_cut and d_si_swap
BLOCK_MINUTES = {"block flow": 5, "signoff run, block": 6}  # the plan's lines; no block exists


class InputError(Exception):
    pass


# CELLS TO COME

CLA4_LEGAL = " & ".join(f"(1 ^ G{bit} & P{bit})" for bit in range(4))  # G and P of a bit never both high


def cla4_functions():
    functions, carry = {}, "CI"
    for bit in range(4):
        carry = f"G{bit} | P{bit} & ({carry})"
        functions[f"C{bit + 1}"] = carry
    return functions


# devices: from the netlist where there is one, else the kit cell named, else an estimate
COMBINATIONAL = [
    ("osc_cla4_1", 48, "estimate: eight AOI21 or OAI21 stages of 6",
     [f"G{bit}" for bit in range(4)] + [f"P{bit}" for bit in range(4)] + ["CI"], cla4_functions()),
    ("osc_mfa_1", 28, "cells/osc_mfa_1/osc_mfa_1.cdl",
     ["A", "B", "CI"], {"CO": "A & B | CI & (A | B)", "S": "A ^ B ^ CI"}),
    ("osc_tfa_1", 24, "estimate: 16-device core and two output buffers",
     ["A", "B", "CI"], {"CO": "A & B | CI & (A | B)", "S": "A ^ B ^ CI"}),
    ("osc_xor3_1", 20, "estimate: two sg13g2_xor2_1",
     ["A", "B", "C"], {"X": "A ^ B ^ C"}),
]

# data inputs, and what a clock edge stores from them (None keeps Q)
SEQUENTIAL = [
    ("osc_dfrq_1", 32, "sg13g2_dfrbpq_1", ["D"], lambda v: v["D"]),
    ("osc_sdfrq_1", 42, "sg13g2_sdfrbpq_1", ["D", "SI", "SE"], lambda v: v["SI"] if v["SE"] else v["D"]),
    ("osc_sdfreq_1", 50, "estimate: sg13g2_sdfrbpq_1 and a data-enable mux",
     ["D", "DE", "SI", "SE"], lambda v: v["SI"] if v["SE"] else (v["D"] if v["DE"] else None)),
    ("osc_dfsq_1", 32, "sg13g2_dfrbpq_1", ["D"], lambda v: v["D"]),
    ("osc_dfrq_2", 32, "sg13g2_dfrbpq_2", ["D"], lambda v: v["D"]),
]


def evaluate(expression, values):
    if not re.fullmatch(r"[A-Z0-9_ &|^()]+", expression):
        raise InputError(f"function {expression!r} has more than & | ^ and names")
    return eval(expression, {"__builtins__": {}}, dict(values)) & 1


def toggles(inputs, functions, legal=None):
    """(input, side state) pairs in which the input switches some output, as oscell char counts them."""
    count = 0
    for index, name in enumerate(inputs):
        for bits in itertools.product([0, 1], repeat=len(inputs)):
            if bits[index]:
                continue
            low = dict(zip(inputs, bits))
            high = low | {name: 1}
            if legal and not (evaluate(legal, low) and evaluate(legal, high)):
                continue
            if any(evaluate(f, low) != evaluate(f, high) for f in functions.values()):
                count += 1
    return count


def combinational_transients(inputs, functions):
    # every toggle rises and falls at every grid point, the states that are not kept for the state check
    return 2 * POINTS * toggles(inputs, functions)


def sequential_transients(data, stores):
    """CLK to Q in every data state that stores a value, the asynchronous pin's edge in every state
    of the clock and data, and setup, hold, recovery, removal and pulse width by bisection."""
    storing = 0
    for bits in itertools.product([0, 1], repeat=len(data)):
        if stores(dict(zip(data, bits))) is not None:
            storing += 1
    clock_to_q = POINTS * storing
    asynchronous = POINTS * 2 ** (len(data) + 1)
    bisection = CONSTRAINT_POINTS * BISECTION_STEPS
    setup_hold = len(data) * 2 * 2 * bisection  # each data input rising and falling
    recovery_removal = 2 * bisection
    pulse_width = 3 * bisection  # clock high, clock low, the asynchronous pin asserted
    return clock_to_q + asynchronous + setup_hold + recovery_removal + pulse_width


def cells_to_come():
    rows = []
    for name, devices, source, inputs, functions in COMBINATIONAL:
        rows.append((name, devices, source, combinational_transients(inputs, functions)))
    for name, devices, source, data, stores in SEQUENTIAL:
        rows.append((name, devices, source, sequential_transients(data, stores)))
    return rows


# THE MEASURED RUN

def read_log(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"missing file {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path} can't be read: {error}")

    steps = {}
    for line in text.splitlines():
        match = re.fullmatch(r"time (.+): (\d+) s", line.strip())
        if match:
            steps[match.group(1)] = steps.get(match.group(1), 0) + int(match.group(2))
    seconds, measured = {}, set()
    for corner in CORNERS:
        prefix = f"counts {MEASURED} {corner}: "
        lines = [line for line in text.splitlines() if line.startswith(prefix)]
        if len(lines) != 1:
            raise InputError(f"{path}: {len(lines)} counts lines of {MEASURED} at {corner}")
        words = lines[0][len(prefix):].split()
        counts = dict(zip(words[::2], words[1::2]))
        try:
            transients, spent = int(counts["transients"]), float(counts["seconds"])
        except (KeyError, ValueError):
            raise InputError(f"{path}: counts line without transients and seconds: {lines[0]!r}")
        if transients <= 0 or not spent > 0:
            raise InputError(f"{path}: {transients} transients in {spent} s at {corner}")
        seconds[corner] = spent / transients
        measured.add(transients)
    if len(measured) != 1:
        raise InputError(f"{path}: {MEASURED} has {sorted(measured)} transients at its corners")
    faults = re.findall(r"^\S+\s+faults\s+.*?(\d+) s$", text, re.MULTILINE)
    if len(faults) != 1:
        raise InputError(f"{path}: {len(faults)} faults lines of signoff run")
    steps["signoff faults"] = int(faults[0])
    return steps, seconds, measured.pop()


# PROJECTION

def project(log):
    steps, seconds, measured = read_log(log)

    def get(name):
        if name not in steps:
            raise InputError(f"{log}: no 'time {name}' line")
        return steps[name]

    fixed = {
        "apt packages, cargo fetch": get("apt packages") + get("cargo fetch"),
        "cargo build": get("cargo build"),
        "cargo test": get("cargo test"),
        "pytest, proofs, back ends, FO4 compare": get("pytest") + get("proofs") + get("backends") + get("fo4 compare"),
    }
    # make -j2 runs the build steps two at a time, so half their sum is wall time
    layout = sum(get(f"{name} {MEASURED}") for name in ["solve", "write", "extract"])
    benches = sum(get(f"{name} bench") for name in ["fo4", "fo4_kit", "fo4_lumped"])
    signoff = get("signoff cells") - get("signoff faults")

    rows = []
    for name, devices, source, transients in [(MEASURED, MEASURED_DEVICES, "cells/osc_pg_1/osc_pg_1.cdl (built)", None)] + cells_to_come():
        scale = devices / MEASURED_DEVICES
        if transients is None:
            transients = measured
            char = sum(get(f"char {MEASURED} {corner}") for corner in CORNERS) / 2
        else:
            char = sum(transients * seconds[corner] for corner in CORNERS) * scale / 2
        rows.append((name, devices, source, transients, char, (layout + benches) / 2, signoff * scale))
    faults = get("signoff faults") * (1 + FAULTS_TO_COME)
    block = 60 * sum(BLOCK_MINUTES.values())
    total = sum(fixed.values()) + sum(sum(row[4:]) for row in rows) + faults + block
    return fixed, rows, faults, block, total, seconds


def cla4_toggles():
    _, _, _, inputs, functions = COMBINATIONAL[0]
    return toggles(inputs, functions), toggles(inputs, functions, CLA4_LEGAL)


def table(fixed, rows, faults, block, total, seconds, run):
    def row(cells):
        return [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]

    out = [f"Written by ``scripts/ci_projection.py`` from the log of ``.ci/run`` {run}.", ""]
    out += [".. list-table::", "   :header-rows: 1", "   :widths: 16 8 30 10 10 10 10", ""]
    out += row(["Cell", "Devices", "Device count from", "Transients a corner", "Characterisation (s)",
                "Layout steps and FO4 benches (s)", "signoff run (s)"])
    for name, devices, source, transients, char, benches, signoff in rows:
        out += row([name, str(devices), source, f"{transients:,}", f"{char:,.0f}", f"{benches:,.0f}", f"{signoff:,.0f}"])
    out += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 60 20", ""]
    out += row(["Part", "Time (s)"])
    for name, value in fixed.items():
        out += row([name, f"{value:,}"])
    out += row(["cells, as above", f"{sum(sum(item[4:]) for item in rows):,.0f}"])
    out += row([f"fault builds, today's and {FAULTS_TO_COME} to come", f"{faults:,}"])
    out += row(["block flow and its signoff run, the plan's lines", f"{block:,}"])
    out += row(["total", f"{total:,.0f} ({total / 60:,.0f} min)"])
    cla4 = sum(next(item for item in rows if item[0] == "osc_cla4_1")[4:])
    out += row(["total without osc_cla4_1", f"{total - cla4:,.0f} ({(total - cla4) / 60:,.0f} min)"])
    rates = ", ".join(f"{corner} {1000 * value:.0f} ms" for corner, value in seconds.items())
    every, legal = cla4_toggles()
    out += ["", f"Seconds a transient of {MEASURED} in that run: {rates}. osc_cla4_1 has {every:,} toggles, "
            f"and {legal:,} where G and P of a bit are never high together."]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="CI time of the whole library from a log of .ci/run")
    parser.add_argument("log", help="output of .ci/run with one cell")
    parser.add_argument("--run", default="", help="words that name the run, for the first line")
    arguments = parser.parse_args()
    try:
        print(table(*project(arguments.log), arguments.run or f"in {arguments.log}"))
    except InputError as error:
        print(f"ci projection: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
