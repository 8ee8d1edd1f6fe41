# ------------------------------------------------------------------
# test_model.py: known-answer tests of the tap model
# ------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from tillertap import model
from tillertap.model import F0, FULL_SCALE, ParameterError, SLOT

CASES = Path(__file__).parent / "cases"
A     = FULL_SCALE
FS    = 1 / SLOT


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def edited(change, **settings):
    mapping = model.as_mapping(model.nominal(**settings))
    change(mapping)
    return model.parameters_from(mapping)


def lines(params, code=1, noise=False, **options):
    values = model.run(params, code, noise=noise, **options)
    return model.spectrum(params, values)


def at(frequencies, amplitudes, f):
    index = int(np.argmin(np.abs(frequencies - f)))
    assert abs(frequencies[index] - f) < 1.0
    return amplitudes[index]


def hold(f, width=SLOT, centre=SLOT / 2):
    return width / SLOT * np.sinc(f * width) * np.exp(-2j * np.pi * f * centre)


def db(x):
    return 20 * math.log10(abs(x))


def chain(mapping, gains):
    buffer, first, second, third, driver = gains
    mapping["buffer"]["gain"] = buffer
    for x in range(8):
        mapping["stage1"][x]["gain"] = first
        mapping["stage3"][x]["gain"] = third
        for c in range(8):
            mapping["stage2"][x][c]["gain"] = second
    mapping["driver"]["gain"] = driver


GAINS = (1.6, 1.1, 1.06, 0.9, 1.3)


# ------------------------------------------------------------------
# Nominal set
# ------------------------------------------------------------------

def test_nominal_gain_is_the_hold_alone():
    assert model.gain_db(model.nominal(), 8) == pytest.approx(
        db(np.sinc(F0 * SLOT)), abs=1e-9)


def test_nominal_record_is_the_source():
    values = model.run(model.nominal(), 3, count=64, noise=False)
    n = np.arange(64)
    assert values == pytest.approx(A * np.cos(2 * np.pi * F0 * n * SLOT),
                                   abs=1e-12)


def test_nominal_fundamental_and_phase():
    f, a = lines(model.nominal())
    assert at(f, a, F0) == pytest.approx(A * hold(F0), abs=1e-12)


# ------------------------------------------------------------------
# Path gain, offset and skew
# ------------------------------------------------------------------

def path_gain(mapping, path=0, error=0.01):
    mapping["stage1"][path]["gain"] *= 1 + error


def test_path_gain_image():
    f, a = lines(edited(path_gain))
    image = F0 - FS / 8
    level = abs(at(f, a, image) / at(f, a, F0))
    weight = abs(hold(image) / hold(F0))
    expected = (0.01 / 8) / (1 + 0.01 / 8)
    assert db(level / weight) == pytest.approx(db(expected), abs=0.005)
    assert db(level / weight) == pytest.approx(-58.1, abs=0.05)
    assert abs(at(f, a, F0 + 6.25e6)) < 1e-15


def test_path_gain_images_at_every_fiftieth():
    f, a = lines(edited(path_gain))
    for image in (F0 + FS / 8, 3 * FS / 8 - F0, FS / 2 - F0):
        level = abs(at(f, a, image) / at(f, a, F0))
        expected = (0.01 / 8) / (1 + 0.01 / 8) * abs(hold(image) / hold(F0))
        assert level == pytest.approx(expected, rel=1e-6)


def offset_at(stage, path=0, offset=2e-3):
    def change(mapping):
        chain(mapping, GAINS)
        if stage == 2:
            for c in range(8):
                mapping["stage2"][path][c]["offset_v"] = offset
        else:
            mapping[f"stage{stage}"][path]["offset_v"] = offset
    return change


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_path_offset_tone(stage):
    f, a = lines(edited(offset_at(stage)))
    ahead = math.prod(GAINS[:stage])          # gain ahead of the offset
    for tone in (50e6, 100e6, 150e6, 200e6):
        level = abs(at(f, a, tone) / at(f, a, F0))
        expected = 2 * 2e-3 / 8 / (A * ahead) * abs(hold(tone) / hold(F0))
        assert level == pytest.approx(expected, rel=1e-9)


def test_path_offset_tone_sign():
    f, a = lines(edited(offset_at(1, path=0, offset=-2e-3)))
    dc = at(f, a, 0.0)
    assert dc.real == pytest.approx(-2e-3 / 8 * math.prod(GAINS[1:]), rel=1e-9)


def skew(mapping, path=0, late=10e-12):
    mapping["stage1"][path]["skew_s"] = late


