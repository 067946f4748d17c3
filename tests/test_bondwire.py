"""Bondwire resistance of the differentiator against its skin-effect estimate"""

import math

import pytest

from sg13cells.sizing.differentiator import F_CHECK, R_BOND

GOLD_OHM_M = 2.44e-8
MU0 = 4e-7 * math.pi
LENGTH_M = 1.5e-3
DIAMETER_M = 25e-6


def skin_resistance(frequency: float, length: float = LENGTH_M, diameter: float = DIAMETER_M) -> float:
    """Resistance of a round wire whose current flows in one skin depth under its surface."""
    depth = math.sqrt(GOLD_OHM_M / (math.pi * frequency * MU0))
    return GOLD_OHM_M * length / (math.pi * diameter * depth)


def test_bondwire_resistance_is_the_skin_effect_value():
    found = skin_resistance(F_CHECK)
    depth = math.sqrt(GOLD_OHM_M / (math.pi * F_CHECK * MU0))
    print(f"1.5 mm of 25 um gold at {F_CHECK / 1e9:g} GHz: skin depth {depth * 1e6:.2f} um, "
          f"{found:.3f} ohm, design {R_BOND:g} ohm")

    # the skin depth must be well under the radius for the estimate to hold
    assert depth < DIAMETER_M / 10
    assert R_BOND == pytest.approx(found, rel=0.1)
