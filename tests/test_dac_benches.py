import math
import re
from pathlib import Path

import pytest

FIXTURES = Path(__file__).parent / "fixtures"

# device-alone share of a 14 um steering switch at tt, doc/switch_sizing.rst
STUDY_SWITCH_PCT = 0.0324


def row(fixture, name):
    text = (FIXTURES / fixture).read_text()
    found = re.findall(rf"^row {name}, (?:met|missed): (\S+) ", text, re.M)
    assert len(found) == 1, f"{fixture} holds {len(found)} results of row {name}"
    return float(found[0])


def printed(fixture, heading, name):
    text = (FIXTURES / fixture).read_text()
    found = re.findall(rf"^{re.escape(heading)}: .*?\b{name}=([^,\s]+)", text, re.M)
    assert len(found) == 1, f"{fixture} holds {len(found)} lines '{heading}' with {name}"
    return float(found[0])


def test_unit_current_at_tt():
    expected = 1e9 * 2 * 0.75 / 3.2e6
    assert expected == pytest.approx(468.75)

    measured = row("dac_elements_tt.txt", "unit_current")
    assert measured == pytest.approx(expected, rel=0.03)


def test_switch_error_at_tt():
    measured = printed("dac_switches_tt.txt", "switches tt", "switch_error_pct")
    assert measured == pytest.approx(STUDY_SWITCH_PCT, rel=0.30)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_switch_error_grows_as_width_shrinks(corner):
    full = printed(f"dac_switches_{corner}.txt", f"switches {corner}", "switch_error_pct")
    quarter = printed(f"dac_switches_w4_{corner}.txt", f"switches {corner}", "switch_error_pct")
    assert quarter > full


def test_width_fault_fails_its_row():
    assert row("dac_switches_w4_ss_cold.txt", "switch_error") > 0.1
    assert row("dac_switches_w4_ss_cold.txt", "switch_error_ss_1v89") > 0.1


def test_unit_variance_pooled_at_tt():
    # two 0.69 um x 507 um stripes per resistor, two resistors per element
    resistor_sigma_pct = 4.64 / math.sqrt(0.69 * 2 * 507)
    element_variance = (resistor_sigma_pct / math.sqrt(2)) ** 2
    assert element_variance == pytest.approx(0.0154, abs=1e-4)

    text = (FIXTURES / "dac_elements_tt_40_samples.txt").read_text()
    assert "at tt, mean of 40 samples" in text
    measured = row("dac_elements_tt_40_samples.txt", "unit_mismatch")
    assert measured == pytest.approx(element_variance, rel=0.30)
