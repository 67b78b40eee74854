import argparse
import json
import os
import re
import shlex
import sys
import tempfile
from collections import Counter
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
SITE = "CoreSite"
LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell"

# buf_1, xnor2_1 (pSD side), o21ai_1 (NWell side) and a21oi_1 (one VDD tap contact)
# are drive-1 gates too, but they differ from the rest, so they are measured
# and listed instead.
REFERENCE_CELLS = [
    "sg13g2_inv_1",
    "sg13g2_nand2_1",
    "sg13g2_nand3_1",
    "sg13g2_nand4_1",
    "sg13g2_nor2_1",
    "sg13g2_nor3_1",
    "sg13g2_nor4_1",
    "sg13g2_and2_1",
    "sg13g2_and3_1",
    "sg13g2_and4_1",
    "sg13g2_or2_1",
    "sg13g2_or3_1",
    "sg13g2_or4_1",
    "sg13g2_xor2_1",
    "sg13g2_a21o_1",
    "sg13g2_a22oi_1",
    "sg13g2_a221oi_1",
    "sg13g2_nand2b_1",
    "sg13g2_mux2_1",
]

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
PRBOUNDARY = (189, 4)

# Template sections in output order. The measured keys carry the same names.
SECTIONS = {
    "row": ["height"],
    "rails": ["width"],
    "nwell": ["bottom", "top", "side_overhang"],
    "psd": ["pmos_bottom", "pmos_top", "tap_bottom", "tap_top", "side_overhang"],
    "tap": [
        "vss_bottom", "vss_top", "vdd_bottom", "vdd_top", "side_inset",
        "contact_size", "contact_pitch", "contact_first",
    ],
}


class MeasureError(Exception):
    pass


def um(nm):
    text = f"{nm / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


# LEF PARSING

def lef_tokens(path):
    text = Path(path).read_text(errors="replace")
    text = re.sub(r"#[^\n]*", "", text)
    return text.split()


def lef_block(tokens, keyword, name):
    # A definition is "KEYWORD name <statements> END name". Macros and vias
    # also say "SITE CoreSite ;" or "LAYER Metal1 ;", which are references.
    for index in range(len(tokens) - 2):
        if (tokens[index] == keyword and tokens[index + 1] == name
                and tokens[index + 2] != ";"):
            for end in range(index + 2, len(tokens) - 1):
                if tokens[end] == "END" and tokens[end + 1] == name:
                    return tokens[index + 2:end]
            return None
    return None


def lef_statement(block, keyword):
    for index, token in enumerate(block):
        if token == keyword:
            values = []
            for value in block[index + 1:]:
                if value == ";":
                    return values
                values.append(value)
    return None


def to_nm(text, what):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise MeasureError(f"{what}: '{text}' is not a number") from None


def read_site(path):
    block = lef_block(lef_tokens(path), "SITE", SITE)
    if block is None:
        raise MeasureError(f"{path}: no SITE {SITE} definition")
    size = lef_statement(block, "SIZE")
    if size is None or len(size) != 3 or size[1] != "BY":
        raise MeasureError(f"{path}: SITE {SITE} has no SIZE w BY h")
    return {
        "width": to_nm(size[0], f"{path}: SITE {SITE} width"),
        "height": to_nm(size[2], f"{path}: SITE {SITE} height"),
    }


def read_tracks(path):
    tokens = lef_tokens(path)
    tracks = {}
    for layer in ("Metal1", "Metal2"):
        block = lef_block(tokens, "LAYER", layer)
        if block is None:
            raise MeasureError(f"{path}: no LAYER {layer} definition")
        direction = lef_statement(block, "DIRECTION")
        pitch = lef_statement(block, "PITCH")
        offset = lef_statement(block, "OFFSET")
        if not direction or direction[0] not in ("HORIZONTAL", "VERTICAL"):
            raise MeasureError(f"{path}: LAYER {layer} has no DIRECTION")
        if not pitch:
            raise MeasureError(f"{path}: LAYER {layer} has no PITCH")
        if not offset:
            raise MeasureError(f"{path}: LAYER {layer} has no OFFSET")

        # PITCH and OFFSET may give separate x and y values. Horizontal
        # tracks are stepped in y, so they take the second one.
        pick = 1 if direction[0] == "HORIZONTAL" else 0
        key = layer.lower()
        tracks[f"{key}_direction"] = direction[0]
        tracks[f"{key}_pitch"] = to_nm(pitch[min(pick, len(pitch) - 1)], f"{layer} PITCH")
        tracks[f"{key}_offset"] = to_nm(offset[min(pick, len(offset) - 1)], f"{layer} OFFSET")
    return tracks


