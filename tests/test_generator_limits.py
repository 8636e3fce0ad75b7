"""Sizes that the generator refuses because it could not draw them clean: a diffusion too far from its tap
for latch-up, and a band of element columns too narrow for its straps and drops. Both were drawn once by
the least-area study's first winner, which failed DRC and LVS."""

import re
from pathlib import Path

import pytest
import yaml

from sielay import feedback_dac
from sielay import request as requests
from sielay.build import builder
from sielay.drawing import LayoutError

ROOT = Path(__file__).resolve().parent.parent


def spec(tmp_path, name, **changes):
    data = yaml.safe_load((ROOT / "specs" / f"{name}.yaml").read_text())
    for key, value in changes.items():
        group, field = key.split("__") if "__" in key else (None, key)
        (data[group] if group else data)[field] = value
    path = tmp_path / f"{name}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return requests.load(path)


# latch-up: the steering row's diffusion reaches 2.64 um more than its finger's width from the tap above it

def test_finger_just_inside_latchup_is_drawn(tmp_path):
    # 12.36 um reaches 14.995 um, on the 5 nm grid the last width under 15 um
    element = spec(tmp_path, "dac_element", steering__w=12.36, steering__fingers=1)
    builder(element)(element, None)


def test_two_fingers_of_7_um_are_drawn(tmp_path):
    element = spec(tmp_path, "dac_element")
    builder(element)(element, None)


@pytest.mark.parametrize("w, reach", [(12.37, "15.01"), (14, "16.64")])
def test_finger_past_latchup_is_refused(tmp_path, w, reach):
    element = spec(tmp_path, "dac_element", steering__w=w, steering__fingers=1)
    with pytest.raises(LayoutError, match=rf"^the row's diffusion reaches {reach} um from its tap, where latch-up "
                                          rf"asks under 15 um; its widest finger is {w:g} um$"):
        builder(element)(element, None)


# straps and drops: 2 per band and 5 local nets at 0.9 um, one strap and the metal3 spacing after the last

def test_bands_of_four_fit_the_column(tmp_path):
    dac = spec(tmp_path, "feedback_dac")
    assert dac.per_band == 4
    feedback_dac.draw(dac)


def test_bands_of_five_do_not_fit_the_column(tmp_path):
    dac = spec(tmp_path, "feedback_dac", per_band=5)
    with pytest.raises(LayoutError, match=re.escape("feedback_dac: the 15 straps and drops of a column in bands of 5 "
                                                    "need 13.34 um, the column is 12.83 um wide")):
        feedback_dac.draw(dac)


def test_one_wide_finger_narrows_the_column_below_its_straps(tmp_path):
    dac = spec(tmp_path, "feedback_dac", steering__w=12, steering__fingers=1)
    with pytest.raises(LayoutError, match=re.escape("need 11.54 um, the column is 10.27 um wide")):
        feedback_dac.draw(dac)


def test_too_few_columns_for_the_bands_is_refused(tmp_path):
    with pytest.raises(requests.RequestError, match="15 elements in bands of 3 make 5 bands, more than the 3"):
        spec(tmp_path, "feedback_dac", per_band=3)


# the bridge: neighbouring units 1.8 um apart alternate between two tiers, so a tier's capacitors stand 3.6 um
# apart, and capm.11 keeps each 1.34 um from the next one's bottom plate, 0.2 um wider than the capacitor

def test_bridge_at_the_widest_that_keeps_the_capacitor_space(tmp_path):
    dac = spec(tmp_path, "feedback_dac", bridge={"device": "cap_mim_m3_1", "w": 6.5, "l": 2.06})
    feedback_dac.draw(dac)


def test_bridge_past_the_capacitor_space_is_refused(tmp_path):
    dac = spec(tmp_path, "feedback_dac", bridge={"device": "cap_mim_m3_1", "w": 6.5, "l": 2.07})
    with pytest.raises(LayoutError, match=re.escape("feedback_dac: bridge capacitors 2.07 um wide, 3.60 um apart in a "
                                                    "tier, come closer than 1.34 um to the next one's bottom plate")):
        feedback_dac.draw(dac)


def test_bridge_needs_two_stripes_per_unit(tmp_path):
    with pytest.raises(requests.RequestError, match="the units have 4"):
        spec(tmp_path, "feedback_dac", resistors__stripes_per_unit=4)


def test_bridge_joins_each_inner_end_to_its_own_strap(tmp_path):
    dac = spec(tmp_path, "feedback_dac")
    bridges = [line.split() for line in feedback_dac.netlist_lines(dac) if line.startswith("XC")]
    assert len(bridges) == 30
    assert ["XCrp_3", "np_3", "rp_3_1", "sky130_fd_pr__cap_mim_m3_1", "w=6.5", "l=2"] in bridges
    assert ["XCrm_14", "nm_14", "rm_14_1", "sky130_fd_pr__cap_mim_m3_1", "w=6.5", "l=2"] in bridges
    straps = {line.split()[2] for line in feedback_dac.netlist_lines(dac) if line.startswith("XR")}
    assert {bridge[2] for bridge in bridges} <= straps
