import csv
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "benches" / "fo4_compare.py"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
SPREAD_ARC = {"osc_pg_1_g_rise": 125.0, "osc_pg_1_g_fall": 102.5}  # 18 % apart
CLOSE_ARC = {"fo4_inv_rise": 42.8, "fo4_inv_fall": 40.3}  # 6 % apart


def write_config(directory, rows, corners=CORNERS, twice=False, lumped_at=None, kit_rows=()):
    lines = []
    for corner in corners + (corners if twice else []):
        lines += ["[[corner]]", f'name = "{corner}"', ""]
    for row in rows:
        bench = "fo4_kit" if row in kit_rows else "fo4"
        lines += ["[[spec]]", f'name = "{row}"', f'figure = "{bench}.{row}_ps"', 'unit = "ps"', "stretch = true", ""]
        lines += ["[[spec]]", f'name = "lumped_{row}"', f'figure = "fo4_lumped.lumped_{row}_ps"', 'unit = "ps"',
                  "stretch = true"]
        if lumped_at is not None:
            lines += [f"corners = {lumped_at!r}".replace("'", '"'), 'reason = "one corner"']
        lines += [""]
    path = directory / "config.toml"
    path.write_text("\n".join(lines))
    return path


def write_values(path, values, corners=CORNERS, prefix=""):
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, value in values.items():
            for corner in corners:
                writer.writerow([prefix + row, corner, f"{value:.7g}", "ps", "layout"])
    return path


def run(directory, delays, lumped, corners=CORNERS, lumped_corners=CORNERS):
    config = write_config(directory, delays)
    fo4 = write_values(directory / "fo4.csv", delays, corners)
    lumped_path = write_values(directory / "fo4_lumped.csv", lumped, lumped_corners, prefix="lumped_")
    return compare(config, fo4, lumped_path)


def compare(config, fo4, lumped):
    command = [sys.executable, str(SCRIPT), "--config", str(config), str(fo4), str(lumped)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60, cwd=REPO)


def assert_passed(result):
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "fo4 compare: PASS"
    assert result.stderr == ""


def assert_failed(result, reason):
    assert result.returncode != 0
    assert result.stdout.splitlines()[-1] == "fo4 compare: FAIL"
    assert reason in result.stderr
    assert "Traceback" not in result.stderr


def scaled(delays, factor, row=None):
    return {name: value * (factor if row in (None, name) else 1) for name, value in delays.items()}


# AGREEMENT

def test_corner_named_twice_is_compared_once(tmp_path):
    delays = {**SPREAD_ARC, **CLOSE_ARC}
    config = write_config(tmp_path, delays, twice=True)
    fo4 = write_values(tmp_path / "fo4.csv", delays)
    lumped = write_values(tmp_path / "fo4_lumped.csv", delays, prefix="lumped_")
    result = compare(config, fo4, lumped)
    assert_passed(result)
    assert len(result.stdout.splitlines()) == len(delays) * len(CORNERS) + 1

def test_pass(tmp_path):
    delays = SPREAD_ARC | CLOSE_ARC
    result = run(tmp_path, delays, scaled(delays, 0.99))
    assert_passed(result)
    lines = result.stdout.splitlines()
    assert len(lines) == len(CORNERS) * len(delays) + 1
    assert "slow_1p08V_125C fo4_inv_fall: 40.30 ps, lumped 39.90 ps, -1.00 % ok" in lines


@pytest.mark.parametrize("factor, passes", [
    (1.0301, False), (0.9699, False), (1.0299, True), (0.9701, True)])
@pytest.mark.parametrize("row", ["osc_pg_1_g_rise", "fo4_inv_fall"])
def test_three_percent(tmp_path, row, factor, passes):
    delays = SPREAD_ARC | CLOSE_ARC
    result = run(tmp_path, delays, scaled(delays, factor, row))
    if passes:
        assert_passed(result)
    else:
        assert_failed(result, f"{CORNERS[0]} {row} is")
        assert result.stdout.count("FAIL") == len(CORNERS) + 1


# EDGES