def test_skew_image_is_in_quadrature_with_gain_image():
    image = F0 - FS / 8
    f, a = lines(edited(path_gain))
    gain_image = at(f, a, image)
    f, a = lines(edited(skew))
    skew_image = at(f, a, image)
    fundamental = at(f, a, F0)

    turn = math.degrees(np.angle(skew_image / gain_image))
    assert turn == pytest.approx(90.0, abs=0.5)

    level = abs(skew_image / fundamental) * abs(hold(F0) / hold(image))
    assert level == pytest.approx(2 * math.pi * F0 * 10e-12 / 8, rel=0.01)


def test_early_skew_turns_the_other_way():
    f, a = lines(edited(path_gain))
    gain_image = at(f, a, F0 - FS / 8)
    f, a = lines(edited(lambda m: skew(m, late=-10e-12)))
    turn = math.degrees(np.angle(at(f, a, F0 - FS / 8) / gain_image))
    assert turn == pytest.approx(-90.0, abs=0.5)


def test_path_fault_moves_sfdr():
    f, a = lines(model.nominal())
    clean = model.sfdr_dbc(f, a)
    f, a = lines(edited(lambda m: path_gain(m, path=3, error=0.2)))
    images = [F0 + k * FS / 8 for k in (-2, -1, 1)]
    images += [k * FS / 8 - F0 for k in (1, 2, 3, 4)]
    worst = max(abs(hold(image)) for image in images)
    assert clean > 150
    assert model.sfdr_dbc(f, a) == pytest.approx(
        -db(0.2 / 8 / (1 + 0.2 / 8) * worst / abs(hold(F0))), abs=1e-6)


# ------------------------------------------------------------------
# Cubic terms
# ------------------------------------------------------------------

K3 = -2.0
FOLDED = FS - 3 * F0               # 95.3125 MHz


def cubic_at(stage, k3=K3):
    def change(mapping):
        chain(mapping, GAINS)
        if stage == "buffer" or stage == "driver":
            mapping[stage]["k3"] = k3
        elif stage == "stage2":
            mapping["stage2_k3"] = [k3] * 8
        else:
            for x in range(8):
                mapping[stage][x]["k3"] = k3
    return change


AHEAD = {"buffer": 1.0, "stage1": GAINS[0], "stage2": math.prod(GAINS[:2]),
         "stage3": math.prod(GAINS[:3]), "driver": math.prod(GAINS[:4])}


@pytest.mark.parametrize("stage", AHEAD)
@pytest.mark.parametrize("k3", [K3, -K3])
def test_third_harmonic(stage, k3):
    f, a = lines(edited(cubic_at(stage, k3)))
    swing = A * AHEAD[stage]
    expected = (k3 * swing**2 / 4) / (1 + 3 * k3 * swing**2 / 4)

    # signed ratio with each line's own hold taken out
    ratio = (at(f, a, FOLDED) / hold(FOLDED)) / (at(f, a, F0) / hold(F0))
    assert ratio.real == pytest.approx(expected, rel=1e-6)
    assert abs(ratio.imag) < 1e-9
    assert abs(FOLDED - 95.3125e6) < 1


# ------------------------------------------------------------------
# Droop
# ------------------------------------------------------------------

def droop(gain=-0.002, offset=0.5e-3, hold_frames=1):
    def change(mapping):
        chain(mapping, GAINS)
        for x in range(8):
            mapping["droop"][x] = {"gain_per_frame": gain,
                                   "offset_v_per_frame": offset}
    return edited(change, hold_frames=hold_frames)


def test_droop_gain_with_code():
    params = droop()
    drop = model.gain_db(params, 8) - model.gain_db(params, 1)
    assert drop == pytest.approx(7 * db(1 - 0.002), abs=1e-6)
    assert model.gain_db(params, 1) == pytest.approx(
        db(math.prod(GAINS) * np.sinc(F0 * SLOT)), abs=1e-9)


def test_droop_counts_from_hold_frames():
    params = droop(hold_frames=4)
    base = db(math.prod(GAINS) * np.sinc(F0 * SLOT))
    assert model.gain_db(params, 4) == pytest.approx(base, abs=1e-9)
    assert model.gain_db(params, 8) - base == pytest.approx(
        4 * db(1 - 0.002), abs=1e-6)
    assert model.gain_db(params, 1) - base == pytest.approx(
        -3 * db(1 - 0.002), abs=1e-6)


def test_droop_offset_with_code():
    params = droop()
    after = GAINS[2] * GAINS[3] * GAINS[4]
    for code in (1, 8):
        values = model.run(params, code, amplitude=0.0, noise=False)
        factor = (1 - 0.002) ** (code - 1)
        assert values.mean() == pytest.approx(
            (code - 1) * 0.5e-3 * factor * after, abs=1e-15)


# ------------------------------------------------------------------
# Caps
# ------------------------------------------------------------------

