"""HINV_2: dual-rail hardened inverter at twice HINV_1's drive (four devices)."""

import dataclasses

from wolmark import schematic

# HINV_1's devices at twice the width, so beta_P and beta_N hold
BASE = schematic.load("HINV_1")
DRIVE = 2

CELL = dataclasses.replace(
    BASE,
    name="HINV_2",
    devices=[dataclasses.replace(device, width=DRIVE * device.width) for device in BASE.devices],
    drive_of=(BASE.name, DRIVE),
    # Up to 40 fF, the largest load of the delay tables, in steps of 1 fF, a load on both outputs adds
    # no upset to the loaded strikes at slow_3p00V_125C (make study-max-load at 2600699).
    max_capacitance=0.04,
    # the band of build/lib/wolmark_slow_3p00V_125C.lib in that run
    max_capacitance_band={"P": (1.771, 2.5971), "N": (0.50381, 1.4872)},
    # lclayout's HINV_2 passes the kit's DRC and LVS after the post-pass, but it is nine sites
    # wide against eight.
    generator="fallback",
)
