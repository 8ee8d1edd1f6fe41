# ------------------------------------------------------------------
# test_measure.py: known-answer tests of the measurements
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from tillertap import measure
from tillertap.measure import FRAME, SLOT

STEP     = 5e-12
SAMPLING = 2.425e-9                     # mid-fall of ph[0]
F0       = 101.5625e6
STARTS   = (10e-9, 150e-9, 265e-9)      # tap bursts, codes 8, 4, 1
CODES    = (8, 4, 1)
GAIN     = 0.8
OFFSET   = 3e-3
LATE     = 100e-12

# Off the 5 ps grid, so that no output edge of the model lands on a
# grid point and rounds differently from one burst to the next.
LATENCY  = 1.7013e-9


# ------------------------------------------------------------------
# Synthetic signals
# ------------------------------------------------------------------

def grid(stop, step=STEP):
    return np.arange(round(stop / step) + 1) * step


def burst(t, start, width=30e-9, amplitude=0.1):
    phase = (t - start) / width
    inside = (phase >= 0) & (phase <= 1)
    shape = np.where(inside, np.sin(np.pi * phase)**2, 0.0)
    return amplitude * shape * np.cos(2 * np.pi * F0 * (t - start))


def sampled_at(t):
    return SAMPLING + np.floor((t - SAMPLING) / SLOT) * SLOT


def tap_record(t, late=None, sign=1, gains=(GAIN, GAIN, GAIN)):
    """Bursts at codes 8, 4, 1 through an ideal hold and delay."""
    code = np.select([t < 225e-9, t < 283e-9], [8.0, 4.0], 1.0)
    vin = sum(burst(t, start) for start in STARTS)
    read = sampled_at(t - FRAME * code - LATENCY)
    vout = sum(gain * burst(read - (LATE if index == late else 0.0), start)
               for index, (start, gain) in enumerate(zip(STARTS, gains)))
    return {"time": t, "vin": vin, "vout": sign * vout + OFFSET, "code": code}


@pytest.fixture(scope="module")
def tap():
    return tap_record(grid(345e-9))


# ------------------------------------------------------------------
# Hold and band limit
# ------------------------------------------------------------------

def test_zoh_holds_each_sample_from_its_own_instant():
    t = grid(50e-9)
    held = measure.zoh(t, t)
    for instant in SAMPLING + SLOT * np.arange(1, 18):
        at = int(np.argmin(np.abs(t - instant)))
        assert held[at] == pytest.approx(instant, abs=1e-16)
        assert held[at - 1] == pytest.approx(instant - SLOT, abs=1e-16)
        assert held[at + 499] == pytest.approx(instant, abs=1e-16)


def test_zoh_takes_phase_and_rate():
    t = grid(50e-9)
    held = measure.zoh(t, t, fs=200e6, phase=1e-9)
    at = int(np.argmin(np.abs(t - 21e-9)))
    assert held[at - 1] == pytest.approx(16e-9, abs=1e-16)
    assert held[at] == pytest.approx(21e-9, abs=1e-16)


def test_band_limit_keeps_the_band_and_drops_the_rest():
    t = grid(320e-9 - STEP)
    inside = np.cos(2 * np.pi * 190.625e6 * t + 0.3) + 0.2
    outside = 0.5 * np.cos(2 * np.pi * 209.375e6 * t)
    kept = measure.band_limit(inside + outside, STEP)
    assert np.max(np.abs(kept - inside)) < 1e-3


def test_band_limit_does_not_ring_at_the_record_ends():
    t = grid(300e-9)
    slow = 0.05 + 1e6 * t + 0.1 * np.cos(2 * np.pi * 37.3e6 * t + 1.0)
    kept = measure.band_limit(slow, STEP)
    inner = slice(400, -400)
    assert np.max(np.abs(kept - slow)[inner]) < 2e-3


# ------------------------------------------------------------------
# Delay
# ------------------------------------------------------------------

