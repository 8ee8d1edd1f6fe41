# ------------------------------------------------------------------
# test_post.py: record reading and bench post scripts
# ------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import GAIN, LATENCY, grid, sampled_at, tap_record
from tillertap import post, waves
from tillertap.measure import FRAME, SLOT

CASES    = Path(__file__).parent / "cases"
ROOT     = Path(__file__).parent.parent
RECORD   = 20e-12                       # time step of the written records
F0       = 101.5625e6
TONES    = {"gain_21_db": 21.875e6, "gain_72_db": 71.875e6,
            "gain_122_db": 121.875e6}


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def write_record(path, data):
    """Write data as ngspice wrdata does with wr_singlescale, wr_vecnames."""
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, fmt="% .12e", header=" ".join(names), comments=" ")
    return path


def printed(capsys, main, *arguments):
    """Exit status, printed figures and error text of a command's main."""
    status = main(arguments)
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line: {line}"
        figures[name] = float(value)
    return status, figures, err


def run(capsys, *arguments):
    return printed(capsys, post.main, *arguments)


def run_record(capsys, tmp_path, bench, record):
    return run(capsys, bench,
               str(write_record(tmp_path / f"{bench}.dat", record)))


def sinc_db(f):
    x = math.pi * f / 400e6
    return 20 * math.log10(math.sin(x) / x)


def hold_record(t, change=250e-9, codes=(1.0, 8.0), gains=(0.9, 0.9)):
    def source(time):
        return 0.1 * np.cos(2 * np.pi * F0 * time + 0.7)

    code = np.where(t < change, codes[0], codes[1])
    gain = np.where(t < change, gains[0], gains[1])
    read = sampled_at(t - FRAME * code - LATENCY)
    idd = 0.015 + 0.020 * (np.mod(t, FRAME) < SLOT)
    return {"time": t, "vin": source(t), "vout": gain * source(read) + 0.01,
            "code": code, "vdd": np.full_like(t, 1.8), "idd": idd}


def band_record(t, code=1.0):
    def source(time):
        return sum(0.05 * np.cos(2 * np.pi * f * time + index)
                   for index, f in enumerate(TONES.values()))

    read = sampled_at(t - FRAME * code - LATENCY)
    return {"time": t, "vin": source(t), "vout": 0.9 * source(read),
            "code": np.full_like(t, code)}


# ------------------------------------------------------------------
# Reading records
# ------------------------------------------------------------------

def test_read_gives_columns_by_name():
    data = waves.read(CASES / "no_code.dat")
    assert list(data) == ["time", "vin", "vout"]
    assert data["vout"][2] == pytest.approx(-4e-4)


def test_resample_puts_a_record_on_a_uniform_grid(tmp_path):
    t = np.sort(np.random.default_rng(7).uniform(0, 50e-9, 4000))
    t = np.concatenate([[0.0], t, [50e-9]])
    path = write_record(tmp_path / "uneven.dat",
                        {"time": t, "vin": np.sin(2 * np.pi * 20e6 * t)})
    data = waves.load(path, ["vin"])
    assert np.diff(data["time"]) == pytest.approx(5e-12, rel=1e-6)
    assert data["time"][-1] == pytest.approx(50e-9)
    assert np.max(np.abs(data["vin"] -
                         np.sin(2 * np.pi * 20e6 * data["time"]))) < 1e-3


@pytest.mark.parametrize("case, problem", [
    ("missing.dat",     "no such file"),
    ("empty.dat",       "empty file"),
    ("header_only.dat", "0 data rows"),
    ("no_header.dat",   "expected a header"),
    ("ragged.dat",      "line 4: 3 values, expected 4"),
    ("text.dat",        "line 3: non-numeric"),
    ("nan.dat",         "line 3: NaN"),
    ("backwards.dat",   "line 4: time does not increase"),
])
def test_read_refuses_a_bad_record(case, problem):
    with pytest.raises(ValueError, match=problem) as error:
        waves.read(CASES / case)
    assert case in str(error.value)


def test_load_names_a_missing_column():
    with pytest.raises(ValueError, match="missing column code"):
        waves.load(CASES / "no_code.dat", ["vin", "code"])


# ------------------------------------------------------------------
# tap
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def tap_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("tap") / "tap.dat"
    return write_record(path, tap_record(grid(345e-9, RECORD)))


def test_tap_figures(capsys, tap_file):
    status, figures, _ = run(capsys, "tap", str(tap_file))
    assert status == 0
    assert list(figures) == ["delay_code8_ns", "delay_code4_ns",
                             "delay_code1_ns", "latency_ns", "delay_error_ps",
                             "burst_error_db", "gain_db"]
    latency = (LATENCY + SLOT / 2) * 1e9
    assert figures["latency_ns"] == pytest.approx(latency, abs=0.01)
    for code in (8, 4, 1):
        assert figures[f"delay_code{code}_ns"] == \
            pytest.approx(20 * code + latency, abs=0.01)
    assert figures["delay_error_ps"] < 1
    assert figures["burst_error_db"] < -40
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)


@pytest.mark.parametrize("late", [0, 2])
def test_tap_picks_the_late_burst(capsys, tmp_path, late):
    record = tap_record(grid(345e-9, RECORD), late=late)
    status, figures, _ = run_record(capsys, tmp_path, "tap", record)
    assert status == 0

    # L is the mean excess, so one burst 100 ps late of three sits 2/3 of
    # 100 ps from it.
    assert figures["delay_error_ps"] == pytest.approx(200 / 3, abs=1)


