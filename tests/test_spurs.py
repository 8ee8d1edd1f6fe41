# ------------------------------------------------------------------
# test_spurs.py: worst code of the model's spurs
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from tillertap import model, spurs


def varied(stage1_gain=1.0, gain_per_frame=0.0, cap_offset=0.0,
           offset_per_frame=0.0):
    """Nominal set with path 0's gain, its droop and its caps' offsets changed."""
    mapping = model.as_mapping(model.nominal())
    mapping["stage1"][0]["gain"] = stage1_gain
    mapping["droop"][0] = {"gain_per_frame": gain_per_frame,
                           "offset_v_per_frame": offset_per_frame}
    for cap in mapping["stage2"][0]:
        cap["offset_v"] = cap_offset
    return model.parameters_from(mapping)


def figures(params, codes=(1, 8)):
    return dict(spurs.worst_spurs(params, codes=codes, record=4096, seed=1,
                                  noise=False))


def image_dbc(error):
    """Largest image of one path's gain error, at 1.5625 MHz after the hold."""
    hold = (np.sinc(model.F0 * model.SLOT)
            / np.sinc(1.5625e6 * model.SLOT))
    return -20 * math.log10(error / 8 / hold)


# ------------------------------------------------------------------
# Worst code, both orders
# ------------------------------------------------------------------

def test_sfdr_worst_at_code_8_when_droop_grows_the_image():
    # path 0 drifts 0.2 % a frame, so code 8 carries a 1.4 % path error
    found = figures(varied(gain_per_frame=0.002))
    assert found["sfdr_code"] == 8
    assert found["sfdr_dbc"] == pytest.approx(image_dbc(1.002 ** 7 - 1),
                                              abs=0.05)


def test_sfdr_worst_at_code_1_when_droop_cancels_the_image():
    found = figures(varied(stage1_gain=1.002 ** 7, gain_per_frame=-0.002))
    assert found["sfdr_code"] == 1
    assert found["sfdr_dbc"] == pytest.approx(image_dbc(1.002 ** 7 - 1),
                                              abs=0.05)


def test_offset_tone_worst_at_code_8():
    found = figures(varied(cap_offset=1e-3, offset_per_frame=0.2e-3))
    assert found["offset_tone_code"] == 8
    assert found["offset_tone_mhz"] == pytest.approx(50 * round(
        found["offset_tone_mhz"] / 50), abs=1e-6)


def test_offset_tone_worst_at_code_1():
    found = figures(varied(cap_offset=2e-3, offset_per_frame=-0.1e-3))
    assert found["offset_tone_code"] == 1


def test_offset_tone_level_follows_the_path_offset():
    # 2.4 mV on path 0 at code 8 against 1.0 mV at code 1: the two tone
    # levels differ by the ratio of the offsets
    found8 = figures(varied(cap_offset=1e-3, offset_per_frame=0.2e-3), codes=(8,))
    found1 = figures(varied(cap_offset=1e-3, offset_per_frame=0.2e-3), codes=(1,))
    step = found8["offset_tone_dbc"] - found1["offset_tone_dbc"]
    assert step == pytest.approx(20 * math.log10(2.4 / 1.0), abs=0.05)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

def test_no_code_fails():
    with pytest.raises(ValueError):
        spurs.worst_spurs(model.nominal(), codes=())
