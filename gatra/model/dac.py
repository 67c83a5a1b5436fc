import dataclasses

from gatra.model import ModelError
from gatra.model.subadc import LEVELS, code

UNITS = LEVELS - 1
ORDERS = ("common-centroid", "sequential")


@dataclasses.dataclass(frozen=True)
class Levels:
    """Bottom-plate levels of units 1 to 8 (index 0 is unit 1) on the side that samples INP.

    "P" is VREFP and "N" is VREFN. The side that samples INN takes the complement of every level.
    The residue is G H_F (Vin - (D - 4) FS/8) when a unit that goes from "N" to "P" lowers the
    output of its own side, as it does through an inverting charge transfer."""
    phase1: tuple
    phase2: tuple


def selected(count, from_top):
    """Units filled by a code of count, from unit 1 upward or from unit 8 downward."""
    if from_top:
        return set(range(UNITS, UNITS - count, -1))
    return set(range(1, count + 1))


def levels(current, delayed, order="common-centroid"):
    """Levels of every unit for the current code D[n] and the delayed code D[n-1].

    Phase 1 drives each unit to the reference of the inverted delayed code, and phase 2 to the
    reference of the current code, so each unit moves a charge in proportion to its two selections
    less one, and the eight together D[n] + D[n-1] - 8. The delayed code always fills from unit 1.
    In the common-centroid order of the reference paper ("Highly Linear Noise-Shaped Pipelined ADC
    Utilizing a Relaxed Accuracy Front-End", Section IV.B, eqs. 23 and 24) the current code fills
    from unit 8, so equal codes use the pairs (i, 9 - i) that gatra.tiles.DAC places about one
    centroid. In the sequential order both fill from unit 1."""
    current, delayed = code("current code", current), code("delayed code", delayed)
    if order not in ORDERS:
        raise ModelError(f"selection order {order!r} is unknown; known: {', '.join(ORDERS)}")
    stored = selected(delayed, from_top=False)
    applied = selected(current, from_top=order == "common-centroid")
    units = range(1, UNITS + 1)
    return Levels(phase1=tuple("N" if unit in stored else "P" for unit in units),
                  phase2=tuple("P" if unit in applied else "N" for unit in units))
