"""Logic bands of the two rails: each receiver's transfer points and the library's band."""

import math
from dataclasses import dataclass

RAILS = ("P", "N")


class BandError(ValueError):
    pass


def slope_points(inputs, outputs):
    """(VIL, VIH) of a falling transfer: the first and last inputs at which its slope is -1.

    None where the slope never reaches -1 twice, so that the gate has no logic band.
    """
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise BandError("a transfer needs at least three points of input and output")
    middles, slopes = [], []
    for index in range(1, len(inputs)):
        step = inputs[index] - inputs[index - 1]
        if step <= 0:
            raise BandError("the swept input does not rise")
        middles.append((inputs[index] + inputs[index - 1]) / 2)
        slopes.append((outputs[index] - outputs[index - 1]) / step)
    crossings = []
    for index in range(1, len(slopes)):
        before, after = slopes[index - 1] + 1, slopes[index] + 1
        if (before > 0) != (after > 0):
            share = before / (before - after)
            crossings.append(middles[index - 1] + share * (middles[index] - middles[index - 1]))
    if len(crossings) < 2:
        return None
    return crossings[0], crossings[-1]


@dataclass(frozen=True)
class Band:
    low: float
    high: float

    def state(self, smallest, largest):
        """0 or 1 where a window lies wholly inside one band, else None."""
        if largest < self.low:
            return 0
        if smallest > self.high:
            return 1
        return None

    def margin(self, state, smallest, largest):
        """Distance of a window inside the band of a state, in volts; negative when it strays out."""
        if state == 0:
            return self.low - largest
        return smallest - self.high


def rail_bands(sweep, pout, nout):
    """Band of each rail, or None for a rail whose transfer never reaches slope -1 twice."""
    found = {}
    for rail, outputs in zip(RAILS, (pout, nout)):
        points = slope_points(sweep, outputs)
        found[rail] = Band(*points) if points else None
    return found


# Library band

@dataclass(frozen=True)
class Edge:
    """One edge of the library band, with the receiver and pair that set it."""
    volts: float
    cell: str
    pair: str


def tightest(receivers):
    """Least VIL and greatest VIH of each rail over every receiver and pair.

    receivers maps a cell name to the transfers of run_transfers. Returns, for each rail,
    its Band and the Edge of each end.
    """
    if not receivers:
        raise BandError("no receivers to take a band from")
    lows, highs = {rail: [] for rail in RAILS}, {rail: [] for rail in RAILS}
    for name, transfers in receivers.items():
        if not transfers:
            raise BandError(f"{name}: no transfer of any input pair")
        for transfer in transfers:
            try:
                pair = "/".join(transfer["pair"])
                points = {rail: transfer[rail] for rail in RAILS}
            except (KeyError, TypeError):
                raise BandError(f"{name}: garbled transfer {transfer!r}") from None
            for rail, found in points.items():
                if found is None:
                    raise BandError(f"{name} pair {pair}: the {rail}OUT transfer never reaches slope -1 twice, "
                                    f"so no band holds for the {rail} rail")
                if (not isinstance(found, (list, tuple)) or len(found) != 2
                        or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in found)
                        or found[0] >= found[1]):
                    raise BandError(f"{name} pair {pair}: garbled {rail} points {found!r}")
                lows[rail].append(Edge(found[0], name, pair))
                highs[rail].append(Edge(found[1], name, pair))
    found = {}
    for rail in RAILS:
        low = min(lows[rail], key=lambda edge: edge.volts)
        high = max(highs[rail], key=lambda edge: edge.volts)
        if low.volts >= high.volts:
            raise BandError(f"{rail} rail: VIL {low.volts:.4f} V is not below VIH {high.volts:.4f} V")
        found[rail] = (Band(low.volts, high.volts), low, high)
    return found
