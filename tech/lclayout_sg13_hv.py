"""LibreCell lclayout technology for the Wolmark thick-oxide row (sg13_hv devices)."""

import os

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

from wolmark import template
from wolmark.template import LAYERS, ROWS


def nm(um):
    return int(round(um * 1000))


db_unit = 1e-9
transistor_channel_width_sizing = 1.0

# Output layers
# lclayout's own wells and implants are left out, since the cell post-pass draws NWell,
# pSD, ThickGateOx and the rings from the template. The abutment box goes out as prBoundary.
output_map = {
    l_ndiffusion: LAYERS["Activ"],
    l_pdiffusion: LAYERS["Activ"],
    l_poly: LAYERS["GatPoly"],
    l_ndiff_contact: LAYERS["Cont"],
    l_pdiff_contact: LAYERS["Cont"],
    l_poly_contact: LAYERS["Cont"],
    l_metal1: LAYERS["Metal1"],
    l_metal1_label: LAYERS["Metal1.text"],
    l_metal1_pin: LAYERS["Metal1.pin"],
    l_via1: LAYERS["Via1"],
    l_metal2: LAYERS["Metal2"],
    l_metal2_pin: LAYERS["Metal2.pin"],
    l_abutment_box: LAYERS["prBoundary"],
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# Row
unit_cell_height = nm(ROWS.height)
power_rail_width = nm(template.RAIL_WIDTH)
pin_layer = l_metal1
power_layer = [l_metal1]
connectable_layers = {l_nwell, l_pwell}

# Gate pitch
# lclayout puts gate k at k * unit_cell_width and makes every Activ at least
# unit_cell_width + Cont + 2 * enclosure wide, so the first Activ starts at
# (unit_cell_width - Cont) / 2 - enclosure from the cell side. Three sites is the
# smallest pitch that keeps Activ clear of the side ring and the cell a whole number of sites.
# At two sites the strong device's Activ also runs under the weak gate next to it, and
# lclayout's own LVS then fails on the weak device's W and L.
unit_cell_width = 3 * nm(template.SITE_WIDTH)

# Routing grid
# Gates sit at multiples of the site width, so the x grid starts at 0 and any Metal2
# lclayout draws would sit between our site-centre tracks (0.24 + k * 0.48).
routing_grid_pitch_x = nm(template.SITE_WIDTH)
grid_offset_x = 0
routing_grid_pitch_y = nm(template.METAL1_PITCH)
grid_offset_y = nm(template.METAL1_OFFSET)

# Device rows
# n Activ is bottom-aligned at transistor_offset_y and p Activ top-aligned at the mirror
# height. The driver passes the widest device so that Activ lies against the inner band
# edge and its gate ends on the gate-contact row; without it Activ lies against the outer edge.
active_width = nm(float(os.environ.get("WOLMARK_ACTIVE_WIDTH", "0")))
if active_width:
    transistor_offset_y = max(nm(ROWS.n_active_bottom), nm(ROWS.n_active_top) - active_width)
else:
    transistor_offset_y = nm(ROWS.n_active_bottom)

n_gate_contact_y = nm(ROWS.n_gate_contact_y)
p_gate_contact_y = nm(ROWS.p_gate_contact_y)

# The widest gate ends on the contact centre; the contact enclosure box drawn by the
# router supplies the last 0.07 of poly. Narrower gates end lower and take the nearest row.
gate_extension = nm(template.GATE_CONT_TO_ACTIV + template.CONT_SIZE / 2)

# Horizontal tracks
# The Metal1 tracks plus the two gate-contact rows, which are off the 0.42 pitch.
track_ys = [template.METAL1_OFFSET + k * template.METAL1_PITCH for k in range(template.ROW_TRACKS)]
grid_ys = sorted({nm(y) for y in track_ys} | {n_gate_contact_y, p_gate_contact_y})

# Device limits
minimum_gate_width_nfet = nm(template.DEVICE_WIDTH_MIN)
minimum_gate_width_pfet = nm(template.DEVICE_WIDTH_MIN)
minimum_pin_width = nm(template.METAL1_WIDTH)

# Routing layers
# Poly is contactable but not routable. With poly routes allowed, the router steps the gate
# contact one row off the gate end to dodge lclayout's penalty for a contact that the gate
# stripe does not already enclose.
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "",
    l_metal1: "hv",
    l_metal2: "v",
}

