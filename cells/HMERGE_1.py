"""HMERGE_1: dual-input inverter with a three-state output, for the block edge (four devices)."""

from wolmark import template
from wolmark.schematic import Cell, Device

# Each stack is two devices of a two-high path, each twice as wide as HINV_1's strong device,
# so a stack pulls as that device does. In either agreeing state one device of the stack that
# is off sits on a rail level (PIN at VDD, or NIN at 0 V) and the other only partly off (NIN at
# its high level, or PIN at its low level), so the fully-off device sets the static current.
P_PAIR = template.pair_for(template.BETA_P)
N_PAIR = template.pair_for(template.BETA_N)
P_STACK = 2 * P_PAIR.strong_width
N_STACK = 2 * N_PAIR.strong_width

CELL = Cell(
    name="HMERGE_1",
    ports=[
        ("PIN", "input"),
        ("NIN", "input"),
        ("Y", "output"),
        ("VDD", "power"),
        ("VSS", "ground"),
    ],
    devices=[
        Device("M1", "pmos", drain="PMID", gate="PIN", source="VDD", body="VDD",
               width=P_STACK, length=P_PAIR.strong_length),
        Device("M2", "pmos", drain="Y", gate="NIN", source="PMID", body="VDD",
               width=P_STACK, length=P_PAIR.strong_length),
        Device("M3", "nmos", drain="Y", gate="NIN", source="NMID", body="VSS",
               width=N_STACK, length=N_PAIR.strong_length),
        Device("M4", "nmos", drain="NMID", gate="PIN", source="VSS", body="VSS",
               width=N_STACK, length=N_PAIR.strong_length),
    ],
    # Y pulls up only while both p-devices conduct and down only while both n-devices do,
    # so its function is taken over both pins and equals !PIN on every state it drives.
    functions={"Y": "!(PIN | NIN)"},
    three_state={"Y": "PIN & !NIN"},
    # A strike can only pull PIN up (its nets carry p+ diffusion alone) or NIN down, so a
    # split pair is PIN high with NIN low. PIN low with NIN high needs two strikes.
    legal_inputs="PIN | !NIN",
    legal_reason="PIN low with NIN high cannot come from a single strike, which only pulls PIN up or NIN down",
    rails={"PIN": "P", "NIN": "N"},
    pairs=[("PIN", "NIN")],
    plain_outputs=["Y"],
    not_receiver=("its PIN also drives an n-device and its NIN a p-device, and its output Y is full-swing, "
                  "not a POUT and NOUT pair"),
    generator="fallback",
)