# GDS MEASUREMENT

def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"cannot read GDS {path}: {error}") from None
    if layout.cells() == 0:
        raise MeasureError(f"GDS {path} contains no cells")
    return layout


def covered_band(region, left, right, y, low, high):
    """Vertical extent of the band around y that region covers from left to right."""
    gaps = db.Region(db.Box(left, low, right, high)) - region
    bottom, top = low, high
    for gap in gaps.each():
        box = gap.bbox()
        if box.bottom < y < box.top:
            return None
        if box.top <= y:
            bottom = max(bottom, box.top)
        else:
            top = min(top, box.bottom)
    return bottom, top


class Cell:
    def __init__(self, layout, cell):
        self.name = cell.name
        self.layout = layout
        self.cell = cell
        self.nm = layout.dbu * 1000
        self.values = {}
        self.problems = []

        boundary = self.region(PRBOUNDARY).bbox()
        self.has_boundary = not boundary.empty()
        if self.has_boundary:
            self.left = boundary.left
            self.bottom = boundary.bottom
            self.width = self.x(boundary.right)
            self.height = self.y(boundary.top)

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    # Cell coordinates in nm with the prBoundary corner at the origin
    def x(self, value):
        return round((value - self.left) * self.nm)

    def y(self, value):
        return round((value - self.bottom) * self.nm)

    def dbu_y(self, y_nm):
        return self.bottom + round(y_nm / self.nm)

    def dbu_x(self, x_nm):
        return self.left + round(x_nm / self.nm)

    def record(self, quantity, qualifier, value):
        self.values[(quantity, qualifier)] = value

    def problem(self, quantity, qualifier, text):
        self.problems.append(((quantity, qualifier), text))

    def measure(self, site):
        self.record("row.height", "", self.height)
        if self.width % site["width"]:
            self.problem("row.width", "", f"{um(self.width)} is not a multiple of the site width")

        self.measure_rails()
        self.measure_nwell()
        self.measure_psd()
        for rail, centre in (("vss", 0), ("vdd", self.height)):
            self.measure_tap(rail, centre)

    def row_line(self, y_nm, margin):
        return db.Region(db.Box(
            self.dbu_x(-margin), self.dbu_y(y_nm) - 1,
            self.dbu_x(self.width + margin), self.dbu_y(y_nm) + 1))

    def measure_rails(self):
        metal1 = self.region(METAL1)
        half = self.height // 2
        for rail, centre in (("vss", 0), ("vdd", self.height)):
            band = covered_band(
                metal1, self.dbu_x(0), self.dbu_x(self.width), self.dbu_y(centre),
                self.dbu_y(centre - half), self.dbu_y(centre + half))
            if band is None:
                self.problem("rails.width", rail, f"no full-width Metal1 at y={um(centre)}")
                continue
            bottom, top = self.y(band[0]), self.y(band[1])
            if bottom + top != 2 * centre:
                self.problem(
                    "rails.width", rail, f"Metal1 {um(bottom)}..{um(top)} "
                    f"is not centred on y={um(centre)}")
                continue
            self.record("rails.width", rail, top - bottom)

    def measure_nwell(self):
        nwell = self.region(NWELL)
        if nwell.is_empty():
            self.problem("nwell", "", "no NWell")
            return
        box = nwell.bbox()
        self.record("nwell.bottom", "", self.y(box.bottom))
        self.record("nwell.top", "", self.y(box.top))
        self.record("nwell.side_overhang", "left", -self.x(box.left))
        self.record("nwell.side_overhang", "right", self.x(box.right) - self.width)

    def measure_psd(self):
        psd = self.region(PSD)
        tap = psd.interacting(self.row_line(0, 0))
        pmos = (psd - tap).interacting(self.region(NWELL))
        if pmos.is_empty():
            self.problem("psd.pmos", "", "no pSD over the PMOS separate from the VSS tap")
        if tap.is_empty():
            self.problem("psd.tap", "", "no pSD across the VSS rail")
        for part, region in (("pmos", pmos), ("tap", tap)):
            if region.is_empty():
                continue
            box = region.bbox()
            self.record(f"psd.{part}_bottom", "", self.y(box.bottom))
            self.record(f"psd.{part}_top", "", self.y(box.top))
            self.record("psd.side_overhang", f"{part} left", -self.x(box.left))
            self.record("psd.side_overhang", f"{part} right", self.x(box.right) - self.width)

    def measure_tap(self, rail, centre):
        activ = self.region(ACTIV)

        # The tap strip often merges with a diffusion of the cell, so take
        # its extent along the rail centre line and then the band over which
        # Activ covers that whole extent.
        crossing = activ & self.row_line(centre, self.width)
        if crossing.is_empty():
            self.problem("tap", rail, f"no Activ at y={um(centre)}")
            return
        if crossing.count() > 1:
            self.problem("tap", rail, f"Activ at y={um(centre)} is broken into {crossing.count()} pieces")
            return
        left = crossing.bbox().left
        right = crossing.bbox().right
        half = self.height // 2
        band = covered_band(
            activ, left, right, self.dbu_y(centre),
            self.dbu_y(centre - half), self.dbu_y(centre + half))
        if band is None:
            self.problem("tap", rail, f"Activ does not cover its own extent at y={um(centre)}")
            return
        bottom, top = band
        self.record(f"tap.{rail}_bottom", "", self.y(bottom))
        self.record(f"tap.{rail}_top", "", self.y(top))
        self.record("tap.side_inset", f"{rail} left", self.x(left))
        self.record("tap.side_inset", f"{rail} right", self.width - self.x(right))

        strip = db.Region(db.Box(left, bottom, right, top))
        contacts = sorted(
            (polygon.bbox() for polygon in self.region(CONT).inside(strip).each()),
            key=lambda box: box.left)
        if not contacts:
            self.problem("tap.contact_size", rail, "no contacts in the tap")
            return
        sizes = {(box.width(), box.height()) for box in contacts}
        if len(sizes) > 1 or any(width != height for width, height in sizes):
            self.problem("tap.contact_size", rail, "contacts are not equal squares")
        else:
            self.record("tap.contact_size", rail, round(contacts[0].width() * self.nm))

        centres = [self.x(box.center().x) for box in contacts]
        self.record("tap.contact_first", rail, centres[0])
        pitches = sorted({second - first for first, second in zip(centres, centres[1:])})
        if not pitches:
            self.problem("tap.contact_pitch", rail, "single contact")
        elif len(pitches) > 1:
            listed = ", ".join(um(pitch) for pitch in pitches)
            self.problem("tap.contact_pitch", rail, f"uneven ({listed})")
        else:
            self.record("tap.contact_pitch", rail, pitches[0])