def test_tap_default_file_is_in_signoff_dir(capsys, monkeypatch, tap_file):
    monkeypatch.setenv("SIGNOFF_DIR", str(tap_file.parent))
    status, figures, _ = run(capsys, "tap")
    assert status == 0
    assert figures["burst_error_db"] < -40


def test_tap_refuses_a_flat_input(capsys, tmp_path):
    record = tap_record(grid(345e-9, RECORD))
    record["vin"] = np.zeros_like(record["vin"])
    status, figures, err = run_record(capsys, tmp_path, "tap", record)
    assert status != 0 and not figures
    assert "no bursts" in err


def test_tap_refuses_a_short_record(capsys, tmp_path):
    record = tap_record(grid(345e-9, RECORD))
    short = {name: values[record["time"] < 300e-9]
             for name, values in record.items()}
    status, figures, err = run_record(capsys, tmp_path, "tap", short)
    assert status != 0 and not figures
    assert "no code of 1 to 8" in err


# ------------------------------------------------------------------
# hold
# ------------------------------------------------------------------

def test_hold_figures(capsys, tmp_path):
    step = 10**(-0.2 / 20)
    record = hold_record(grid(500e-9, RECORD), gains=(0.9, 0.9 * step))
    status, figures, _ = run_record(capsys, tmp_path, "hold", record)
    assert status == 0
    code1 = 20 * math.log10(0.9) + sinc_db(F0)
    assert figures["gain_code1_db"] == pytest.approx(code1, abs=0.01)
    assert figures["gain_code8_db"] == pytest.approx(code1 - 0.2, abs=0.01)
    assert figures["gain_step_db"] == pytest.approx(-0.2, abs=0.005)
    assert figures["power_mw"] == pytest.approx(1e3 * 1.8 * 0.0175, rel=1e-3)


@pytest.mark.parametrize("change, codes, problem", [
    (460e-9, (1.0, 8.0), "code 8 holds 40.000 ns, 50 ns needed"),
    (250e-9, (8.0, 1.0), "expected 1 then 8"),
    (120e-9, (1.0, 8.0), "code-1 window opens at 10.000 ns"),
    (139e-9, (1.0, 8.0), "code-1 window opens at 29.000 ns"),
])
def test_hold_refuses_a_bad_code_column(capsys, tmp_path, change, codes,
                                        problem):
    record = hold_record(grid(500e-9, RECORD), change=change, codes=codes)
    status, figures, err = run_record(capsys, tmp_path, "hold", record)
    assert status != 0 and not figures
    assert problem in err


def test_hold_needs_supply_columns(capsys, tmp_path):
    record = hold_record(grid(500e-9, RECORD))
    del record["idd"]
    status, figures, err = run_record(capsys, tmp_path, "hold", record)
    assert status != 0 and not figures
    assert "missing column idd" in err


# ------------------------------------------------------------------
# band
# ------------------------------------------------------------------

@pytest.mark.parametrize("length", [115e-9, 360e-9])
def test_band_figures_follow_the_hold_sinc(capsys, tmp_path, length):
    record = band_record(grid(length, RECORD))
    status, figures, _ = run_record(capsys, tmp_path, "band", record)
    assert status == 0
    gains = []
    for name, f in TONES.items():
        gains.append(20 * math.log10(0.9) + sinc_db(f))
        assert figures[name] == pytest.approx(gains[-1], abs=0.01)
    assert figures["flatness_db"] == \
        pytest.approx(max(gains) - min(gains), abs=0.01)


def test_band_refuses_another_code(capsys, tmp_path):
    record = band_record(grid(360e-9, RECORD), code=2.0)
    status, figures, err = run_record(capsys, tmp_path, "band", record)
    assert status != 0 and not figures
    assert "code is not 1" in err


def test_band_refuses_a_short_record(capsys, tmp_path):
    record = band_record(grid(100e-9, RECORD))
    status, figures, err = run_record(capsys, tmp_path, "band", record)
    assert status != 0 and not figures
    assert "110 ns needed" in err


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_command_line_refuses_a_missing_file(capsys, tmp_path):
    status, figures, err = run(capsys, "tap", str(tmp_path / "tap.dat"))
    assert status != 0 and not figures
    assert "tap.dat: no such file" in err


def test_command_line_refuses_a_garbled_file(capsys):
    status, figures, err = run(capsys, "band", str(CASES / "text.dat"))
    assert status != 0 and not figures
    assert "non-numeric" in err


def test_command_line_needs_a_file_or_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, figures, err = run(capsys, "hold")
    assert status != 0 and not figures
    assert "SIGNOFF_DIR" in err


@pytest.mark.parametrize("arguments", [(), ("delay",), ("tap", "a", "b")])
def test_command_line_refuses_bad_arguments(capsys, arguments):
    status, figures, err = run(capsys, *arguments)
    assert status != 0 and not figures
    assert "usage" in err


def test_command_line_prints_nothing_when_a_figure_is_not_finite(
        capsys, monkeypatch):
    bench = lambda data: [("gain_db", 1.0), ("flatness_db", math.nan)]
    monkeypatch.setitem(post.BENCHES, "band", (bench, ("vin",)))
    status, figures, err = run(capsys, "band", str(CASES / "no_code.dat"))
    assert status != 0 and not figures
    assert "not finite: flatness_db" in err


def test_module_runs_as_a_command():
    result = subprocess.run([sys.executable, "-m", "tillertap.post", "tap",
                             str(CASES / "ragged.dat")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ragged.dat: line 4" in result.stderr
