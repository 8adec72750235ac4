"""Wolmark thick-oxide row template for SG13G2, in um."""

from dataclasses import dataclass

GRID = 0.005
DBU = 0.001

# Layers as the kit's layer map names them
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# Tracks
METAL1_PITCH = 0.42
METAL1_OFFSET = 0.21
METAL2_PITCH = 0.48
METAL2_OFFSET = 0.24

# Row and site
ROW_TRACKS = 25
ROW_HEIGHT = 10.50
SITE_NAME = "WolmarkHV"
SITE_WIDTH = 0.48
RAIL_WIDTH = 0.44

# Guard rings and their gaps
RING_WIDTH = 0.36
RING_GATE_END_GAP = 0.50
RING_SIDE_GAP = 0.30
RING_TO_RING = 1.40
# LU.d and LU.d1: no tie Activ farther than this from a contact
TIE_REACH = 6.0
SENSITIVE_SPACING = 2.0

# Implants and wells
THICK_OXIDE_BEYOND = 0.45
PSD_OVER_TAP = 0.03
PSD_OVER_PACTIV = 0.18
PSD_OVER_PGATE = 0.40
NWELL_OVER_TAP = 0.62

# Devices
STRONG_LENGTH = 0.45
WEAK_WIDTH_MIN = 0.30
WEAK_LENGTH_MAX = 0.70
DEVICE_WIDTH_MIN = 0.30

# Strong/weak ratios (W/L over W/L) from the ratio study: BETA_P is the strong p-device over
# the weak p-device, BETA_N the strong n-device over the weak n-device
BETA_P = 7
BETA_N = 4
RATIO_REASON = ("On a grid of beta_P 5 to 8 and beta_N 2 to 5, the strike benches of HINV_1, HNAND2_1 and "
                "HNOR2_1 ran on sized schematics at both CI corners, judged against the library band rebuilt at "
                "each point. Of the points that keep a gain above 1, both noise margins and the next stage's glitch "
                "inside its noise margin, recover from every 10 ns strike within 20 ns with and without 40 fF, and "
                "keep a p-side series node resting below VIL_P, those tied at the fewest unrecovered strikes that "
                "a two-high stack draws unfolded were drawn, extracted and struck again. This one leaves the "
                "fewest unrecovered strikes after extraction, and HNOR2_1's PMID the least far out of its band.")

# Front-end rules the generators build on (kit values)
CONT_SIZE = 0.16
CONT_SPACE = 0.18
ACTIV_OVER_CONT = 0.07
POLY_OVER_CONT = 0.07
CONT_TO_GATE = 0.11
GATE_CONT_TO_ACTIV = 0.14
POLY_ENDCAP = 0.18
POLY_TO_ACTIV = 0.07
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_ENDCAP = 0.05

# Dual-rail levels, in volts or as arithmetic on vdd. Inputs give the drive levels of a
# pin of that rail; outputs give the highest 0 and the lowest 1 that count as settled.
LEVELS = {
    "P": {"input": ("0.99", "vdd"), "output": ("1.6", "vdd - 0.3")},
    "N": {"input": ("0", "vdd - 0.69"), "output": ("0.3", "vdd - 1.2")},
}

# A full-swing input (HSPLIT_1's A) is driven rail to rail
FULL_SWING_INPUT = ("0", "vdd")

# Settle window after every edge, in ns. The weak devices restore the last part of a
# reduced-swing level in subthreshold over microseconds, so a swing is taken as what the
# output makes within this window, and sign-off holds each vector for the same time.
SETTLE_NS = 200


def on_grid(value):
    return round(value / GRID) * GRID


@dataclass(frozen=True)
class Pair:
    """Strong and weak device of one network, in um."""

    strong_width: float
    strong_length: float
    weak_width: float
    weak_length: float

    @property
    def beta(self):
        return (self.strong_width / self.strong_length) / (self.weak_width / self.weak_length)

    @property
    def past_bound(self):
        return self.weak_length > WEAK_LENGTH_MAX + 1e-9 or self.weak_width < WEAK_WIDTH_MIN - 1e-9


