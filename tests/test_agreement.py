# ------------------------------------------------------------------
# test_agreement.py: code-8 gain of the whole circuit and its bench
# ------------------------------------------------------------------

import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from test_measure import LATENCY, grid, sampled_at
from test_post import write_record
from tillertap import agreement, measure
from tillertap.measure import FRAME
from tillertap.spice import SpiceError

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent
F0    = 101.5625e6
STEP  = 20e-12


# ------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------

def source(t):
    return 0.1 * np.sin(2 * np.pi * F0 * t)


def code8_record(t, gain=1.6, before=0.0, clean=150e-9):
    """An ideal hold at code 8 that reads nothing before clean."""
    read = sampled_at(t - 8 * FRAME - LATENCY)
    held = np.where(t < clean, before, gain) * source(read)
    return {"time": t, "vin": source(t), "vout": held + 0.02}


def sinc_db(f=F0):
    x = math.pi * f / 400e6
    return 20 * math.log10(math.sin(x) / x)


# ------------------------------------------------------------------
# Window gain
# ------------------------------------------------------------------

def test_window_gain_is_output_over_input_with_the_hold():
    t = grid(200e-9, STEP)
    data = code8_record(t)
    gain = measure.window_gain_db(t, data["vin"], data["vout"], F0,
                                  170e-9, FRAME)
    assert gain == pytest.approx(20 * math.log10(1.6) + sinc_db(), abs=0.02)


def test_window_gain_takes_only_its_window():
    t = grid(240e-9, STEP)
    data = code8_record(t, gain=2.0, before=1.0, clean=200e-9)
    early = measure.window_gain_db(t, data["vin"], data["vout"], F0,
                                   170e-9, FRAME)
    late = measure.window_gain_db(t, data["vin"], data["vout"], F0,
                                  210e-9, FRAME)
    assert early == pytest.approx(sinc_db(), abs=0.03)
    assert late == pytest.approx(20 * math.log10(2.0) + sinc_db(), abs=0.03)


def test_window_gain_is_not_inverted():
    t = grid(200e-9, STEP)
    data = code8_record(t, gain=0.5)
    gain = measure.window_gain_db(t, data["vout"], data["vin"], F0,
                                  170e-9, FRAME)
    assert gain == pytest.approx(-20 * math.log10(0.5) - sinc_db(), abs=0.02)
    assert gain > 0


def test_window_gain_drops_what_lies_above_the_band():
    t = grid(200e-9, STEP)
    data = code8_record(t)
    spur = 0.1 * np.cos(2 * np.pi * 225e6 * t + 0.3)
    clean = measure.window_gain_db(t, data["vin"], data["vout"], F0,
                                   170e-9, FRAME)
    spoiled = measure.window_gain_db(t, data["vin"], data["vout"] + spur, F0,
                                     170e-9, FRAME)
    unfiltered = measure.window_gain_db(t, data["vin"], data["vout"] + spur,
                                        F0, 170e-9, FRAME, f_max=400e6)
    assert spoiled == pytest.approx(clean, abs=0.01)
    assert abs(unfiltered - clean) > 0.5


@pytest.mark.parametrize("start, length", [
    (185e-9, FRAME), (-1e-9, FRAME), (170e-9, 0.0)])
def test_window_gain_refuses_a_window_off_the_record(start, length):
    t = grid(200e-9, STEP)
    data = code8_record(t)
    with pytest.raises(ValueError, match="window"):
        measure.window_gain_db(t, data["vin"], data["vout"], F0, start, length)


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def test_transistor_gain_reads_a_written_record(tmp_path):
    t = grid(agreement.START + agreement.LENGTH + 5e-9, STEP)
    path = write_record(tmp_path / "agreement.dat", code8_record(t, gain=0.8))
    gain = agreement.transistor_gain_db(path)
    assert gain == pytest.approx(20 * math.log10(0.8) + sinc_db(), abs=0.02)


def test_transistor_gain_refuses_a_short_record(tmp_path):
    t = grid(agreement.START + agreement.LENGTH - 1e-9, STEP)
    path = write_record(tmp_path / "agreement.dat", code8_record(t))
    with pytest.raises(ValueError, match="does not fit the record"):
        agreement.transistor_gain_db(path)


def test_transistor_gain_rejects_the_alias_of_the_third_harmonic(tmp_path):
    # 3 f0 folds to 95.3125 MHz, 6.25 MHz below f0, at 3 % of the output
    t = grid(agreement.START + agreement.LENGTH + 5e-9, STEP)
    record = code8_record(t)
    alias = 0.03 * 0.16 * np.sin(2 * np.pi * (400e6 - 3 * F0) * t + 1.1)
    record["vout"] = record["vout"] + alias
    path = write_record(tmp_path / "agreement.dat", record)
    gain = agreement.transistor_gain_db(path)
    assert gain == pytest.approx(20 * math.log10(1.6) + sinc_db(), abs=0.01)
    one_frame = measure.window_gain_db(t, record["vin"], record["vout"], F0,
                                       agreement.START, FRAME)
    assert abs(one_frame - gain) > 0.1


@pytest.mark.parametrize("case, problem", [
    ("missing.dat", "no such file"),
    ("ragged.dat",  "expected 4"),
    ("nan.dat",     "NaN"),
])
def test_transistor_gain_refuses_a_bad_record(case, problem):
    with pytest.raises(ValueError, match=problem):
        agreement.transistor_gain_db(CASES / case)


