# ----------------------------------------------------------------------------
# test_power_hand.py  Load power of the bench against C V^2 f
# ----------------------------------------------------------------------------
"""The load part of the power bench at the typical corner, against C V^2 f.

The copies at 10 fF and 90 fF differ only in their load, so the difference
of their power is the 80 fF load's C V^2 f at 100 MHz, less the change of the
output stage's short-circuit current, which falls as the load grows. That
change is 0.3 % for idulc_levelup_1 and 14 % for the kit's cell, so only the
project's cell is held, within 5 %, which still catches a factor of 2.
"""

import pytest

from idulc import results

FREQUENCY = 100e6
TOLERANCE = 0.05


def result():
    return results.one("levelup_1_transient", "typ_1p20V_3p30V_25C")


def load_power_uw(farads, vddh):
    return 1e6 * farads * vddh ** 2 * FREQUENCY


@pytest.mark.parametrize("low, high, farads", [
    ("power_10f_uw", "power_90f_uw", 80e-15),
    ("power_10f_uw", "power_uw",     35e-15),
    ("power_uw",     "power_90f_uw", 45e-15),
])
def test_load_power_is_c_v2_f(low, high, farads):
    record = result()
    figures = record["figures"]
    measured = figures[high] - figures[low]
    expected = load_power_uw(farads, record["vddh"])
    assert measured == pytest.approx(expected, rel=TOLERANCE)


def test_internal_power_is_power_less_the_load():
    record = result()
    figures = record["figures"]
    expected = figures["power_uw"] - load_power_uw(45e-15, record["vddh"])
    assert figures["internal_uw"] == pytest.approx(expected, rel=1e-4)


def test_the_result_is_the_typical_corner():
    record = result()
    assert (record["point"], record["process"], record["vddh"], record["temp"]) == ("typ_1p20V_3p30V_25C", "tt", 3.3, 25.0)
