"""klayout.db fallback generator, for cells whose lclayout layout fails a check or is wider."""

import argparse
import sys
from dataclasses import dataclass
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


def hz_inverter(cell, layout, devices, rows=tp.ROWS):
    """HMERGE_1: M1 over M4 and M2 over M3, each input's two gates on one column and joined
    straight across the channel, with Y's two drains on a third."""
    trial = Strip([devices["M1"], devices["M2"]], 0.0, rows.p_active_bottom, +1)
    first = tp.site_centre(2) - trial.gates[0]
    p = Strip([devices["M1"], devices["M2"]], first, rows.p_active_bottom, +1)
    n = Strip([devices["M4"], devices["M3"]], first, rows.n_active_top, -1)
    p.draw(cell, layout)
    n.draw(cell, layout)

    p_gate_y = p.gate_contact_y()
    n_gate_y = n.gate_contact_y()
    nin_site, y_site = tp.site_centre(3), tp.site_centre(5)
    nin_y, out_y = metal1_track(11), metal1_track(13)
    half_pin = PIN_WIDTH / 2
    stripe = tp.METAL1_WIDTH
    pins = {
        # the gates of M1 and M4, on a site centre
        "PIN": [vertical(p.gates[0], n_gate_y - PAD_HALF, p_gate_y + PAD_HALF, PIN_WIDTH)],
        # the gates of M2 and M3, with a piece to the next site centre on the left
        "NIN": [vertical(p.gates[1], n_gate_y - PAD_HALF, p_gate_y + PAD_HALF, PIN_WIDTH),
                horizontal(nin_site - half_pin, p.gates[1], nin_y, PIN_WIDTH)],
        # the drains of M2 and M3, with a piece to the next site centre on the right
        "Y": [vertical(p.columns[2], n.contact_span(2)[1], p.contact_span(2)[0], stripe),
              horizontal(p.columns[2] - stripe / 2, y_site + half_pin, out_y, PIN_WIDTH)],
    }
    points = {"PIN": point(p.gates[0], (nin_y + out_y) / 2), "NIN": point(nin_site, nin_y),
              "Y": point(y_site, out_y)}
    wires = [
        vertical(p.columns[0], p.contact_span(0)[1], rows.height, stripe),
        vertical(n.columns[0], 0.0, n.contact_span(0)[0], stripe),
    ]
    metal = layer(layout, "Metal1")
    for shape in wires + [shape for shapes in pins.values() for shape in shapes]:
        cell.shapes(metal).insert(shape)
    internal = {"PMID": point(p.columns[1], sum(p.contact_span(1)) / 2),
                "NMID": point(n.columns[1], sum(n.contact_span(1)) / 2)}
    return pins, points, internal


# Via1 and its Metal2 jumper (kit rules V1.a, V1.c1, M2.c1)
VIA1_SIZE = 0.19
VIA1_ENDCAP = 0.05
JUMPER_WIDTH = 0.26


def hardened_splitter(cell, layout, devices, rows=tp.ROWS):
    """HSPLIT_1: HINV_1's floorplan with both strong gates on A.

    The gates of M1 and M4 sit at opposite corners of the channel, and the POUT and NOUT
    wires between them leave no Metal1 path, so a Metal2 jumper joins the two input bars."""
    pins = hardened_inverter(cell, layout, devices, rows)
    p_bar, n_bar = pins.pop("PIN")[0], pins.pop("NIN")[0]
    jumper_y = p_bar.bottom * layout.dbu + VIA1_SIZE / 2 + VIA1_ENDCAP + 0.005
    raised = vertical(tp.site_centre(5), n_bar.bottom * layout.dbu, jumper_y + VIA1_SIZE / 2 + VIA1_ENDCAP,
                      PIN_WIDTH)
    cell.shapes(layer(layout, "Metal1")).insert(raised)

    half = VIA1_SIZE / 2
    ends = [tp.site_centre(2), tp.site_centre(5)]
    for x in ends:
        cell.shapes(layer(layout, "Via1")).insert(box(x - half, jumper_y - half, x + half, jumper_y + half))
    cell.shapes(layer(layout, "Metal2")).insert(
        horizontal(ends[0] - half - VIA1_ENDCAP, ends[1] + half + VIA1_ENDCAP, jumper_y, JUMPER_WIDTH))
    # the label goes on the p-side bar; the n-side bar is A's metal too, reached through the jumper
    pins["A"] = [p_bar]
    return pins