def test_burst_delay_finds_a_known_delay_and_its_sign():
    t = grid(200e-9)
    x = burst(t, 20e-9)
    y = 0.5 * burst(t, 20e-9 + 83.3017e-9)
    assert measure.burst_delay(t, x, y, 80e-9, 100e-9) == \
        pytest.approx(83.3017e-9, abs=1e-12)
    assert measure.burst_delay(t, y, x, -100e-9, -80e-9) == \
        pytest.approx(-83.3017e-9, abs=1e-12)


def test_burst_delay_refuses_a_peak_on_the_range_edge():
    t = grid(200e-9)
    x = burst(t, 20e-9)
    y = burst(t, 20e-9 + 83.3017e-9)
    with pytest.raises(ValueError, match="edge of the lag range"):
        measure.burst_delay(t, x, y, 85e-9, 88e-9)
    with pytest.raises(ValueError, match="does not fit"):
        measure.burst_delay(t, x, y, 80e-9, 300e-9)


def test_burst_delay_needs_a_uniform_grid():
    t = grid(200e-9)
    t[100] += 1e-12
    x = burst(t, 20e-9)
    with pytest.raises(ValueError, match="uniform"):
        measure.burst_delay(t, x, x, 0.0, 1e-9)


def test_tap_delays_match_code_and_latency(tap):
    bursts = measure.find_bursts(tap["time"], tap["vin"], tap["code"])
    delays = measure.burst_delays(tap["time"], tap["vin"], tap["vout"], bursts)
    latency, residuals = measure.latency_fit(delays, CODES)

    # The hold adds half a slot to the delay of the continuous input.
    assert latency == pytest.approx(LATENCY + SLOT / 2, abs=3e-12)
    assert np.max(np.abs(residuals)) < 1e-12


@pytest.mark.parametrize("late", [0, 2])
def test_a_late_burst_is_the_worst_residual(late):
    record = tap_record(grid(345e-9), late=late)
    bursts = measure.find_bursts(record["time"], record["vin"], record["code"])
    delays = measure.burst_delays(record["time"], record["vin"],
                                  record["vout"], bursts)
    _, residuals = measure.latency_fit(delays, CODES)
    worst = int(np.argmax(np.abs(residuals)))
    assert worst == late
    assert residuals[worst] == pytest.approx(2 * LATE / 3, abs=1e-12)


def test_latency_fit_is_the_mean_excess():
    delays = [160e-9 + 2.1e-9, 80e-9 + 2.0e-9, 20e-9 + 1.9e-9]
    latency, residuals = measure.latency_fit(delays, [8, 4, 1])
    assert latency == pytest.approx(2.0e-9, abs=1e-15)
    assert residuals == pytest.approx([0.1e-9, 0.0, -0.1e-9], abs=1e-15)
    with pytest.raises(ValueError):
        measure.latency_fit([], [])


# ------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------

def test_tone_fit_over_a_non_integer_cycle_count():
    t = 30e-9 + grid(160e-9)
    y = 0.3 * np.cos(2 * np.pi * F0 * t + 0.4) + 0.1
    amplitude = measure.tone_fit(t, y, F0)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(amplitude) == pytest.approx(0.4, abs=1e-9)


def test_tones_fit_separates_close_tones_over_a_short_window():
    t = 35e-9 + grid(160e-9)
    tones = {21.875e6: 0.05, 71.875e6: 0.02, 121.875e6: 0.01}
    y = 0.3 + sum(a * np.cos(2 * np.pi * f * t + f / 1e8)
                  for f, a in tones.items())
    amplitudes = measure.tones_fit(t, y, tones)
    for (f, a), fitted in zip(tones.items(), amplitudes):
        assert abs(fitted) == pytest.approx(a, rel=1e-9)
        assert np.angle(fitted) == pytest.approx(f / 1e8, abs=1e-9)