def cap(gain=1.0, offset=0.0, path=2, index=5):
    def change(mapping):
        chain(mapping, GAINS)
        mapping["stage2"][path][index]["gain"] *= gain
        mapping["stage2"][path][index]["offset_v"] = offset
    return edited(change)


def test_cap_gain_images():
    f, a = lines(cap(gain=1.02))
    error = 1.02 - 1
    for step in (-3, -1, 1, 3, 8):
        image = F0 + step * 6.25e6
        level = abs(at(f, a, image) / at(f, a, F0))
        expected = (error / 64) / (1 + error / 64) * abs(hold(image) / hold(F0))
        assert level == pytest.approx(expected, rel=1e-6)


def test_cap_offset_tones():
    params = cap(offset=3e-3)
    f, a = lines(params)
    ahead = GAINS[0] * GAINS[1]
    for tone in (6.25e6, 12.5e6, 93.75e6, 200e6):
        level = abs(at(f, a, tone) / at(f, a, F0))
        expected = 2 * 3e-3 / 64 / (A * ahead) * abs(hold(tone) / hold(F0))
        assert level == pytest.approx(expected, rel=1e-9)
    assert model.offset_tone_dbc(f, a) == pytest.approx(
        db(2 * 3e-3 / 64 / (A * ahead) * abs(hold(6.25e6) / hold(F0))),
        abs=1e-9)


# ------------------------------------------------------------------
# kT/C
# ------------------------------------------------------------------

CAPACITANCE = {1: 250e-15, 2: 200e-15, 3: 600e-15}


@pytest.mark.parametrize("event", [1, 2, 3])
def test_ktc_rms_of_each_event(event):
    capacitance = [1.0, 1.0, 1.0]          # 1 F is silent
    capacitance[event - 1] = CAPACITANCE[event]
    params = edited(lambda m: chain(m, GAINS), capacitance=capacitance)
    values = model.run(params, 1, count=16384, amplitude=0.0, seed=11)
    kelvin = 27.0 + 273.15
    expected = math.sqrt(2 * 1.380649e-23 * kelvin / CAPACITANCE[event])
    expected *= math.prod(GAINS[event:])
    assert values.std() == pytest.approx(expected, rel=0.02)
    assert abs(values.mean()) < 4 * expected / math.sqrt(16384)


def test_noise_off_and_seeds():
    params = model.nominal()
    quiet = model.run(params, 1, count=256, amplitude=0.0, noise=False)
    assert np.all(quiet == 0.0)
    first = model.run(params, 1, count=256, seed=4)
    again = model.run(params, 1, count=256, seed=4)
    other = model.run(params, 1, count=256, seed=5)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ------------------------------------------------------------------
# Output pulse
# ------------------------------------------------------------------

def pulses(width=SLOT, centre=SLOT / 2, paths=range(8)):
    def change(mapping):
        for x in paths:
            mapping["stage3"][x]["width_s"] = width
            mapping["stage3"][x]["centre_s"] = centre
    return edited(change)


def test_narrow_pulse_scales_f0():
    narrow = 2.0e-9
    drop = model.gain_db(pulses(width=narrow), 1) - model.gain_db(
        model.nominal(), 1)
    expected = db(narrow / SLOT * np.sinc(F0 * narrow) / np.sinc(F0 * SLOT))
    assert drop == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-1.59, abs=0.01)


def test_centre_shift_is_a_delay():
    f, a = lines(model.nominal())
    centred = at(f, a, F0)
    f, a = lines(pulses(centre=1.0e-9))
    early = at(f, a, F0)
    assert abs(early) == pytest.approx(abs(centred), rel=1e-12)
    turn = np.angle(early / centred)
    assert turn == pytest.approx(2 * np.pi * F0 * 0.25e-9, abs=1e-9)


def test_one_narrow_path_gives_an_image():
    f, a = lines(pulses(width=2.0e-9, paths=[4]))
    line = at(f, a, F0 + FS / 8)
    fundamental = at(f, a, F0)
    image = F0 + FS / 8
    difference = hold(image, width=2.0e-9) - hold(image)
    mean = (7 * hold(F0) + hold(F0, width=2.0e-9)) / 8
    expected = abs(difference / 8) / abs(mean)
    assert abs(line / fundamental) == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------
# Block gains
# ------------------------------------------------------------------

def test_block_gains_multiply_to_the_gain():
    params = droop()
    gains = model.block_gains_db(params)
    assert gains["buffer"] == pytest.approx(db(GAINS[0]), abs=1e-12)
    assert gains["stage2"] == pytest.approx(
        db(GAINS[2] * (1 - 0.002) ** 7), abs=1e-12)
    assert gains["pulse"] == pytest.approx(db(np.sinc(F0 * SLOT)), abs=1e-12)
    assert gains["product"] == pytest.approx(model.gain_db(params, 8),
                                             abs=1e-9)


# ------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------

