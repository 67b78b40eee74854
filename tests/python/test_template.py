import os
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "scripts" / "measure_template.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_GDS = LIBRARY / "gds" / "sg13g2_stdcell.gds"
KIT_LEF = LIBRARY / "lef" / "sg13g2_stdcell.lef"

pytestmark = pytest.mark.skipif(
    not KIT_GDS.is_file(), reason="PDK_ROOT does not hold the sg13g2_stdcell library")


def run(output, *options):
    command = [PYTHON, str(SCRIPT), "-o", str(output), *map(str, options)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def assert_failed(result, output):
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not output.exists()
    assert not list(output.parent.glob(f".{output.name}*"))


@pytest.fixture(scope="module")
def kit_template(tmp_path_factory):
    output = tmp_path_factory.mktemp("kit") / "template.toml"
    result = run(output)
    assert result.returncode == 0, result.stderr
    return output


# KIT

def test_kit_values(kit_template):
    template = tomllib.loads(kit_template.read_text())
    assert template["rails"]["width"] == 0.44
    assert template["nwell"]["bottom"] == 1.75
    assert template["psd"]["pmos_bottom"] == 1.76
    assert "sg13g2_dfrbp_1" in template["differ"]


def test_first_line_names_script(kit_template):
    first = kit_template.read_text().splitlines()[0]
    assert first.startswith("#")
    assert "scripts/measure_template.py" in first


# BROKEN INPUTS

@pytest.mark.parametrize("damage", ["random", "truncated"])
def test_garbled_gds(tmp_path, damage):
    gds = tmp_path / "garbled.gds"
    if damage == "random":
        gds.write_bytes(random.Random(13).randbytes(65536))
    else:
        data = KIT_GDS.read_bytes()
        gds.write_bytes(data[: len(data) // 2])
    output = tmp_path / "template.toml"

    result = run(output, "--gds", gds)
    assert_failed(result, output)
    assert "GDS" in result.stderr


def test_reference_cell_disagrees(tmp_path):
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    nwell = layout.find_layer(31, 0)
    layout.cell("sg13g2_nand2_1").shapes(nwell).transform(db.DTrans(0, -0.05))
    gds = tmp_path / "moved_nwell.gds"
    layout.write(str(gds))
    output = tmp_path / "template.toml"

    result = run(output, "--gds", gds)
    assert_failed(result, output)
    named = [line for line in result.stderr.splitlines()
             if "sg13g2_nand2_1" in line and "nwell" in line]
    assert named, result.stderr


def test_lef_without_site(tmp_path):
    text = KIT_LEF.read_text()
    lef = tmp_path / "no_site.lef"
    lef.write_text(re.sub(r"^SITE\s+CoreSite\b.*?^END\s+CoreSite\s*$", "", text,
                          count=1, flags=re.DOTALL | re.MULTILINE))
    output = tmp_path / "template.toml"

    result = run(output, "--lef", lef)
    assert_failed(result, output)
    assert "CoreSite" in result.stderr