@pytest.mark.parametrize("rise, fall", [(125.0, 102.5), (102.5, 125.0)])
def test_exchanged_edges_fail(tmp_path, rise, fall):
    delays = {"osc_pg_1_g_rise": rise, "osc_pg_1_g_fall": fall} | CLOSE_ARC
    lumped = delays | {"osc_pg_1_g_rise": fall, "osc_pg_1_g_fall": rise}
    result = run(tmp_path, delays, lumped)
    assert_failed(result, "osc_pg_1_g_rise is")
    assert "osc_pg_1_g_fall is" in result.stderr


@pytest.mark.parametrize("rise, fall, passes", [
    (100.0, 91.0, False), (91.0, 100.0, False), (100.0, 90.5, False), (90.5, 100.0, False),
    (100.0, 89.0, True), (89.0, 100.0, True)])
def test_rise_and_fall_apart(tmp_path, rise, fall, passes):
    delays = {"osc_pg_1_p_rise": rise, "osc_pg_1_p_fall": fall} | CLOSE_ARC
    result = run(tmp_path, delays, delays)
    if passes:
        assert_passed(result)
    else:
        assert_failed(result, "no arc has rise and fall more than 10 % apart")


# BROKEN INPUTS

@pytest.mark.parametrize("missing", ["fo4.csv", "fo4_lumped.csv", "config.toml"])
def test_missing_file(tmp_path, missing):
    delays = SPREAD_ARC | CLOSE_ARC
    config = write_config(tmp_path, delays)
    fo4 = write_values(tmp_path / "fo4.csv", delays)
    lumped = write_values(tmp_path / "fo4_lumped.csv", delays, prefix="lumped_")
    (tmp_path / missing).unlink()
    result = compare(config, fo4, lumped)
    assert_failed(result, f"missing file {tmp_path / missing}")


@pytest.mark.parametrize("line, reason", [
    ("fo4_inv_rise,typ_1p20V_25C,42.8,ps", "garbled line"),
    ("fo4_inv_rise,typ_1p20V_25C,42.8,ps,layout,extra", "garbled line"),
    ("fo4_inv_rise,typ_1p20V_25C,,ps,layout", "has no number"),
    ("fo4_inv_rise,typ_1p20V_25C,4x.8,ps,layout", "has no number"),
    ("fo4_inv_rise,typ_1p20V_25C,nan,ps,layout", "is nan"),
    ("fo4_inv_rise,typ_1p20V_25C,42.8,ps,layout", "given twice")])
@pytest.mark.parametrize("damaged", ["fo4.csv", "fo4_lumped.csv"])
def test_garbled_line(tmp_path, damaged, line, reason):
    delays = SPREAD_ARC | CLOSE_ARC
    config = write_config(tmp_path, delays)
    fo4 = write_values(tmp_path / "fo4.csv", delays)
    lumped = write_values(tmp_path / "fo4_lumped.csv", delays, prefix="lumped_")
    if damaged == "fo4_lumped.csv":
        line = "lumped_" + line
    with (tmp_path / damaged).open("a", newline="") as stream:
        stream.write(line + "\r\n")
    result = compare(config, fo4, lumped)
    assert_failed(result, f"{tmp_path / damaged}:")
    assert reason in result.stderr
    assert len(result.stderr.splitlines()) == 1


def test_wrong_header(tmp_path):
    delays = SPREAD_ARC | CLOSE_ARC
    config = write_config(tmp_path, delays)
    fo4 = write_values(tmp_path / "fo4.csv", delays)
    lumped = write_values(tmp_path / "fo4_lumped.csv", delays, prefix="lumped_")
    fo4.write_text(fo4.read_text().replace("row,where", "name,corner"))
    assert_failed(compare(config, fo4, lumped), "the header is not")


@pytest.mark.parametrize("side", ["fo4", "lumped"])
def test_missing_corner(tmp_path, side):
    delays = SPREAD_ARC | CLOSE_ARC
    if side == "fo4":
        result = run(tmp_path, delays, delays, corners=CORNERS[:1])
        assert_failed(result, f"{tmp_path / 'fo4.csv'}: no osc_pg_1_g_rise at {CORNERS[1]}")
    else:
        result = run(tmp_path, delays, delays, lumped_corners=CORNERS[1:])
        assert_failed(result, f"{tmp_path / 'fo4_lumped.csv'}: no lumped_osc_pg_1_g_rise at {CORNERS[0]}")