def label(key):
    quantity, qualifier = key
    return f"{quantity} {qualifier}".strip()


def rank(key):
    section, _, name = key[0].partition(".")
    sections = list(SECTIONS)
    keys = SECTIONS.get(section, [])
    return (
        sections.index(section) if section in sections else len(sections),
        keys.index(name) if name in keys else -1,
    )


# TEMPLATE

def build_template(cells, site):
    errors = []
    for order, cell in enumerate(cells):
        for key, text in cell.problems:
            errors.append((order, rank(key), f"{cell.name}: {label(key)}: {text}"))

    agreed = {}
    keys = sorted(dict.fromkeys(key for cell in cells for key in cell.values), key=rank)
    for key in keys:
        found = [(order, cell.name, cell.values[key])
                 for order, cell in enumerate(cells) if key in cell.values]
        common = Counter(value for _, _, value in found).most_common(1)[0][0]
        holder = next(name for _, name, value in found if value == common)
        for order, name, value in found:
            if value != common:
                errors.append((order, rank(key),
                               f"{name}: {label(key)} is {um(value)}, but {holder} has {um(common)}"))
        agreed[key] = common
    if errors:
        listed = "\n  ".join(text for *_, text in sorted(errors, key=lambda error: error[:2]))
        raise MeasureError(f"reference cells disagree:\n  {listed}")

    template = {}
    for (quantity, qualifier), value in agreed.items():
        if quantity in template and template[quantity] != value:
            raise MeasureError(
                f"reference cells give {quantity} both {um(template[quantity])} "
                f"and {um(value)} ({qualifier})")
        template[quantity] = value

    if template["row.height"] != site["height"]:
        raise MeasureError(
            f"row height {um(template['row.height'])} in the GDS does not match "
            f"SITE {SITE} height {um(site['height'])} in the LEF")
    return template


def differences(cell, template):
    found = [(key, f"{label(key)}: {text}") for key, text in cell.problems]
    for key, value in cell.values.items():
        if template.get(key[0]) != value:
            found.append((key, f"{label(key)} {um(value)}"))
    return [text for _, text in sorted(found, key=lambda entry: rank(entry[0]))]