def pair_for(beta, weak_length=WEAK_LENGTH_MAX):
    """Smallest devices of a ratio: the weak device at its least width and the strong one
    widened to suit, or below the least strong width the weak device widened instead."""
    beta = float(beta)
    if beta <= 0:
        raise ValueError(f"a ratio of {beta:g} is not positive")
    weak_width = WEAK_WIDTH_MIN
    strong_width = round(on_grid(beta * weak_width / weak_length * STRONG_LENGTH), 4)
    if strong_width < DEVICE_WIDTH_MIN:
        strong_width = DEVICE_WIDTH_MIN
        weak_width = round(on_grid(strong_width / STRONG_LENGTH / beta * weak_length), 4)
    return Pair(strong_width, STRONG_LENGTH, weak_width, weak_length)


def check_height(height, pitch=METAL1_PITCH):
    tracks = height / pitch
    if abs(tracks - round(tracks)) > 1e-6 or round(tracks) < 1:
        raise ValueError(f"row height {height} um is not a whole number of {pitch} um Metal1 tracks")
    return round(tracks)


@dataclass(frozen=True)
class Rows:
    """Fixed heights of the row, from the bottom (VSS) edge up."""

    height: float

    def __post_init__(self):
        check_height(self.height)

    # n-network: ptap ring from the VSS edge to its inner segment
    @property
    def n_active_bottom(self):
        return RING_WIDTH / 2 + RING_GATE_END_GAP

    @property
    def ptap_inner_bottom(self):
        return self.ptap_inner_top - RING_WIDTH

    @property
    def n_active_top(self):
        return self.ptap_inner_bottom - RING_GATE_END_GAP

    @property
    def ptap_inner_top(self):
        return self.ntap_inner_bottom - RING_TO_RING

    # p-network: ntap ring from its inner segment to the VDD edge
    @property
    def p_active_top(self):
        return self.height - RING_WIDTH / 2 - RING_GATE_END_GAP

    @property
    def ntap_inner_bottom(self):
        return self.ntap_inner_top - RING_WIDTH

    @property
    def ntap_inner_top(self):
        return self.p_active_bottom - RING_GATE_END_GAP

    @property
    def p_active_bottom(self):
        return on_grid(self.p_active_top - self.active_height)

    @property
    def active_height(self):
        # the Activ height left after rings and gaps, shared equally by the two networks
        fixed = RING_WIDTH + 2 * RING_WIDTH + RING_TO_RING + 4 * RING_GATE_END_GAP
        return on_grid((self.height - fixed) / 2)

    @property
    def nwell_bottom(self):
        # midway between NW.e1 (enclose the ntap by 0.62) and NW.f1 (0.62 from the ptap)
        return on_grid((self.ntap_inner_bottom - NWELL_OVER_TAP + self.ptap_inner_top + NWELL_OVER_TAP) / 2)

    @property
    def n_gate_contact_y(self):
        return self.n_active_top + GATE_CONT_TO_ACTIV + CONT_SIZE / 2

    @property
    def p_gate_contact_y(self):
        return self.p_active_bottom - GATE_CONT_TO_ACTIV - CONT_SIZE / 2


ROWS = Rows(ROW_HEIGHT)


def site_centre(index):
    return METAL2_OFFSET + index * METAL2_PITCH


def volts(expression, vdd):
    """A level of the table at one supply."""
    text = str(expression).replace(" ", "")
    if text == "vdd":
        return float(vdd)
    if text.startswith("vdd-"):
        return float(vdd) - float(text[4:])
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"level {expression!r} is neither a number nor vdd less a number") from None


def level_pair(rail, direction, vdd):
    if rail not in LEVELS:
        raise KeyError(f"no rail {rail!r} in the level table")
    low, high = (volts(value, vdd) for value in LEVELS[rail][direction])
    if low >= high:
        raise ValueError(f"rail {rail} {direction} levels {low} and {high} V are not rising")
    return low, high


def check_width(width):
    sites = width / SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        raise ValueError(f"cell width {width} um is not a whole number of {SITE_WIDTH} um sites")
    return round(sites)