# Channel between the gate-contact rows: each output net runs on one Metal1 track, and
# input pins end on a short piece just inside the row they come from.
INPUT_PIECE_GAP = 0.20


# Activ to Activ (kit rule Act.b) between the islands of one network
ACTIV_SPACE = 0.21


@dataclass(frozen=True)
class GatePlan:
    """Device order of each network, left to right, as one strip or as islands of diffusion.

    An island may start with the net of its first column, where a lone device could face
    either way."""

    p_order: tuple
    n_order: tuple
    anchor: str
    anchor_site: int
    n_shift: float
    tracks: tuple


def islands(order):
    """The islands of one network: a plain order is one strip."""
    if all(isinstance(item, str) for item in order):
        return [tuple(order)]
    if not all(isinstance(item, tuple) for item in order):
        raise ValueError(f"order {order} mixes devices and islands")
    return [tuple(island) for island in order]


def column_nets(devices, start=None):
    """Net of each diffusion column of a strip, left to right."""
    found = []
    for first in (devices[0].drain, devices[0].source):
        if start is not None and first != start:
            continue
        nets = [first]
        for device in devices:
            ends = [device.drain, device.source]
            if nets[-1] not in ends:
                break
            ends.remove(nets[-1])
            nets.append(ends[0])
        else:
            found.append(nets)
    if len(found) != 1:
        names = " ".join(device.name for device in devices)
        raise ValueError(f"strip {names} does not chain its diffusion in exactly one way")
    return found[0]


def network(devices, order, first, inner, facing):
    """Strips of one network from its first column, and the net of each column."""
    strips, nets = [], []
    column = first
    for island in islands(order):
        start = None
        if island[0] not in devices:
            start, island = island[0], island[1:]
        members = [devices[name] for name in island]
        strip = Strip(members, column, inner, facing)
        strips.append(strip)
        nets.append(column_nets(members, start))
        column = strip.columns[-1] + 2 * SD_END + ACTIV_SPACE
    return strips, nets


def strap(cell, net, columns, strips, own, rows, side):
    """Join the columns of a series node on the rail side of its strips, by layer.

    A Metal1 strap crosses only columns that leave towards the channel. Where a rail column
    stands between, a Metal2 jumper on Via1 pads passes over it."""
    xs = [strip.columns[index] for strip, index in columns]
    low, high = min(xs), max(xs)
    reach, crossed = [], False
    for strip, nets in strips:
        for index, (x, column_net) in enumerate(zip(strip.columns, nets)):
            if not low - tp.METAL1_SPACE - tp.METAL1_WIDTH <= x <= high + tp.METAL1_SPACE + tp.METAL1_WIDTH:
                continue
            crossed |= column_net == own and low < x < high
            span = strip.contact_span(index)
            reach.append(span[1] if side > 0 else span[0])
    half = VIA1_SIZE / 2 + VIA1_ENDCAP if crossed else WIRE_WIDTH / 2
    y = (max(reach) if side > 0 else min(reach)) + side * (tp.METAL1_SPACE + half)
    rail_edge = rows.height - tp.RAIL_WIDTH / 2 if side > 0 else tp.RAIL_WIDTH / 2
    if side * (rail_edge - y) < half + tp.METAL1_SPACE:
        raise ValueError(f"{cell.name}: no room for the strap of {net} beside the {own} rail")

    shapes = {"Metal1": [], "Via1": [], "Metal2": []}
    for strip, index in columns:
        span = strip.contact_span(index)
        shapes["Metal1"].append(vertical(strip.columns[index], span[1] if side > 0 else span[0], y, tp.METAL1_WIDTH))
    if not crossed:
        shapes["Metal1"].append(horizontal(low - tp.METAL1_WIDTH / 2, high + tp.METAL1_WIDTH / 2, y, WIRE_WIDTH))
        return shapes
    via = VIA1_SIZE / 2
    for x in xs:
        shapes["Metal1"].append(box(x - half, y - half, x + half, y + half))
        shapes["Via1"].append(box(x - via, y - via, x + via, y + via))
    shapes["Metal2"].append(horizontal(low - via - VIA1_ENDCAP, high + via + VIA1_ENDCAP, y, JUMPER_WIDTH))
    return shapes


