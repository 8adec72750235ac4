"""HNOR2_1: dual-rail hardened two-input NOR (six devices)."""

from wolmark.schematic import Cell, Device

# Provisional sizes until the strong/weak ratio study picks the ratio. The p-stack is
# twice as wide as a single strong device, so the stack pulls up as HINV_1's M1 does.
STRONG_WIDTH = 1.0
STACK_WIDTH = 2.0
STRONG_LENGTH = 0.45
WEAK_WIDTH = 0.30
WEAK_LENGTH = 0.70

CELL = Cell(
    name="HNOR2_1",
    ports=[
        ("PA", "input"),
        ("NA", "input"),
        ("PB", "input"),
        ("NB", "input"),
        ("POUT", "output"),
        ("NOUT", "output"),
        ("VDD", "power"),
        ("VSS", "ground"),
    ],
    devices=[
        Device("M1", "pmos", drain="PMID", gate="PB", source="VDD", body="VDD",
               width=STACK_WIDTH, length=STRONG_LENGTH, role="strong"),
        Device("M2", "pmos", drain="POUT", gate="PA", source="PMID", body="VDD",
               width=STACK_WIDTH, length=STRONG_LENGTH, role="strong"),
        Device("M3", "pmos", drain="VSS", gate="NOUT", source="POUT", body="VDD",
               width=WEAK_WIDTH, length=WEAK_LENGTH, role="weak"),
        Device("M4", "nmos", drain="VDD", gate="POUT", source="NOUT", body="VSS",
               width=WEAK_WIDTH, length=WEAK_LENGTH, role="weak"),
        Device("M5", "nmos", drain="NOUT", gate="NA", source="VSS", body="VSS",
               width=STRONG_WIDTH, length=STRONG_LENGTH, role="strong"),
        Device("M6", "nmos", drain="NOUT", gate="NB", source="VSS", body="VSS",
               width=STRONG_WIDTH, length=STRONG_LENGTH, role="strong"),
    ],
    functions={"POUT": "!(PA | PB) | !(NA | NB)", "NOUT": "!(PA | PB) & !(NA | NB)"},
    # The Verilog model keeps what the weak devices do: an output whose strong network is off
    # holds, so a split input pair is held there as it is in the transistors.
    held={"POUT": "!(PA | PB) | (NOUT & POUT)", "NOUT": "!(NA | NB) & (POUT | NOUT)"},
    rails={"PA": "P", "NA": "N", "PB": "P", "NB": "N", "POUT": "P", "NOUT": "N"},
    pairs=[("PA", "NA"), ("PB", "NB")],
    note="sizes are provisional until the strong/weak ratio study",
    # At slow_3p00V_125C a load of 13 fF or more on both outputs leaves PMID out of its band
    # 20 ns after 100 fC on PMID (PA=0 PB=1), which no load does not (make study-max-load).
    max_capacitance=0.012,
    max_capacitance_reason=("the largest load, in steps of 1 fF, under which the loaded strikes upset "
                            "nothing that they do not upset with no load, at slow_3p00V_125C: at 13 fF "
                            "100 fC on PMID (PA=0 PB=1) leaves PMID out of its band 20 ns later"),
)