def test_transistor_gain_needs_both_columns(tmp_path):
    t = grid(200e-9, STEP)
    record = code8_record(t)
    del record["vout"]
    path = write_record(tmp_path / "agreement.dat", record)
    with pytest.raises(ValueError, match="missing column vout"):
        agreement.transistor_gain_db(path)


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def test_bench_deck_reads_in_every_project_file():
    text = agreement.deck_text(agreement.DECK, ROOT, "/h/header.spice",
                               "/h/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("tiller-tap agreement bench")
    assert lines[1:3] == ['.include "/h/header.spice"',
                          '.include "/h/cells.spice"']
    assert "$ROOT" not in text
    assert f"{ROOT}/build/sequencer/sequencer_cosim.vvp" in text
    assert ".subckt tiller_tap" in text and ".subckt sequencer" in text
    assert [line for line in lines if line.strip().lower() == ".end"] == \
        [".end"]
    assert lines[-1] == ".end"


def code_bit(text, bit, time):
    """Level of a code bit's source at time, as a share of vdd."""
    line = re.search(rf"^vc{bit}\s+code{bit}\s+0\s+(.*)$", text, re.M)
    assert line, f"no source on code{bit}"
    value = line[1].replace("{vdd}", "1")
    if not value.startswith("pwl"):
        return float(value)
    words = value[value.index("(") + 1:value.index(")")].split()
    times = [float(word.rstrip("n")) * 1e-9 for word in words[0::2]]
    return float(np.interp(time, times, [float(word) for word in words[1::2]]))


def code_at(text, time):
    return sum(round(code_bit(text, bit, time)) << bit for bit in range(4))


def test_bench_deck_reads_code_8_over_its_window():
    text = agreement.deck_text(agreement.DECK, ROOT, "h", "n")
    stop = re.search(r"^tran\s+\S+\s+(\d+(?:\.\d+)?)n\s*$", text, re.M)
    assert stop, "no tran line"
    assert float(stop[1]) * 1e-9 >= agreement.START + agreement.LENGTH
    assert code_at(text, 0.0) == 1
    switch = next(time for time in np.arange(0, agreement.START, 0.1e-9)
                  if code_at(text, time) == 8)
    assert agreement.START - switch >= 20e-9
    for time in np.arange(switch, agreement.START + agreement.LENGTH, 1e-9):
        assert code_at(text, time) == 8


def test_deck_text_refuses_a_lib_line(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.lib /kit/models tt\n.end\n")
    with pytest.raises(SpiceError, match="no .lib"):
        agreement.deck_text(deck, ROOT, "h", "n")


def test_deck_text_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include $ROOT/benches/absent.inc\n.end\n")
    with pytest.raises(SpiceError, match="absent.inc"):
        agreement.deck_text(deck, ROOT, "h", "n")


def test_deck_text_refuses_a_deck_without_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* comment first\nr1 a 0 1k\n.end\n")
    with pytest.raises(SpiceError, match="title"):
        agreement.deck_text(deck, ROOT, "h", "n")


# ------------------------------------------------------------------
# Figures and command line
# ------------------------------------------------------------------

@pytest.mark.parametrize("model, transistor, error", [
    (4.7, 4.5, 0.2), (4.5, 4.7, -0.2)])
def test_gain_error_is_model_less_transistors(model, transistor, error):
    values = dict(agreement.figures(transistor, model, {"buffer": 4.0}))
    assert values["gain_error_db"] == pytest.approx(error)


def test_block_product_adds_the_block_gains_in_db():
    blocks = {"buffer": 4.3, "stage1": 0.8, "stage2": -0.5, "zoh": -0.96}
    values = dict(agreement.figures(4.5, 3.6, blocks))
    assert values["block_product_db"] == pytest.approx(3.64)
    assert values["block_stage2_db"] == -0.5


@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.setattr(agreement, "environment",
                        lambda: SimpleNamespace(folder=tmp_path))
    monkeypatch.setattr(agreement, "whole_circuit", lambda run, deck: 4.5)
    return monkeypatch


def printed(out):
    return {match[1]: float(match[2])
            for match in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


def test_main_fails_when_the_block_runs_fail(bench, capsys):
    def failed(run):
        raise SpiceError("characterise.sp ran over 600 s")
    bench.setattr(agreement, "model_figures", failed)
    assert agreement.main([]) == 1
    out, err = capsys.readouterr()
    assert "gain_error_db" not in out
    assert "ran over 600 s" in err


def test_main_prints_the_error_and_the_blocks(bench, capsys):
    bench.setattr(agreement, "model_figures",
                  lambda run: (4.65, {"buffer": 4.3, "rest": 0.4},
                               [("stage1_cm_v", 0.79)]))
    assert agreement.main([]) == 0
    values = printed(capsys.readouterr()[0])
    assert values["gain_error_db"] == pytest.approx(0.15)
    assert values["block_buffer_db"] == 4.3
    assert values["block_product_db"] == pytest.approx(4.7)


def test_main_refuses_a_model_gain_that_is_not_finite(bench, capsys):
    bench.setattr(agreement, "model_figures",
                  lambda run: (math.nan, {"buffer": 4.3}, []))
    assert agreement.main([]) == 1
    assert "not finite: model_gain_db" in capsys.readouterr()[1]


def test_main_fails_when_the_run_fails(bench, capsys):
    def failed(run, deck):
        raise SpiceError("agreement.sp: timestep too small")
    bench.setattr(agreement, "model_figures",
                  lambda run: (4.65, {"buffer": 4.3}, []))
    bench.setattr(agreement, "whole_circuit", failed)
    assert agreement.main([]) == 1
    out, err = capsys.readouterr()
    assert "timestep too small" in err
    assert "gain_error_db" not in out


def test_main_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert agreement.main([]) == 1
    assert "run through signoff" in capsys.readouterr()[1]