def dual_rail_gate(cell, layout, devices, rows, plan, ports, width):
    """Gates with a p-network and an n-network, each one strip or a row of islands, wired
    across the channel between them."""
    probe, _ = network(devices, plan.p_order, 0.0, rows.p_active_bottom, +1)
    anchor = next(strip.gates[index] for strip in probe
                  for index, device in enumerate(strip.devices) if device.name == plan.anchor)
    first = tp.site_centre(plan.anchor_site) - anchor
    p_strips, p_nets = network(devices, plan.p_order, first, rows.p_active_bottom, +1)
    n_strips, n_nets = network(devices, plan.n_order, first + plan.n_shift, rows.n_active_top, -1)
    for strip in p_strips + n_strips:
        strip.draw(cell, layout)

    tracks = dict(plan.tracks)

    def channel_end(net, side):
        # far edge of the net's channel track, seen from the strip on that side
        return metal1_track(tracks[net]) - side * PIN_WIDTH / 2

    half_pin = PIN_WIDTH / 2
    stripe = tp.METAL1_WIDTH
    wires = []
    pins = {}
    points = {}
    internal = {}
    reached = {net: [] for net in tracks}
    inputs = []

    for strips, nets, side in ((p_strips, p_nets, +1), (n_strips, n_nets, -1)):
        own, other = ("VDD", "VSS") if side > 0 else ("VSS", "VDD")
        rail_y, other_y = (rows.height, 0.0) if side > 0 else (0.0, rows.height)
        series = {}
        for strip, island_nets in zip(strips, nets):
            for index, (x, net) in enumerate(zip(strip.columns, island_nets)):
                low, high = strip.contact_span(index)
                inner, outer = (low, high) if side > 0 else (high, low)
                if net == own:
                    wires.append(vertical(x, inner, rail_y, stripe))
                elif net == other:
                    wires.append(vertical(x, outer, other_y, stripe))
                elif net in tracks:
                    wires.append(vertical(x, inner, channel_end(net, side), stripe))
                    reached[net].append(x)
                elif net not in ports:
                    series.setdefault(net, []).append((strip, index))
                else:
                    raise ValueError(f"{cell.name}: column net {net} is a port with no track")

            gate_y = strip.gate_contact_y()
            # the piece keeps clear of the neighbouring gate pads
            piece_y = gate_y - side * (PAD_HALF + INPUT_PIECE_GAP + half_pin)
            for device, x in zip(strip.devices, strip.gates):
                net = device.gate
                if net in tracks:
                    wires.append(vertical(x, gate_y, channel_end(net, side), stripe))
                    reached[net].append(x)
                elif net in ports:
                    inputs.append((net, x, gate_y, piece_y))
                else:
                    raise ValueError(f"{cell.name}: gate net {net} is neither a port nor routed")

        for net, columns in series.items():
            strip, index = columns[0]
            internal[net] = point(strip.columns[index], sum(strip.contact_span(index)) / 2)
            if len(columns) > 1:
                joined = strap(cell, net, columns, list(zip(strips, nets)), own, rows, side)
                wires += joined.pop("Metal1")
                for name, shapes in joined.items():
                    for shape in shapes:
                        cell.shapes(layer(layout, name)).insert(shape)

    for net, xs in reached.items():
        y = metal1_track(tracks[net])
        jog = horizontal(min(xs) - stripe / 2, max(xs) + stripe / 2, y, PIN_WIDTH)
        pins[net] = [jog]
        points[net] = point(nearest_site((min(xs) + max(xs)) / 2), y)

    metal = layer(layout, "Metal1")
    for shape in wires + [shape for shapes in pins.values() for shape in shapes]:
        cell.shapes(metal).insert(shape)

    # each input pin reaches the nearest site centre that its piece can reach with room to spare
    for net, x, gate_y, piece_y in inputs:
        bar = vertical(x, gate_y, piece_y, PIN_WIDTH)
        others = postpass.region(cell, layout, "Metal1").merged().not_interacting(kdb.Region(bar))
        for site in sorted((tp.site_centre(index) for index in range(tp.check_width(width))),
                           key=lambda centre: abs(centre - x)):
            piece = horizontal(min(x, site) - half_pin, max(x, site) + half_pin, piece_y, PIN_WIDTH)
            reach = kdb.Region(piece).sized(postpass.dbu(tp.METAL1_SPACE) - 1)
            if others.interacting(reach).is_empty():
                break
        else:
            raise ValueError(f"{cell.name}: no site centre within reach of input {net}")
        pins[net] = [bar, piece]
        points[net] = point(site, piece_y)
        cell.shapes(metal).insert(bar)
        cell.shapes(metal).insert(piece)
    return pins, points, internal