# OUTPUT

def command_line():
    root = os.environ.get("PDK_ROOT", "")
    interpreter = "python3"
    python_exe = os.environ.get("PYTHON_EXE")
    if python_exe and os.path.realpath(python_exe) == os.path.realpath(sys.executable):
        interpreter = "$PYTHON_EXE"

    words = [interpreter]
    for argument in sys.argv:
        word = shlex.quote(argument)
        if root and root in argument:
            word = argument.replace(root.rstrip("/"), "$PDK_ROOT")
        words.append(word)
    return " ".join(words)


def toml_key(name):
    return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else json.dumps(name)


def render(template, site, tracks, differ):
    lines = [
        "# Generated by scripts/measure_template.py from the kit's sg13g2_stdcell GDS and LEF; do not edit.",
        f"# {command_line()}",
        "",
        "[source]",
        f'kit = "{KIT}"',
        "reference_cells = [",
    ]
    lines += [f'    "{name}",' for name in REFERENCE_CELLS]
    lines += [
        "]",
        "",
        "[row]",
        f'site = "{SITE}"',
        f"site_width = {um(site['width'])}",
    ]
    for section, keys in SECTIONS.items():
        if section != "row":
            lines += ["", f"[{section}]"]
        for key in keys:
            lines.append(f"{key} = {um(template[f'{section}.{key}'])}")

    lines += ["", "[tracks]"]
    for key, value in tracks.items():
        text = f'"{value}"' if key.endswith("_direction") else um(value)
        lines.append(f"{key} = {text}")

    lines += ["", "[differ]"]
    for name in sorted(differ):
        lines.append(f"{toml_key(name)} = {json.dumps('; '.join(differ[name]))}")
    return "\n".join(lines) + "\n"


def write_atomically(path, text):
    path = Path(path)
    handle = tempfile.NamedTemporaryFile(
        "w", dir=path.parent, prefix=f".{path.name}.", suffix=".tmp", delete=False)
    try:
        with handle:
            handle.write(text)
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise


# MAIN

def input_path(option, value, relative):
    if value is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MeasureError(f"PDK_ROOT is not set; set it or give {option}")
        value = os.path.join(root, LIBRARY, relative)
    if not os.path.isfile(value):
        raise MeasureError(f"{option}: file not found: {value}")
    return value


def main():
    parser = argparse.ArgumentParser(
        description="Measure the IHP SG13G2 standard-cell template from the kit's GDS and LEF.")
    parser.add_argument("--gds", help="standard-cell GDS (default: from $PDK_ROOT)")
    parser.add_argument("--lef", help="standard-cell LEF with SITE CoreSite (default: from $PDK_ROOT)")
    parser.add_argument("--tech-lef", help="technology LEF (default: from $PDK_ROOT)")
    parser.add_argument("-o", "--output", required=True, help="template TOML to write")
    args = parser.parse_args()

    try:
        gds = input_path("--gds", args.gds, "gds/sg13g2_stdcell.gds")
        lef = input_path("--lef", args.lef, "lef/sg13g2_stdcell.lef")
        tech_lef = input_path("--tech-lef", args.tech_lef, "lef/sg13g2_tech.lef")
        output = Path(args.output)
        if not output.parent.is_dir():
            raise MeasureError(f"output directory does not exist: {output.parent}")

        site = read_site(lef)
        tracks = read_tracks(tech_lef)
        layout = read_layout(gds)

        missing = [name for name in REFERENCE_CELLS if not layout.has_cell(name)]
        if missing:
            raise MeasureError(f"reference cells missing from {gds}: {', '.join(missing)}")

        cells = {}
        for cell in layout.each_cell():
            measured = Cell(layout, cell)
            if measured.has_boundary:
                measured.measure(site)
                cells[cell.name] = measured
            elif cell.name in REFERENCE_CELLS:
                raise MeasureError(f"reference cell {cell.name} has no prBoundary")

        template = build_template([cells[name] for name in REFERENCE_CELLS], site)

        differ = {}
        for name, cell in cells.items():
            if name not in REFERENCE_CELLS:
                found = differences(cell, template)
                if found:
                    differ[name] = found

        write_atomically(output, render(template, site, tracks, differ))
    except (MeasureError, OSError) as error:
        print(f"measure_template: error: {error}", file=sys.stderr)
        return 1

    print(f"measure_template: wrote {output} ({len(cells)} cells, {len(differ)} differ)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
