"""HINV_2: dual-rail hardened inverter at twice HINV_1's drive (four devices)."""

from wolmark import template
from wolmark.schematic import Cell, Device

# HINV_1's devices at twice the width, so beta_P and beta_N hold
P_PAIR = template.pair_for(template.BETA_P)
N_PAIR = template.pair_for(template.BETA_N)
DRIVE = 2

CELL = Cell(
    name="HINV_2",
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
               width=DRIVE * P_PAIR.strong_width, length=P_PAIR.strong_length, role="strong"),
        Device("M2", "pmos", drain="VSS", gate="NOUT", source="POUT", body="VDD",
               width=DRIVE * P_PAIR.weak_width, length=P_PAIR.weak_length, role="weak"),
        Device("M3", "nmos", drain="VDD", gate="POUT", source="NOUT", body="VSS",
               width=DRIVE * N_PAIR.weak_width, length=N_PAIR.weak_length, role="weak"),
        Device("M4", "nmos", drain="NOUT", gate="NIN", source="VSS", body="VSS",
               width=DRIVE * N_PAIR.strong_width, length=N_PAIR.strong_length, role="strong"),
    ],
    functions={"POUT": "!(PIN & NIN)", "NOUT": "!(PIN | NIN)"},
    held={"POUT": "!PIN | (NOUT & POUT)", "NOUT": "!NIN & (POUT | NOUT)"},
    rails={"PIN": "P", "NIN": "N", "POUT": "P", "NOUT": "N"},
    pairs=[("PIN", "NIN")],
    receiver=True,
    drive_of=("HINV_1", DRIVE),
    # Up to 40 fF, the largest load of the delay tables, in steps of 1 fF, a load on both outputs adds
    # no upset to the loaded strikes at slow_3p00V_125C (benches/studies/max_load.py at 8941e10).
    max_capacitance=0.04,
    max_capacitance_reason=("the largest load of the delay tables: up to it, in steps of 1 fF, the loaded strikes "
                            "upset nothing that they do not upset with no load, judged against the library band "
                            "at slow_3p00V_125C"),
    # the band of build/lib/wolmark_slow_3p00V_125C.lib in that run
    max_capacitance_band={"P": (1.771, 2.5965), "N": (0.50424, 1.4872)},
    # lclayout's HINV_2 passes the kit's DRC and LVS after the post-pass, but it is nine sites
    # wide against eight.
    generator="fallback",
)
