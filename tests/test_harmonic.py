# ------------------------------------------------------------------
# test_harmonic.py: third harmonic figures of the harmonic bench
# ------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from test_post import printed
from tillertap import harmonic
from tillertap.harmonic import PATHS, SLOTS, TONE
from tillertap.measure import FRAME, FS, SLOT

CASES    = Path(__file__).parent / "cases"
STEP     = 10e-12
VDD      = 1.8
EDGE     = 50e-12
START    = 42e-9                        # window of the short records
STOP     = START + SLOTS * SLOT + 1e-9
SOURCE   = 0.1                          # EMF amplitude, V
GAIN     = 1.6
DELAY    = 0.25e-9                      # clock buffers

# harmonic level of each node's clean stream, dBc
LEVELS   = {"hold": -50.0, "stage1": -45.0, "read": -40.0, "sum": -35.0,
            "vout": -30.0}
DIRTY    = -20.0                        # the nodes away from their instants
FIGURES  = {"hold": "hd3_hold_dbc", "stage1": "hd3_stage1_dbc",
            "read": "hd3_read_dbc", "sum": "hd3_sum_dbc", "vout": "hd3_dbc"}


# ------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------

def grid(stop=STOP, step=STEP):
    return np.arange(round(stop / step) + 1) * step


def pulse(t, rise, fall):
    """Clock of period FRAME, high from rise to fall, 50 ps edges."""
    phase = np.mod(t - rise, FRAME)
    high = fall - rise
    up = np.clip(phase / EDGE + 0.5, 0, 1)
    down = np.clip((high - phase) / EDGE + 0.5, 0, 1)
    return VDD * np.minimum(up, down)


def tone(when, level_dbc, amplitude=GAIN * SOURCE, phase=0.4):
    """Samples of a tone at the instants, with a third harmonic at
    level_dbc and a small second harmonic."""
    angle = 2 * np.pi * TONE * when + phase
    third = amplitude * 10 ** (level_dbc / 20)
    return (amplitude * np.cos(angle) + third * np.cos(3 * angle + 1.1)
            + 1e-4 * amplitude * np.cos(2 * angle) + 0.02)


def held(t, instants, values, before, after, rest):
    """rest, with values over [instant - before, instant + after)."""
    out = np.array(rest, dtype=float)
    for when, value in zip(instants, values):
        inside = (t >= when - before) & (t < when + after)
        out[inside] = value
    return out


def record(levels=LEVELS, dirty=DIRTY, stop=STOP, gain=GAIN, glitch=False):
    """Clocks as the tap's, and each node clean only near the instant at
    which the tap uses it."""
    t = grid(stop)
    data = {"time": t, "vin": SOURCE * np.sin(2 * np.pi * TONE * t),
            "vdd": np.full_like(t, VDD)}
    periods = np.arange(-1, round(stop / FRAME) + 2) * FRAME

    for x in range(PATHS):
        begin = x * SLOT + DELAY
        data[f"sck{x}"] = pulse(t, begin, begin + 2.4e-9)
        data[f"e3_{x}"] = pulse(t, begin + SLOT, begin + 2 * SLOT)
        data[f"ww{x}"] = pulse(t, begin + 2 * SLOT, begin + 7 * SLOT)

        sampled = periods + begin + 2.4e-9
        written = periods + begin + 7 * SLOT
        read = periods + begin + 2 * SLOT - harmonic.LATE
        rest = tone(t, dirty)
        data[f"hold{x}"] = held(t, sampled + harmonic.HOLD_DELAY,
                                tone(sampled, levels["hold"]),
                                0.15e-9, 0.3e-9, rest)
        data[f"stage1_{x}"] = held(t, written, -tone(sampled,
                                                     levels["stage1"]),
                                   0.4e-9, 0.05e-9, -rest)
        data[f"read{x}"] = held(t, read, tone(sampled - FRAME,
                                              levels["read"]),
                                0.3e-9, 0.05e-9, rest)

    # sum and output: one slot at a time, read late in the slot
    starts = np.arange(-8, round(stop / SLOT) + 8) * SLOT + DELAY
    ends = starts + SLOT - harmonic.LATE
    data["sum"] = held(t, ends, tone(starts - FRAME, levels["sum"]),
                       0.3e-9, 0.05e-9, tone(t, dirty))
    output = held(t, starts + SLOT / 2,
                  tone(starts - FRAME, levels["vout"],
                       amplitude=gain * SOURCE),
                  SLOT / 2, SLOT / 2, np.zeros_like(t))
    if glitch:
        output = held(t, starts + 0.3e-9, tone(starts, dirty), 0.3e-9,
                      0.3e-9, output)
    data["vout"] = output
    return data


