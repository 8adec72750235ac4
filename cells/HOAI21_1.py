"""HOAI21_1: dual-rail hardened OR-NAND, !((A1 | A2) & B1) (eight devices)."""

from wolmark import schematic, template
from wolmark.schematic import Cell, Device

# Strong over weak at beta_P and beta_N. Every device of a two-high path is twice as wide as
# a single strong device, so each path pulls as HINV_1's strong device does.
P_PAIR = template.pair_for(template.BETA_P)
N_PAIR = template.pair_for(template.BETA_N)
P_STACK = 2 * P_PAIR.strong_width
N_STACK = 2 * N_PAIR.strong_width

CELL = Cell(
    name="HOAI21_1",
    ports=[
        ("PA1", "input"),
        ("NA1", "input"),
        ("PA2", "input"),
        ("NA2", "input"),
        ("PB1", "input"),
        ("NB1", "input"),
        ("POUT", "output"),
        ("NOUT", "output"),
        ("VDD", "power"),
        ("VSS", "ground"),
    ],
    devices=[
        # p-network: A1 and A2 in series, beside B1
        Device("M1", "pmos", drain="PMID", gate="PA1", source="VDD", body="VDD",
               width=P_STACK, length=P_PAIR.strong_length, role="strong"),
        Device("M2", "pmos", drain="POUT", gate="PA2", source="PMID", body="VDD",
               width=P_STACK, length=P_PAIR.strong_length, role="strong"),
        Device("M3", "pmos", drain="POUT", gate="PB1", source="VDD", body="VDD",
               width=P_PAIR.strong_width, length=P_PAIR.strong_length, role="strong"),
        Device("M4", "pmos", drain="VSS", gate="NOUT", source="POUT", body="VDD",
               width=P_PAIR.weak_width, length=P_PAIR.weak_length, role="weak"),
        Device("M5", "nmos", drain="VDD", gate="POUT", source="NOUT", body="VSS",
               width=N_PAIR.weak_width, length=N_PAIR.weak_length, role="weak"),
        # n-network: A1 beside A2, in series with B1
        Device("M6", "nmos", drain="NOUT", gate="NA1", source="NMID", body="VSS",
               width=N_STACK, length=N_PAIR.strong_length, role="strong"),
        Device("M7", "nmos", drain="NOUT", gate="NA2", source="NMID", body="VSS",
               width=N_STACK, length=N_PAIR.strong_length, role="strong"),
        Device("M8", "nmos", drain="NMID", gate="NB1", source="VSS", body="VSS",
               width=N_STACK, length=N_PAIR.strong_length, role="strong"),
    ],
    functions={"POUT": "!((PA1 | PA2) & PB1) | !((NA1 | NA2) & NB1)",
               "NOUT": "!((PA1 | PA2) & PB1) & !((NA1 | NA2) & NB1)"},
    # The Verilog model keeps what the weak devices do: an output whose strong network is off
    # holds, so a split input pair is held there as it is in the transistors.
    held={"POUT": "!((PA1 | PA2) & PB1) | (NOUT & POUT)", "NOUT": "!((NA1 | NA2) & NB1) & (POUT | NOUT)"},
    rails={"PA1": "P", "NA1": "N", "PA2": "P", "NA2": "N", "PB1": "P", "NB1": "N", "POUT": "P", "NOUT": "N"},
    pairs=[("PA1", "NA1"), ("PA2", "NA2"), ("PB1", "NB1")],
    receiver=True,
    # Up to 40 fF, the largest load of the delay tables, in steps of 1 fF, a load on both outputs adds
    # no upset to the loaded strikes at slow_3p00V_125C (make study-max-load at 2600699).
    max_capacitance=0.04,
    max_capacitance_reason=schematic.TABLE_LOAD_REASON,
    # the band of build/lib/wolmark_slow_3p00V_125C.lib in make study-max-load at 2600699
    max_capacitance_band={"P": (1.771, 2.5971), "N": (0.50381, 1.4872)},
)
