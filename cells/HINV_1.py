"""HINV_1: dual-rail hardened inverter (four devices)."""

from wolmark import schematic, template
from wolmark.schematic import Cell, Device

# M1 over M2 at beta_P and M4 over M3 at beta_N
P_PAIR = template.pair_for(template.BETA_P)
N_PAIR = template.pair_for(template.BETA_N)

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
               width=P_PAIR.strong_width, length=P_PAIR.strong_length, role="strong"),
        Device("M2", "pmos", drain="VSS", gate="NOUT", source="POUT", body="VDD",
               width=P_PAIR.weak_width, length=P_PAIR.weak_length, role="weak"),
        Device("M3", "nmos", drain="VDD", gate="POUT", source="NOUT", body="VSS",
               width=N_PAIR.weak_width, length=N_PAIR.weak_length, role="weak"),
        Device("M4", "nmos", drain="NOUT", gate="NIN", source="VSS", body="VSS",
               width=N_PAIR.strong_width, length=N_PAIR.strong_length, role="strong"),
    ],
    functions={"POUT": "!(PIN & NIN)", "NOUT": "!(PIN | NIN)"},
    # The Verilog model keeps what the weak devices do: an output whose strong network is off
    # holds, so a split input pair is held there as it is in the transistors.
    held={"POUT": "!PIN | (NOUT & POUT)", "NOUT": "!NIN & (POUT | NOUT)"},
    rails={"PIN": "P", "NIN": "N", "POUT": "P", "NOUT": "N"},
    pairs=[("PIN", "NIN")],
    receiver=True,
    # Up to 40 fF, the largest load of the delay tables, in steps of 1 fF, a load on both outputs adds
    # no upset to the loaded strikes at slow_3p00V_125C (make study-max-load at 2600699).
    max_capacitance=0.04,
    max_capacitance_reason=schematic.TABLE_LOAD_REASON,
    # the band of build/lib/wolmark_slow_3p00V_125C.lib in make study-max-load at 2600699
    max_capacitance_band={"P": (1.771, 2.5971), "N": (0.50381, 1.4872)},
    # lclayout's HINV_1 passes the kit's DRC and LVS after the post-pass, but it is nine
    # sites wide against eight and puts the PIN and NIN pads between the Metal2 tracks.
    generator="fallback",
)