def test_tones_fit_refuses_a_window_too_short_to_tell_them_apart():
    t = grid(2e-9)
    with pytest.raises(ValueError, match="cannot fit tones"):
        measure.tones_fit(t[:4], np.cos(t[:4] * 1e9), [20e6, 70e6, 120e6])
    with pytest.raises(ValueError, match="no frequencies"):
        measure.tones_fit(t, np.cos(t * 1e9), [])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tone_gains_db_are_per_tone_in_either_order(order):
    t = grid(160e-9)
    frequencies = [[21.875e6, 121.875e6][i] for i in order]
    gains = [[-1.0, -2.5][i] for i in order]
    x = sum(0.05 * np.cos(2 * np.pi * f * t) for f in frequencies)
    y = sum(0.05 * 10**(g / 20) * np.sin(2 * np.pi * f * t)
            for f, g in zip(frequencies, gains))
    assert measure.tone_gains_db(t, x, y, frequencies) == \
        pytest.approx(gains, abs=1e-6)


def test_tone_gains_db_drops_the_fitted_images():
    t = grid(100e-9)
    f, image = 121.875e6, 400e6 - 121.875e6
    x = 0.05 * np.cos(2 * np.pi * f * t)
    y = 0.04 * np.cos(2 * np.pi * f * t) + 0.02 * np.cos(2 * np.pi * image * t)
    assert measure.tone_gains_db(t, x, y, [f], [image]) == \
        pytest.approx([20 * math.log10(0.8)], abs=1e-6)
    assert measure.tone_gains_db(t, x, y, [f]) != \
        pytest.approx([20 * math.log10(0.8)], abs=1e-3)


def test_tone_gain_db_is_output_over_input():
    t = grid(160e-9)
    x = 0.1 * np.cos(2 * np.pi * F0 * t)
    y = 0.1 * 10**(-3 / 20) * np.sin(2 * np.pi * F0 * t) - 0.02
    assert measure.tone_gain_db(t, x, y, F0) == pytest.approx(-3.0, abs=0.01)
    assert measure.tone_gain_db(t, y, x, F0) == pytest.approx(3.0, abs=0.01)


def test_tone_gain_db_needs_an_input_tone():
    t = grid(160e-9)
    with pytest.raises(ValueError, match="no input tone"):
        measure.tone_gain_db(t, np.zeros_like(t), np.cos(t * 1e9), F0)


@pytest.mark.parametrize("gains", [(-0.1, -0.6, -1.8), (-1.8, -0.6, -0.1),
                                   (-0.6, -1.8, -0.1), (-0.6, -0.1, -1.8)])
def test_flatness_is_max_less_min_in_any_order(gains):
    assert measure.flatness_db(gains) == pytest.approx(1.7, abs=1e-12)


@pytest.mark.parametrize("gains", [(), (-0.1, math.nan, -1.8)])
def test_flatness_refuses_missing_gains(gains):
    with pytest.raises(ValueError):
        measure.flatness_db(gains)


# ------------------------------------------------------------------
# Power
# ------------------------------------------------------------------

def test_power_is_the_mean_over_whole_frames():
    t = grid(200e-9)
    idd = 0.010 + 0.030 * (np.mod(t, FRAME) < SLOT)
    vdd = np.full_like(t, 1.8)
    expected = 1e3 * 1.8 * (0.010 + 0.030 / 8)
    assert measure.power_mw(t, vdd, idd, 7.3e-9, 3) == \
        pytest.approx(expected, rel=1e-3)
    assert measure.power_mw(t, 2 * vdd, idd, 7.3e-9, 3) == \
        pytest.approx(2 * expected, rel=1e-3)


def test_power_refuses_a_window_past_the_record():
    t = grid(100e-9)
    with pytest.raises(ValueError, match="do not fit"):
        measure.power_mw(t, np.ones_like(t), np.ones_like(t), 30e-9, 4)


# ------------------------------------------------------------------
# Codes and bursts
# ------------------------------------------------------------------

def test_code_in_force_folds_0_and_9_to_15():
    assert list(measure.code_in_force([0, 1, 4.0001, 8, 9, 15])) == \
        [1, 1, 4, 8, 8, 8]
    for wrong in (-1, 16):
        with pytest.raises(ValueError, match="0 to 15"):
            measure.code_in_force([1, wrong])