wire_width = {
    l_ndiffusion: 0,
    l_pdiffusion: 0,
    l_poly: nm(template.CONT_SIZE + 2 * template.POLY_OVER_CONT),
    l_metal1: nm(0.20),
    l_metal2: nm(0.20),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_ndiff_contact: nm(template.CONT_SIZE),
    l_pdiff_contact: nm(template.CONT_SIZE),
    l_poly_contact: nm(template.CONT_SIZE),
    l_via1: nm(0.19),
}

# Rules
min_spacing = {
    (l_ndiffusion, l_ndiffusion): nm(0.21),
    (l_pdiffusion, l_pdiffusion): nm(0.21),
    (l_ndiffusion, l_pdiffusion): nm(0.21),
    (l_nwell, l_pwell): 0,
    (l_poly, l_poly): nm(0.18),
    (l_poly, l_ndiffusion): nm(template.POLY_TO_ACTIV),
    (l_poly, l_pdiffusion): nm(template.POLY_TO_ACTIV),
    (l_poly, l_ndiff_contact): nm(template.CONT_TO_GATE),
    (l_poly, l_pdiff_contact): nm(template.CONT_TO_GATE),
    (l_poly_contact, l_ndiffusion): nm(template.GATE_CONT_TO_ACTIV),
    (l_poly_contact, l_pdiffusion): nm(template.GATE_CONT_TO_ACTIV),
    (l_ndiff_contact, l_ndiff_contact): nm(template.CONT_SPACE),
    (l_pdiff_contact, l_pdiff_contact): nm(template.CONT_SPACE),
    (l_poly_contact, l_poly_contact): nm(template.CONT_SPACE),
    (l_poly_contact, l_ndiff_contact): nm(template.CONT_SPACE),
    (l_poly_contact, l_pdiff_contact): nm(template.CONT_SPACE),
    (l_metal1, l_metal1): nm(template.METAL1_SPACE),
    (l_metal2, l_metal2): nm(0.21),
    (l_via1, l_via1): nm(0.22),
}

minimum_width = {
    l_ndiffusion: nm(0.15),
    l_pdiffusion: nm(0.15),
    l_poly: nm(0.13),
    l_metal1: nm(template.METAL1_WIDTH),
    l_metal2: nm(0.20),
}

# Via enclosures are drawn as squares, so the endcap value goes on all four sides.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): nm(template.ACTIV_OVER_CONT),
    (l_pdiffusion, l_pdiff_contact): nm(template.ACTIV_OVER_CONT),
    (l_poly, l_poly_contact): nm(template.POLY_OVER_CONT),
    (l_metal1, l_ndiff_contact): nm(template.METAL1_ENDCAP),
    (l_metal1, l_pdiff_contact): nm(template.METAL1_ENDCAP),
    (l_metal1, l_poly_contact): nm(0.07),  # an input pin may be this pad alone: 0.30 square meets the area rule
    (l_metal1, l_via1): nm(0.05),
    (l_metal2, l_via1): nm(0.05),

    # Tap implants: lclayout asks for these to size its well taps.
    (l_nplus, l_ndiff_contact): nm(template.ACTIV_OVER_CONT),
    (l_pplus, l_pdiff_contact): nm(template.ACTIV_OVER_CONT),

    # We keep lclayout from drawing well taps at all, since the rings carry the wells:
    # an enclosure larger than the row leaves no room for a tap.
    (l_nwell, l_nplus): 2 * unit_cell_height,
    (l_pwell, l_pplus): 2 * unit_cell_height,
}

minimum_notch = {
    l_ndiffusion: nm(0.21),
    l_pdiffusion: nm(0.21),
    l_poly: nm(0.18),
    l_metal1: nm(template.METAL1_SPACE),
    l_metal2: nm(0.21),
}

min_area = {
    l_metal1: round(0.09e6),
    l_metal2: round(0.144e6),
}

# Router costs
orientation_change_penalty = 100

weights_horizontal = {
    l_poly: 4,
    l_metal1: 1,
    l_metal2: 4,
}
weights_vertical = {
    l_poly: 2,
    l_metal1: 2,
    l_metal2: 2,
}

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_nplus): 500,
    (l_metal1, l_pplus): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 2000,
}

multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
