"""HINV_1: dual-rail hardened inverter (four devices)."""

from wolmark.schematic import Cell, Device

# Provisional sizes until the strong/weak ratio study picks the ratio.
STRONG_WIDTH = 1.0
STRONG_LENGTH = 0.45
WEAK_WIDTH = 0.30
WEAK_LENGTH = 0.70

CELL = Cell(
    name="HINV_1",
    ports=[
        ("PIN", "input"),
        ("NIN", "input"),
        ("POUT", "output"),
        ("NOUT", "output"),
        ("VDD", "power"),
        ("VSS", "ground"),
    ],
    devices=[
        Device("M1", "pmos", drain="POUT", gate="PIN", source="VDD", body="VDD",
               width=STRONG_WIDTH, length=STRONG_LENGTH, role="strong"),
        Device("M2", "pmos", drain="VSS", gate="NOUT", source="POUT", body="VDD",
               width=WEAK_WIDTH, length=WEAK_LENGTH, role="weak"),
        Device("M3", "nmos", drain="VDD", gate="POUT", source="NOUT", body="VSS",
               width=WEAK_WIDTH, length=WEAK_LENGTH, role="weak"),
        Device("M4", "nmos", drain="NOUT", gate="NIN", source="VSS", body="VSS",
               width=STRONG_WIDTH, length=STRONG_LENGTH, role="strong"),
    ],
    functions={"POUT": "!(PIN & NIN)", "NOUT": "!(PIN | NIN)"},
    # The Verilog model keeps what the weak devices do: an output whose strong network is off
    # holds, so a split input pair is held there as it is in the transistors.
    held={"POUT": "!PIN | (NOUT & POUT)", "NOUT": "!NIN & (POUT | NOUT)"},
    rails={"PIN": "P", "NIN": "N", "POUT": "P", "NOUT": "N"},
    pairs=[("PIN", "NIN")],
    note="sizes are provisional until the strong/weak ratio study",
    # lclayout's HINV_1 passes the kit's DRC and LVS after the post-pass, but it is nine
    # sites wide against eight and puts the PIN and NIN pads between the Metal2 tracks.
    generator="fallback",
)