@pytest.mark.parametrize("side", ["fo4", "lumped"])
def test_missing_figure(tmp_path, side):
    delays = SPREAD_ARC | CLOSE_ARC
    short = {name: value for name, value in delays.items() if name != "fo4_inv_fall"}
    config = write_config(tmp_path, delays)
    fo4 = write_values(tmp_path / "fo4.csv", short if side == "fo4" else delays)
    lumped = write_values(tmp_path / "fo4_lumped.csv", short if side == "lumped" else delays, prefix="lumped_")
    assert_failed(compare(config, fo4, lumped), f"fo4_inv_fall at {CORNERS[0]}")


def test_config_without_corner(tmp_path):
    delays = SPREAD_ARC | CLOSE_ARC
    config = write_config(tmp_path, delays, corners=[])
    fo4 = write_values(tmp_path / "fo4.csv", delays)
    lumped = write_values(tmp_path / "fo4_lumped.csv", delays, prefix="lumped_")
    assert_failed(compare(config, fo4, lumped), "names no corner")


# LUMPED RUN AT ONE CORNER

def one_corner(directory, delays, lumped, lumped_at=CORNERS[:1], kit_rows=()):
    config = write_config(directory, delays, lumped_at=lumped_at, kit_rows=kit_rows)
    fo4 = write_values(directory / "fo4.csv", delays)
    lumped_path = write_values(directory / "fo4_lumped.csv", lumped, lumped_at, prefix="lumped_")
    return compare(config, fo4, lumped_path)


def test_lumped_run_at_the_corner_that_its_rows_name(tmp_path):
    delays = SPREAD_ARC | CLOSE_ARC
    result = one_corner(tmp_path, delays, scaled(delays, 0.99))
    assert_passed(result)
    assert len(result.stdout.splitlines()) == len(delays) + 1
    assert all(line.startswith(CORNERS[0]) for line in result.stdout.splitlines()[:-1])


@pytest.mark.parametrize("factor, passes", [(1.0301, False), (0.9699, False), (1.0299, True), (0.9701, True)])
def test_three_percent_at_one_corner(tmp_path, factor, passes):
    delays = SPREAD_ARC | CLOSE_ARC
    result = one_corner(tmp_path, delays, scaled(delays, factor, "fo4_inv_rise"))
    if passes:
        assert_passed(result)
    else:
        assert_failed(result, f"{CORNERS[0]} fo4_inv_rise is")


def test_kit_bench_rows_are_compared(tmp_path):
    delays = SPREAD_ARC | CLOSE_ARC
    result = one_corner(tmp_path, delays, scaled(delays, 1.0301, "fo4_inv_fall"), kit_rows=tuple(CLOSE_ARC))
    assert_failed(result, f"{CORNERS[0]} fo4_inv_fall is")


def test_spread_is_needed_at_the_lumped_corner(tmp_path):
    delays = {"osc_pg_1_p_rise": 100.0, "osc_pg_1_p_fall": 95.0} | CLOSE_ARC
    assert_failed(one_corner(tmp_path, delays, delays), f"{CORNERS[0]}: no arc has rise and fall")


def test_lumped_value_missing_at_its_corner(tmp_path):
    delays = SPREAD_ARC | CLOSE_ARC
    result = one_corner(tmp_path, delays, delays, lumped_at=CORNERS[1:])
    assert_passed(result)
    config = write_config(tmp_path, delays, lumped_at=CORNERS[1:])
    fo4 = write_values(tmp_path / "fo4.csv", delays)
    lumped = write_values(tmp_path / "fo4_lumped.csv", delays, CORNERS[:1], prefix="lumped_")
    assert_failed(compare(config, fo4, lumped), f"no lumped_osc_pg_1_g_rise at {CORNERS[1]}")


@pytest.mark.parametrize("lumped_at, reason", [
    (["fast_1p32V_m40C"], "corner fast_1p32V_m40C is not a corner of the configuration"),
    ([], "corners is not a list of corner names")])
def test_lumped_corners_that_are_not_corners_fail(tmp_path, lumped_at, reason):
    delays = SPREAD_ARC | CLOSE_ARC
    config = write_config(tmp_path, delays, lumped_at=lumped_at)
    fo4 = write_values(tmp_path / "fo4.csv", delays)
    lumped = write_values(tmp_path / "fo4_lumped.csv", delays, prefix="lumped_")
    assert_failed(compare(config, fo4, lumped), reason)
