"""HSPLIT_1: enters a dual-rail path from one full-swing input (four devices)."""

import dataclasses

from wolmark import schematic
from wolmark.schematic import Cell

# HINV_1's devices, with both strong devices on A
BASE = schematic.load("HINV_1")
DEVICES = [dataclasses.replace(device, gate="A") if device.gate in ("PIN", "NIN") else device
           for device in BASE.devices]

CELL = Cell(
    name="HSPLIT_1",
    ports=[
        ("A", "input"),
        ("POUT", "output"),
        ("NOUT", "output"),
        ("VDD", "power"),
        ("VSS", "ground"),
    ],
    devices=DEVICES,
    functions={"POUT": "!A", "NOUT": "!A"},
    rails={"POUT": "P", "NOUT": "N"},
    note=("A is a full-swing input. It is driven by plain logic or a block port, never by a POUT or NOUT, "
          "and the decode block's rail check refuses a POUT or NOUT on it"),
    # A must come from plain logic or a port at full swing, never from a POUT or NOUT: on the P
    # rail's low level M4 would not turn off and on the N rail's high level M1 would not either.
    not_receiver="its input A is full-swing and drives both networks",
    # Up to 40 fF, the largest load of the delay tables, in steps of 1 fF, a load on both outputs adds
    # no upset to the loaded strikes at slow_3p00V_125C (make study-max-load at 2600699).
    max_capacitance=0.04,
    max_capacitance_reason=schematic.TABLE_LOAD_REASON,
    # the band of build/lib/wolmark_slow_3p00V_125C.lib in that run
    max_capacitance_band={"P": (1.771, 2.5971), "N": (0.50381, 1.4872)},
    # lclayout stops on this netlist: its minimum-area repair is unsatisfiable with the meta, flat
    # and hierarchical placers.
    generator="fallback",
)