def test_code_segments_pass_over_bit_switching():
    t = grid(100e-9)
    code = np.select([t < 40e-9, t < 40.2e-9], [1.0, 3.0], 8.0)
    segments = measure.code_segments(t, code)
    assert [segment.code for segment in segments] == [1, 8]
    assert segments[0].end == pytest.approx(40e-9, abs=STEP)
    assert segments[1].start == pytest.approx(40.2e-9, abs=STEP)
    assert segments[1].end == pytest.approx(100e-9, abs=STEP)


def test_code_segments_keep_a_glitch_inside_one_code():
    t = grid(100e-9)
    code = np.select([t < 40e-9, t < 40.2e-9], [1.0, 3.0], 1.0)
    assert [s.code for s in measure.code_segments(t, code)] == [1, 3, 1]


def test_find_bursts_gives_extent_and_code(tap):
    bursts = measure.find_bursts(tap["time"], tap["vin"], tap["code"])
    assert [burst.code for burst in bursts] == list(CODES)
    for burst, start in zip(bursts, STARTS):
        assert start < burst.start < start + 3e-9
        assert start + 27e-9 < burst.end < start + 30e-9


@pytest.mark.parametrize("eight, four", [(235e-9, 283e-9), (225e-9, 270e-9)])
def test_find_bursts_refuses_a_code_change_in_an_output_window(tap, eight,
                                                              four):
    # The code-4 burst's output window spans about 232 to 278 ns.
    t = tap["time"]
    code = np.select([t < eight, t < four], [8.0, 4.0], 1.0)
    with pytest.raises(ValueError, match="no code of 1 to 8"):
        measure.find_bursts(t, tap["vin"], code)


def test_find_bursts_refuses_a_cut_burst(tap):
    cut = tap["time"] < 290e-9
    with pytest.raises(ValueError, match="cut"):
        measure.find_bursts(tap["time"][cut], tap["vin"][cut],
                            tap["code"][cut])


def test_find_bursts_refuses_a_flat_input(tap):
    with pytest.raises(ValueError, match="no bursts"):
        measure.find_bursts(tap["time"], np.zeros_like(tap["vin"]),
                            tap["code"])


# ------------------------------------------------------------------
# Burst error
# ------------------------------------------------------------------

def test_burst_error_of_an_ideal_tap(tap):
    fit = measure.burst_error_db(tap["time"], tap["vin"], tap["vout"],
                                 tap["code"])
    assert fit.error_db < -40
    assert 20 * math.log10(fit.gain) == \
        pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert fit.offset == pytest.approx(OFFSET, abs=1e-5)
    assert fit.latency == pytest.approx(LATENCY, abs=5e-12)


def test_burst_error_of_unequal_burst_gains():
    # One gain is fitted to all bursts, so gains of 0.9, 0.8 and 0.7 on
    # equal bursts leave 0.02 / (3 x 0.8^2) of the fitted reference.
    record = tap_record(grid(345e-9), gains=(0.9, 0.8, 0.7))
    fit = measure.burst_error_db(record["time"], record["vin"],
                                 record["vout"], record["code"])
    assert fit.gain == pytest.approx(0.8, abs=1e-3)
    expected = 10 * math.log10(0.02 / 1.92)
    assert fit.error_db == pytest.approx(expected, abs=0.05)


def test_an_inverted_output_is_not_a_good_burst():
    record = tap_record(grid(345e-9), sign=-1)
    fit = measure.burst_error_db(record["time"], record["vin"],
                                 record["vout"], record["code"])
    assert fit.error_db > -20


def test_a_late_burst_raises_the_burst_error(tap):
    record = tap_record(grid(345e-9), late=1)
    good = measure.burst_error_db(tap["time"], tap["vin"], tap["vout"],
                                  tap["code"])
    late = measure.burst_error_db(record["time"], record["vin"],
                                  record["vout"], record["code"])
    assert late.error_db > good.error_db + 20