STEP = FS / 4096                  # 6.25 MHz is 64 lines


def synthetic(levels):
    frequencies = np.arange(2049) * STEP
    amplitudes = np.zeros(2049, dtype=complex)
    for line, level in levels.items():
        amplitudes[line] = level
    return frequencies, amplitudes


TONE = 1040                       # f0
BIG  = {0: 0.5, 512: 0.2, 2048: 0.1, TONE: 1.0}


@pytest.mark.parametrize("order", [(0.01, 0.03), (0.03, 0.01)])
def test_sfdr_takes_the_largest_spur(order):
    low, high = order
    f, a = synthetic({**BIG, 307: low, 1537: -1j * high})
    assert model.sfdr_dbc(f, a) == pytest.approx(-db(0.03), abs=1e-9)
    where, _ = model.largest_spur(f, a)
    assert where == (1537 if high > low else 307) * STEP


@pytest.mark.parametrize("order", [(0.004, 0.02), (0.02, 0.004)])
def test_offset_tones_take_the_largest(order):
    first, second = order
    f, a = synthetic({0: 0.5, TONE: 1.0, 128: first, 2048: -second,
                      717: 0.3})
    assert model.offset_tone_dbc(f, a) == pytest.approx(db(0.02), abs=1e-9)
    where, _ = model.largest_tone(f, a)
    assert where == (128 if first > second else 2048) * STEP


def test_sfdr_needs_f0_on_a_line():
    f, a = synthetic({TONE: 1.0, 307: 0.01})
    with pytest.raises(ValueError, match="coherent"):
        model.sfdr_dbc(f, a, f0=F0 + STEP / 2)
    f, a = synthetic({307: 0.01})
    with pytest.raises(ValueError, match="no tone"):
        model.sfdr_dbc(f, a)


# ------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 9, 2.0, True])
def test_run_rejects_codes(code):
    with pytest.raises(ValueError, match="code"):
        model.run(model.nominal(), code)


def test_gain_needs_a_coherent_tone():
    with pytest.raises(ValueError, match="cycles"):
        model.gain_db(model.nominal(), 8, frequency=100.1e6)
    with pytest.raises(ValueError, match="outside"):
        model.gain_db(model.nominal(), 8, frequency=FS)
    with pytest.raises(ValueError, match="no tone"):
        model.gain_db(model.nominal(), 8, amplitude=0.0)


# ------------------------------------------------------------------
# Parameter-set files
# ------------------------------------------------------------------

def test_valid_set_loads():
    params = model.load(CASES / "params_valid.json")
    assert params.corner == "tt" and params.seed == 3 and params.mismatch
    assert params.stage2.gain.shape == (8, 8)
    raw = json.loads((CASES / "params_valid.json").read_text())
    assert params.stage2.gain[5, 2] == raw["stage2"][5][2]["gain"]
    assert params.stage3.width_s[7] == raw["stage3"][7]["width_s"]
    assert model.as_mapping(params) == raw


@pytest.mark.parametrize("name, message", [
    ("params_missing.json",        "no such parameter set"),
    ("params_truncated.json",      "not JSON"),
    ("params_no_driver.json",      "missing driver"),
    ("params_seven_paths.json",    "stage1: 7 entries, expected 8"),
    ("params_seven_caps.json",     r"stage2\[4\]: 7 entries, expected 8"),
    ("params_nan_offset.json",     r"stage1\[2\]\.offset_v: nan is not finite"),
    ("params_text_gain.json",      r"stage3\[6\]\.gain: '0.98' is not a number"),
    ("params_no_skew.json",        r"stage1\[0\]: missing skew_s"),
    ("params_zero_width.json",     r"stage3\[1\]\.width_s: 0.0 must be above"),
    ("params_spare_key.json",      "unknown stage4"),
])
def test_bad_sets_fail(name, message):
    with pytest.raises(ParameterError, match=message):
        model.load(CASES / name)


@pytest.mark.parametrize("edit, message", [
    (lambda m: m.pop("ktc"),                          "missing ktc"),
    (lambda m: m.update(hold_frames=0),               "hold_frames"),
    (lambda m: m.update(mismatch="yes"),              "mismatch"),
    (lambda m: m.update(seed=1.5),                    "seed"),
    (lambda m: m["droop"][3].update(gain_per_frame=True),
     r"droop\[3\]\.gain_per_frame"),
    (lambda m: m["stage2_k3"].append(0.0),            "stage2_k3: 9 entries"),
    (lambda m: m["ktc"].update(stage2_f=-1e-15),      r"ktc\.stage2_f"),
    (lambda m: m["buffer"].update(gain=float("inf")), r"buffer\.gain: inf"),
])
def test_bad_mappings_fail(edit, message):
    with pytest.raises(ParameterError, match=message):
        edited(edit)
