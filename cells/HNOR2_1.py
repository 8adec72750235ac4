"""HNOR2_1: dual-rail hardened two-input NOR (six devices)."""

from wolmark import template
from wolmark.schematic import Cell, Device

# Strong over weak at beta_P and beta_N. The p-stack is twice as wide as a single strong
# device, so the stack pulls as HINV_1's M1 does and keeps the ratio.
P_PAIR = template.pair_for(template.BETA_P)
N_PAIR = template.pair_for(template.BETA_N)
STACK_WIDTH = 2 * P_PAIR.strong_width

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
               width=STACK_WIDTH, length=P_PAIR.strong_length, role="strong"),
        Device("M2", "pmos", drain="POUT", gate="PA", source="PMID", body="VDD",
               width=STACK_WIDTH, length=P_PAIR.strong_length, role="strong"),
        Device("M3", "pmos", drain="VSS", gate="NOUT", source="POUT", body="VDD",
               width=P_PAIR.weak_width, length=P_PAIR.weak_length, role="weak"),
        Device("M4", "nmos", drain="VDD", gate="POUT", source="NOUT", body="VSS",
               width=N_PAIR.weak_width, length=N_PAIR.weak_length, role="weak"),
        Device("M5", "nmos", drain="NOUT", gate="NA", source="VSS", body="VSS",
               width=N_PAIR.strong_width, length=N_PAIR.strong_length, role="strong"),
        Device("M6", "nmos", drain="NOUT", gate="NB", source="VSS", body="VSS",
               width=N_PAIR.strong_width, length=N_PAIR.strong_length, role="strong"),
    ],
    functions={"POUT": "!(PA | PB) | !(NA | NB)", "NOUT": "!(PA | PB) & !(NA | NB)"},
    # The Verilog model keeps what the weak devices do: an output whose strong network is off
    # holds, so a split input pair is held there as it is in the transistors.
    held={"POUT": "!(PA | PB) | (NOUT & POUT)", "NOUT": "!(NA | NB) & (POUT | NOUT)"},
    rails={"PA": "P", "NA": "N", "PB": "P", "NB": "N", "POUT": "P", "NOUT": "N"},
    pairs=[("PA", "NA"), ("PB", "NB")],
    receiver=True,
    # At slow_3p00V_125C a load of 11 fF on both outputs leaves PMID out of the library band
    # 20 ns after 100 fC on PMID (PA=0 PB=1), which no load does not (make study-max-load at 2600699).
    max_capacitance=0.010,
    max_capacitance_reason=("the largest load, in steps of 1 fF, under which the loaded strikes upset nothing "
                            "that they do not upset with no load, judged against the library band at "
                            "slow_3p00V_125C: at 11 fF 100 fC on PMID (PA=0 PB=1) leaves PMID out of its band "
                            "20 ns later"),
    # the band of build/lib/wolmark_slow_3p00V_125C.lib in make study-max-load at 2600699
    max_capacitance_band={"P": (1.771, 2.5971), "N": (0.50381, 1.4872)})