def write_record(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, fmt="% .12e", header=" ".join(names), comments=" ")
    return path


def figures(data, start=START):
    return dict(harmonic.figures(data, start=start))


@pytest.fixture(scope="module")
def clean():
    return record()


# ------------------------------------------------------------------
# Tone and window
# ------------------------------------------------------------------

def test_folded_lines():
    assert harmonic.folded(3 * TONE) == pytest.approx(70e6)
    assert harmonic.folded(2 * TONE) == pytest.approx(180e6)
    assert harmonic.folded(3 * 101.5625e6) == pytest.approx(95.3125e6)


def test_window_is_coherent_and_clear_of_path_images():
    cycles = TONE * SLOTS * SLOT
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert SLOTS % PATHS == 0
    third = harmonic.folded(3 * TONE)
    bin_width = FS / SLOTS
    images = [harmonic.folded(k * FS / PATHS + sign * TONE)
              for k in range(PATHS) for sign in (-1, 1)]
    lines = [harmonic.folded(k * FS / PATHS) for k in range(PATHS)]
    assert min(abs(third - f) for f in images + lines) >= bin_width


def stream_of(level_dbc, count=SLOTS, f=TONE, gains=None, offsets=None):
    when = np.arange(count) / FS
    angle = 2 * np.pi * f * when + 0.3
    path = np.arange(count) % PATHS
    gain = 1 + (np.zeros(PATHS) if gains is None else gains)[path]
    offset = (np.zeros(PATHS) if offsets is None else offsets)[path]
    return (0.17 * gain * np.cos(angle)
            + 0.17 * 10 ** (level_dbc / 20) * np.cos(3 * angle - 0.8)
            + 3e-4 * np.cos(2 * angle) + offset + 0.85)


@pytest.mark.parametrize("level", [-50.0, -30.0])
def test_tones_give_the_known_third_harmonic(level):
    fit = harmonic.tones(stream_of(level))
    assert harmonic.dbc(fit) == pytest.approx(level, abs=0.01)
    assert abs(fit.fundamental) == pytest.approx(0.17, rel=1e-6)
    assert abs(fit.second) == pytest.approx(3e-4, rel=1e-4)
    assert fit.residue_dbc < -100


def test_tones_leave_path_gains_and_offsets_aside():
    gains = np.array([0.02, -0.01, 0.015, -0.02, 0.0, 0.01, -0.005, -0.01])
    offsets = 1e-3 * np.array([2, -1, 0.5, -2, 1, 0, -0.5, 0])
    fit = harmonic.tones(stream_of(-45.0, gains=gains, offsets=offsets))
    assert harmonic.dbc(fit) == pytest.approx(-45.0, abs=0.05)


def test_short_window_at_112_5_mhz_misreads_path_images():
    # 112.5 MHz over 32 slots puts the third harmonic on the image of the
    # path gains at 62.5 MHz.
    gains = np.array([0.02, -0.01, 0.015, -0.02, 0.0, 0.01, -0.005, -0.01])
    fit = harmonic.tones(stream_of(-45.0, count=32, f=112.5e6, gains=gains))
    assert abs(harmonic.dbc(fit) + 45.0) > 1


def test_f0_over_64_slots_misreads_the_image_at_half_fs_less_f0():
    # Paths alternately 0.5 % high and low put an image of f0 at
    # 98.4375 MHz, 3.125 MHz from its folded third harmonic.
    gains = 0.005 * np.array([1, -1, 1, -1, 1, -1, 1, -1])
    fit = harmonic.tones(stream_of(-45.0, count=64, f=101.5625e6,
                                   gains=gains), f=101.5625e6)
    assert abs(harmonic.dbc(fit) + 45.0) > 1


def test_tones_refuse_a_short_stream():
    with pytest.raises(ValueError, match="do not separate"):
        harmonic.tones(stream_of(-45.0)[:5])


def test_tones_refuse_nan():
    samples = stream_of(-45.0)
    samples[7] = np.nan
    with pytest.raises(ValueError, match="finite"):
        harmonic.tones(samples)


def test_tones_refuse_harmonics_on_one_line():
    with pytest.raises(ValueError, match="one line"):
        harmonic.tones(stream_of(-45.0), f=100e6)


# ------------------------------------------------------------------
# Figures of a record
# ------------------------------------------------------------------