def point(x, y):
    return kdb.Point(postpass.dbu(x), postpass.dbu(y))


def nearest_site(x):
    index = round((x - tp.METAL2_OFFSET) / tp.METAL2_PITCH)
    return tp.site_centre(index)


GATE_PLANS = {
    # p: VSS M3 POUT M1 VDD M2 POUT, n: VSS M6 NMID M5 NOUT M4 VDD
    "HNAND2_1": GatePlan(("M3", "M1", "M2"), ("M6", "M5", "M4"), "M1", 4, 0.35,
                         (("NOUT", 11), ("POUT", 13))),
    # p: VDD M1 PMID M2 POUT M3 VSS, n: VDD M4 NOUT M5 VSS M6 NOUT
    "HNOR2_1": GatePlan(("M1", "M2", "M3"), ("M4", "M5", "M6"), "M2", 5, -0.35,
                        (("NOUT", 11), ("POUT", 13))),
    # p: VSS M4 POUT M2 PMID M1 VDD M3 POUT, n: VSS M8 NMID M6 NOUT M7 NMID | NOUT M5 VDD,
    # the VSS columns of both networks on one line
    "HOAI21_1": GatePlan(("M4", "M2", "M1", "M3"), (("M8", "M6", "M7"), ("NOUT", "M5")), "M2", 4, 0.0,
                         (("NOUT", 11), ("POUT", 13))),
    # p: VSS M4 POUT M3 PMID M1 VDD M2 PMID, n: NOUT M8 VSS M7 NMID M6 NOUT M5 VDD, the n-strip's
    # VDD column just past the p-strip, and PMID joined over the p-strip's VDD column in Metal2
    "HAOI21_1": GatePlan(("M4", "M3", "M1", "M2"), ("M8", "M7", "M6", "M5"), "M3", 4, 0.39,
                         (("NOUT", 11), ("POUT", 13))),
}

FLOORPLANS = {
    "HINV_1": (8, hardened_inverter),
    "HINV_2": (8, hardened_inverter),
    "HSPLIT_1": (8, hardened_splitter),
    "HNAND2_1": (10, GATE_PLANS["HNAND2_1"]),
    "HNOR2_1": (10, GATE_PLANS["HNOR2_1"]),
    "HOAI21_1": (12, GATE_PLANS["HOAI21_1"]),
    "HAOI21_1": (12, GATE_PLANS["HAOI21_1"]),
    "HMERGE_1": (8, hz_inverter),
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
    pins, points, internal = {}, None, {}
    devices = {device.name: device for device in cell_schematic.devices}
    if isinstance(floorplan, GatePlan):
        pins, points, internal = dual_rail_gate(cell, layout, devices, rows, floorplan,
                                                cell_schematic.port_names, width)
    elif floorplan is hz_inverter:
        pins, points, internal = floorplan(cell, layout, devices, rows)
    elif floorplan is not None:
        pins = floorplan(cell, layout, devices, rows)

    postpass.finish(cell, layout, width, pins, rows, points, internal)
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
