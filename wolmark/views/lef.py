"""LEF macros read back from the cell GDS, the site LEF and the routing tracks."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from wolmark import schematic, template

MODULE = "wolmark.views.lef"
REPOSITORY = Path(__file__).resolve().parents[2]
HEADER = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
OBS_LAYERS = ("Metal1", "Via1", "Metal2")
TRACK_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
DIRECTIONS = {
    "input": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    "inout": ("INOUT", "SIGNAL"),
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
}
CLASSES = (
    ("HTAP", "CORE WELLTAP"),
    ("FILL", "CORE SPACER"),
    ("TIEHI", "CORE TIEHIGH"),
    ("TIELO", "CORE TIELOW"),
)


class LefError(ValueError):
    pass


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def source_name(path):
    try:
        return Path(path).resolve().relative_to(REPOSITORY).as_posix()
    except ValueError:
        return str(path)


def macro_class(name):
    for prefix, lef_class in CLASSES:
        if name.startswith(prefix):
            return lef_class
    return "CORE"


class Geometry:
    def __init__(self, gds_path, cell_name):
        path = Path(gds_path)
        if not path.is_file():
            raise LefError(f"{path}: no such GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            first_line = str(error).splitlines()[0] if str(error) else "unreadable"
            raise LefError(f"{path}: cannot read GDS ({first_line})") from None
        tops = [cell for cell in self.layout.top_cells() if cell.name == cell_name]
        if not tops:
            raise LefError(f"{path}: no top cell named {cell_name}")
        self.top = tops[0]
        self.dbu = self.layout.dbu

    def index(self, name):
        layer, datatype = template.LAYERS[name]
        return self.layout.find_layer(layer, datatype)

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, name):
        index = self.index(name)
        if index is None:
            return []
        return list(db.Texts(self.top.begin_shapes_rec(index)).each())

    def microns(self, value):
        microns = value * self.dbu
        if abs(microns * 1000 - round(microns * 1000)) > 1e-6:
            raise LefError(f"{self.top.name}: coordinate {microns} um is off the 1 nm grid")
        return number(microns)

    def where(self, shape):
        box = shape.bbox()
        corners = (box.left, box.bottom, box.right, box.top)
        return "(" + " ".join(self.microns(value) for value in corners) + ")"

    def rects(self, polygon):
        slabs = []
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"{self.top.name}: shape at {self.where(polygon)} is not rectilinear")
            box = piece.bbox()
            slabs.append([box.left, box.right, box.bottom, box.top])

        # Stacked slabs of one width are joined again, to avoid slivers a few nm tall in the pins.
        joined = []
        for slab in sorted(slabs):
            last = joined[-1] if joined else None
            if last and last[:2] == slab[:2] and last[3] == slab[2]:
                last[3] = slab[3]
            else:
                joined.append(slab)
        return [(bottom, left, top, right) for left, right, bottom, top in joined]

    def rect_lines(self, polygons, indent):
        rects = sorted(rect for polygon in polygons for rect in self.rects(polygon))
        return [
            f"{indent}RECT {' '.join(self.microns(value) for value in (left, bottom, right, top))} ;"
            for bottom, left, top, right in rects
        ]


def outline(geometry):
    boundary = geometry.region("prBoundary")
    name = geometry.top.name
    if boundary.is_empty():
        raise LefError(f"{name}: no prBoundary")
    if boundary.count() != 1 or not next(iter(boundary.each())).is_box():
        raise LefError(f"{name}: prBoundary is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: prBoundary starts at {geometry.where(box)}, not at 0 0")

    width = float(geometry.microns(box.width()))
    height = float(geometry.microns(box.height()))
    try:
        template.check_width(width)
    except ValueError as error:
        raise LefError(f"{name}: {error}") from None
    if abs(height - template.ROW_HEIGHT) > 1e-6:
        raise LefError(f"{name}: height {number(height)} um is not the row height {number(template.ROW_HEIGHT)} um")
    return width, height


def pin_polygons(cell, geometry):
    metal = list(geometry.region("Metal1").each())

    # labels onto merged Metal1
    nets = {}
    for text in geometry.texts("Metal1.text"):
        point = text.position()
        where = f"({geometry.microns(point.x)} {geometry.microns(point.y)})"
        hits = [index for index, polygon in enumerate(metal) if polygon.inside(point)]
        if not hits:
            raise LefError(f"{cell.name}: label {text.string} at {where} is not on Metal1")
        if text.string not in cell.nets():
            raise LefError(f"{cell.name}: label {text.string} at {where} names no port or net")
        for index in hits:
            nets.setdefault(index, set()).add(text.string)

    for index, names in nets.items():
        if len(names) > 1:
            raise LefError(f"{cell.name}: labels {' and '.join(sorted(names))} on one Metal1 shape "
                           f"at {geometry.where(metal[index])}")
    # labelled internal nets (a series node, say) keep their name in extraction but are no pins
    owner = {index: name for index, names in nets.items() if (name := names.pop()) in cell.port_names}

    for port in cell.port_names:
        if port not in owner.values():
            raise LefError(f"{cell.name}: port {port} has no label on Metal1")

    # pin shapes against their net's metal
    for pin in geometry.region("Metal1.pin").each():
        shape = db.Region(pin)
        touched = [index for index in owner if not (shape & db.Region(metal[index])).is_empty()]
        if not touched:
            raise LefError(f"{cell.name}: Metal1.pin shape at {geometry.where(pin)} has no label")
        names = sorted({owner[index] for index in touched})
        if len(touched) > 1 or not (shape - db.Region(metal[touched[0]])).is_empty():
            raise LefError(f"{cell.name}: Metal1.pin shape at {geometry.where(pin)} lies off "
                           f"the Metal1 of {' and '.join(names)} (a pin shape off its net's metal)")

    pins = {port: [metal[index] for index in owner if owner[index] == port] for port in cell.port_names}
    obstructions = [polygon for index, polygon in enumerate(metal) if index not in owner]
    return pins, obstructions


def write_lef(cell, gds_path):
    if not isinstance(cell, schematic.Cell):
        raise TypeError(f"expected a schematic Cell, got {type(cell).__name__}")
    geometry = Geometry(gds_path, cell.name)
    width, height = outline(geometry)
    pins, metal_obstructions = pin_polygons(cell, geometry)

    lines = [f"# Generated by {MODULE} from {source_name(gds_path)}; do not edit"] + HEADER + [
        "",
        f"MACRO {cell.name}",
        f"  CLASS {macro_class(cell.name)} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE_NAME} ;",
    ]

    # pins
    for port, direction in cell.ports:
        lef_direction, use = DIRECTIONS[direction]
        lines += [f"  PIN {port}", f"    DIRECTION {lef_direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += geometry.rect_lines(pins[port], "        ")
        lines += ["    END", f"  END {port}"]

    # obstructions
    obstructions = {"Metal1": metal_obstructions}
    for layer in OBS_LAYERS[1:]:
        obstructions[layer] = list(geometry.region(layer).each())
    if any(obstructions.values()):
        lines.append("  OBS")
        for layer in OBS_LAYERS:
            if obstructions[layer]:
                lines.append(f"    LAYER {layer} ;")
                lines += geometry.rect_lines(obstructions[layer], "      ")
        lines.append("  END")

    lines += [f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_site_lef():
    lines = [f"# Generated by {MODULE} from wolmark/template.py; do not edit"] + HEADER + [
        "",
        f"SITE {template.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {number(template.SITE_WIDTH)} BY {number(template.ROW_HEIGHT)} ;",
        f"END {template.SITE_NAME}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def write_tracks():
    # every layer gets both grids, so a wire of either direction stays on the site centres and Metal1 tracks
    lines = [f"# Generated by {MODULE} from wolmark/template.py; do not edit"]
    for layer in TRACK_LAYERS:
        lines.append(f"{layer} X {number(template.METAL2_OFFSET)} {number(template.METAL2_PITCH)}")
        lines.append(f"{layer} Y {number(template.METAL1_OFFSET)} {number(template.METAL1_PITCH)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", default="build/gds", type=Path)
    parser.add_argument("--out", default="lef", type=Path)
    parser.add_argument("--cells", dest="folder", default=schematic.CELL_DIR, type=Path,
                        help="folder of the schematics")
    args = parser.parse_args(argv)

    # every macro is built before any file is written, so a failure leaves lef/ as it was
    try:
        written = {"wolmark_site.lef": write_site_lef(), "wolmark_tracks.info": write_tracks()}
        for name in args.cells:
            written[f"{name}.lef"] = write_lef(schematic.load(name, args.folder), args.gds / f"{name}.gds")
    except Exception as error:
        print(f"{MODULE}: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for file_name, text in written.items():
        (args.out / file_name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