def test_figures_of_each_stage(clean):
    found = figures(clean)
    assert list(found) == [node.figure for node in harmonic.NODES] + \
        ["fundamental_mv", "gain_db"]
    for node, level in LEVELS.items():
        assert found[FIGURES[node]] == pytest.approx(level, abs=0.05)
    assert found["fundamental_mv"] == pytest.approx(1e3 * GAIN * SOURCE,
                                                    rel=2e-3)

    # the staircase output carries the slot's hold
    x = math.pi * TONE / FS
    hold = math.sin(x) / x
    assert found["gain_db"] == pytest.approx(
        20 * math.log10(GAIN * hold), abs=0.02)


def test_figures_in_the_other_order():
    levels = dict(zip(LEVELS, reversed(list(LEVELS.values()))))
    found = figures(record(levels=levels))
    for node, level in levels.items():
        assert found[FIGURES[node]] == pytest.approx(level, abs=0.05)


def test_a_harmonic_twice_as_large_reads_6_db_higher():
    levels = dict(LEVELS, read=LEVELS["read"] + 20 * math.log10(2))
    found = figures(record(levels=levels))
    assert found["hd3_read_dbc"] == pytest.approx(-33.98, abs=0.05)
    assert found["hd3_hold_dbc"] == pytest.approx(-50.0, abs=0.05)


def test_gain_follows_the_output():
    found = figures(record(gain=GAIN / 2))
    assert found["gain_db"] == pytest.approx(
        figures(record())["gain_db"] - 20 * math.log10(2), abs=0.02)


def test_output_read_late_in_the_slot():
    found = figures(record(glitch=True))
    assert found["hd3_dbc"] == pytest.approx(LEVELS["vout"], abs=0.05)


@pytest.mark.parametrize("prefix, figure", [("sck", "hd3_hold_dbc"),
                                            ("ww",  "hd3_stage1_dbc"),
                                            ("e3_", "hd3_read_dbc")])
def test_the_wrong_clock_edge_reads_another_value(clean, prefix, figure):
    data = dict(clean)
    for x in range(PATHS):
        data[f"{prefix}{x}"] = VDD - clean[f"{prefix}{x}"]
    assert abs(figures(data)[figure] - figures(clean)[figure]) > 3


def test_a_path_of_the_wrong_sign_fails(clean):
    data = dict(clean, read3=-clean["read3"])
    with pytest.raises(ValueError, match="wrong sign"):
        figures(data)


def test_paths_out_of_turn_fail(clean):
    data = dict(clean, ww2=clean["ww5"], ww5=clean["ww2"])
    with pytest.raises(ValueError, match="out of turn"):
        figures(data)


def test_a_record_too_short_fails():
    data = record(stop=START + 20 * SLOT)
    with pytest.raises(ValueError, match="read instants"):
        figures(data)


def test_a_dead_clock_fails(clean):
    data = dict(clean, sck4=np.zeros_like(clean["sck4"]))
    with pytest.raises(ValueError, match="sck0 to sck7"):
        figures(data)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def run(capsys, *arguments):
    return printed(capsys, harmonic.main, *arguments)


def test_main_prints_every_figure(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(harmonic, "START", START)
    path = write_record(tmp_path / "harmonic.dat", record())
    status, found, _ = run(capsys, str(path))
    assert status == 0
    assert found["hd3_dbc"] == pytest.approx(-30.0, abs=0.05)
    assert found["hd3_hold_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert len(found) == 7


def test_main_reads_the_run_folder(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(harmonic, "START", START)
    write_record(tmp_path / "harmonic.dat", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, found, _ = run(capsys)
    assert status == 0 and len(found) == 7


def test_main_names_a_missing_column(capsys, tmp_path):
    data = record()
    del data["read3"]
    path = write_record(tmp_path / "harmonic.dat", data)
    status, found, err = run(capsys, str(path))
    assert status == 1 and not found
    assert "missing column read3" in err


def test_main_refuses_a_window_past_the_record(capsys, tmp_path):
    # the bench's own window opens after this record ends
    path = write_record(tmp_path / "harmonic.dat", record())
    status, found, err = run(capsys, str(path))
    assert status == 1 and not found
    assert "read instants" in err


@pytest.mark.parametrize("case, problem", [
    ("harmonic_garbled.dat", "non-numeric"),
    ("harmonic_nan.dat",     "NaN"),
    ("missing.dat",          "no such file"),
])
def test_main_refuses_a_bad_record(capsys, case, problem):
    status, found, err = run(capsys, str(CASES / case))
    assert status == 1 and not found
    assert problem in err and case in err


def test_main_without_a_record(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, _, err = run(capsys)
    assert status == 1 and "SIGNOFF_DIR" in err
