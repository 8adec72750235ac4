"""klayout.db fallback generator for cells that lclayout cannot draw clean."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import postpass  # noqa: E402
from postpass import box, layer  # noqa: E402
from wolmark import schematic, template as tp  # noqa: E402

CONT_HALF = tp.CONT_SIZE / 2
SD_REACH = CONT_HALF + tp.CONT_TO_GATE
SD_END = CONT_HALF + tp.ACTIV_OVER_CONT
PAD_HALF = CONT_HALF + tp.METAL1_ENDCAP
PIN_WIDTH = 0.26
WIRE_WIDTH = 0.20


def metal1_track(index):
    return tp.METAL1_OFFSET + index * tp.METAL1_PITCH


class Strip:
    """One diffusion strip of series devices, gates contacted on the inner side."""

    def __init__(self, devices, first_column, inner, facing):
        self.devices = devices
        self.inner = inner
        self.facing = facing
        self.columns = [first_column]
        self.gates = []
        self.edges = []

        left = first_column + SD_REACH
        for index, device in enumerate(devices):
            right = left + device.length
            self.gates.append((left + right) / 2)
            if index + 1 == len(devices):
                self.columns.append(right + SD_REACH)
                break

            following = devices[index + 1]
            if following.width == device.width:
                column = right + SD_REACH
                edge = None
                left = column + SD_REACH
            elif following.width < device.width:
                # the contacts stay in the wide part; the step sits past them
                column = right + SD_REACH
                edge = column + SD_END
                left = max(column + SD_REACH, edge + tp.POLY_TO_ACTIV)
            else:
                edge = right + tp.POLY_TO_ACTIV
                column = max(right + SD_REACH, edge + SD_END)
                left = column + SD_REACH
            self.columns.append(column)
            self.edges.append(edge)

    def span(self, width):
        if self.facing < 0:
            return self.inner - width, self.inner
        return self.inner, self.inner + width

    def column_width(self, index):
        touching = self.devices[max(0, index - 1):index + 1]
        return max(device.width for device in touching)

    def contacts(self, index):
        height = self.column_width(index)
        room = height - 2 * tp.ACTIV_OVER_CONT - tp.CONT_SIZE + 1e-9
        count = int(room // (tp.CONT_SIZE + tp.CONT_SPACE)) + 1
        first = self.inner + self.facing * (tp.ACTIV_OVER_CONT + CONT_HALF)
        step = self.facing * (tp.CONT_SIZE + tp.CONT_SPACE)
        return [first + number * step for number in range(count)]

    def contact_span(self, index):
        ys = self.contacts(index)
        return min(ys) - PAD_HALF, max(ys) + PAD_HALF

    def gate_contact_y(self):
        return self.inner - self.facing * (tp.GATE_CONT_TO_ACTIV + CONT_HALF)

    def draw(self, cell, layout):
        activ = layer(layout, "Activ")
        poly = layer(layout, "GatPoly")
        cont = layer(layout, "Cont")
        metal = layer(layout, "Metal1")
        last = len(self.devices) - 1

        diffusion = kdb.Region()
        for index, device in enumerate(self.devices):
            start = self.columns[index] - SD_END
            if index > 0 and self.edges[index - 1] is not None:
                start = self.edges[index - 1]
            end = self.columns[index + 1] + SD_END
            if index < last and self.edges[index] is not None:
                end = self.edges[index]
            bottom, top = self.span(device.width)
            diffusion.insert(box(start, bottom, end, top))
        cell.shapes(activ).insert(diffusion.merged())

        for index, x in enumerate(self.columns):
            for y in self.contacts(index):
                cell.shapes(cont).insert(box(x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF))
            low, high = self.contact_span(index)
            cell.shapes(metal).insert(box(x - CONT_HALF, low, x + CONT_HALF, high))

        contact_y = self.gate_contact_y()
        pad_half = tp.CONT_SIZE / 2 + tp.POLY_OVER_CONT
        for device, x in zip(self.devices, self.gates):
            bottom, top = self.span(device.width)
            far = top + tp.POLY_ENDCAP if self.facing > 0 else bottom - tp.POLY_ENDCAP
            near = contact_y
            cell.shapes(poly).insert(box(x - device.length / 2, min(far, near),
                                         x + device.length / 2, max(far, near)))
            half = max(device.length / 2, pad_half)
            cell.shapes(poly).insert(box(x - half, contact_y - pad_half, x + half, contact_y + pad_half))
            cell.shapes(cont).insert(box(x - CONT_HALF, contact_y - CONT_HALF,
                                         x + CONT_HALF, contact_y + CONT_HALF))
            cell.shapes(metal).insert(box(x - PAD_HALF, contact_y - PAD_HALF,
                                          x + PAD_HALF, contact_y + PAD_HALF))


def vertical(x, low, high, width):
    return box(x - width / 2, min(low, high), x + width / 2, max(low, high))


def horizontal(x_from, x_to, y, width):
    return box(min(x_from, x_to), y - width / 2, max(x_from, x_to), y + width / 2)


def hardened_inverter(cell, layout, devices, rows=tp.ROWS):
    """HINV_1 and its kin: M1, M2 in the p-strip, M3, M4 in the n-strip."""
    trial = Strip([devices["M1"], devices["M2"]], 0.0, rows.p_active_bottom, +1)
    first = tp.site_centre(2) - trial.gates[0]
    p = Strip([devices["M1"], devices["M2"]], first, rows.p_active_bottom, +1)
    n = Strip([devices["M3"], devices["M4"]], first, rows.n_active_top, -1)
    p.draw(cell, layout)
    n.draw(cell, layout)

    track_in, track_pout, track_nout, track_nin, track_vss = (tp.site_centre(i) for i in range(2, 7))
    p_gate_y = p.gate_contact_y()
    n_gate_y = n.gate_contact_y()
    nin_jog = metal1_track(10)
    nout_jog = metal1_track(11)
    pout_jog = metal1_track(12)
    pin_low = pout_jog + WIRE_WIDTH / 2 + tp.METAL1_SPACE + 0.02
    half_wire = WIRE_WIDTH / 2
    stripe = tp.METAL1_WIDTH

    pins = {
        "PIN": [vertical(track_in, pin_low, p_gate_y + PAD_HALF, PIN_WIDTH)],
        "POUT": [vertical(track_pout, pout_jog - half_wire, p_gate_y + PAD_HALF, PIN_WIDTH)],
        "NOUT": [vertical(track_nout, nout_jog - half_wire, p_gate_y + PAD_HALF, PIN_WIDTH)],
        "NIN": [vertical(track_nin, nin_jog - half_wire, metal1_track(13) + PIN_WIDTH / 2, PIN_WIDTH)],
    }
    wires = [
        # POUT: p drain down, across, to the gate of M3
        vertical(p.columns[1], pout_jog - half_wire, p.contact_span(1)[0], stripe),
        horizontal(n.gates[0] - stripe / 2, track_pout + PIN_WIDTH / 2, pout_jog, WIRE_WIDTH),
        vertical(n.gates[0], n_gate_y - PAD_HALF, pout_jog + half_wire, stripe),
        # NOUT: n drain up, across, to the gate of M2
        vertical(n.columns[1], n.contact_span(1)[1], nout_jog + half_wire, stripe),
        horizontal(n.columns[1] - stripe / 2, track_nout + PIN_WIDTH / 2, nout_jog, WIRE_WIDTH),
        # NIN: gate of M4 up to its pin
        vertical(n.gates[1], n_gate_y - PAD_HALF, nin_jog + half_wire, PIN_WIDTH),
        horizontal(n.gates[1] - PIN_WIDTH / 2, track_nin + PIN_WIDTH / 2, nin_jog, WIRE_WIDTH),
        # VDD: rail to both left columns
        vertical(p.columns[0], n.contact_span(0)[0], rows.height, stripe),
        # VSS: rail to the n source, and a strap past the strips to the p-strip's M2
        vertical(n.columns[2], 0.0, n.contact_span(2)[1], stripe),
        horizontal(p.columns[2] - stripe / 2, track_vss + half_wire, p.contacts(2)[0], WIRE_WIDTH),
        vertical(track_vss, 0.0, p.contacts(2)[0] + half_wire, WIRE_WIDTH),
    ]
    metal = layer(layout, "Metal1")
    for shape in wires + [shape for shapes in pins.values() for shape in shapes]:
        cell.shapes(metal).insert(shape)
    return pins


FLOORPLANS = {
    "HINV_1": (8, hardened_inverter),
    "HTAP_1": (2, None),
}


def build(name, rows=tp.ROWS):
    cell_schematic = schematic.load(name)
    if name not in FLOORPLANS:
        raise KeyError(f"the fallback generator has no floorplan for {name}")
    sites, floorplan = FLOORPLANS[name]
    width = sites * tp.SITE_WIDTH

    layout = kdb.Layout()
    layout.dbu = tp.DBU
    cell = layout.create_cell(name)
    pins = {}
    if floorplan is not None:
        devices = {device.name: device for device in cell_schematic.devices}
        pins = floorplan(cell, layout, devices, rows)

    postpass.finish(cell, layout, width, pins, rows)
    postpass.snap(layout)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        layout = build(name)
        layout.write(str(out / f"{name}.gds"))
        print(f"{name}: {out / (name + '.gds')}")


if __name__ == "__main__":
    main()
