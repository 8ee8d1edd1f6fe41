# ------------------------------------------------------------------
# test_mismatch.py: path, cap and skew extraction
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from tillertap import mismatch, spice
from tillertap.mismatch import Line
from tillertap.spice import SpiceError

ROOT  = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SCALE = math.sqrt(8 / 7)


def flat(gain1=1.5, gain2=2.0, gain3=0.8):
    """Eight equal paths of eight equal caps."""
    stage1 = [Line(gain1, 0.0) for _ in range(8)]
    caps = [[Line(gain2, 0.0) for _ in range(8)] for _ in range(8)]
    stage3 = [Line(gain3, 0.0) for _ in range(8)]
    return stage1, caps, stage3, [30e-12] * 8


def reduced(buffer_gain, stage1, caps, stage3, instants):
    figures, values = mismatch.reduce(buffer_gain, stage1, caps, stage3,
                                      instants)
    return dict(figures), dict(values)


# ------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------

def test_fit_recovers_gain_and_offset():
    # y = 1.6 (x + 3 mV)
    inputs = [-0.04, 0.0, 0.04]
    line = mismatch.fit(inputs, [1.6 * (x + 0.003) for x in inputs], "cap")
    assert line.gain == pytest.approx(1.6, rel=1e-12)
    assert line.offset == pytest.approx(0.003, rel=1e-9)
    line = mismatch.fit([0.02, -0.02], [-0.8 * (x - 0.001) for x in (0.02, -0.02)],
                        "stage 3")
    assert line.gain == pytest.approx(-0.8, rel=1e-12)
    assert line.offset == pytest.approx(-0.001, rel=1e-9)


@pytest.mark.parametrize("inputs, outputs, message", [
    ([0.04], [0.05], "two"),
    ([0.04, 0.04], [0.05, 0.06], "every input"),
    ([0.04, -0.04], [0.05, 0.05], "gain is zero"),
    ([0.04, -0.04], [0.05, math.nan], "not finite"),
])
def test_fit_refuses_points_that_make_no_line(inputs, outputs, message):
    with pytest.raises(SpiceError, match=message):
        mismatch.fit(inputs, outputs, "cap")


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_equal_paths_give_zero():
    figures, values = reduced(2.0, *flat())
    assert all(value == pytest.approx(0, abs=1e-12) for value in figures.values())
    assert values["path5_gain_pct"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("path", [0, 3])
def test_a_path_one_percent_high(path):
    stage1, caps, stage3, instants = flat()
    stage3[path] = Line(0.8 * 1.01, 0.0)
    figures, values = reduced(2.0, stage1, caps, stage3, instants)
    centre = (7 + 1.01) / 8
    assert values[f"path{path}_gain_pct"] == pytest.approx(100 * (1.01 / centre - 1))
    assert values[f"path{path}_gain_pct"] == pytest.approx(0.8739, abs=1e-4)
    other = 1 if path == 0 else 0
    assert values[f"path{other}_gain_pct"] == pytest.approx(-0.12484, abs=1e-5)
    expected = values["path0_gain_pct"] * SCALE
    assert figures["path_gain_pct"] == pytest.approx(expected, rel=1e-12)
    assert figures["cap_gain_pct"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_two_millivolts_on_one_path(sign):
    # 4 mV at the sampler over a buffer gain of 2 is 2 mV at the tap input
    stage1, caps, stage3, instants = flat()
    stage1[0] = Line(1.5, sign * 4e-3)
    figures, values = reduced(2.0, stage1, caps, stage3, instants)
    assert values["path0_offset_mv"] == pytest.approx(sign * 1.75, rel=1e-9)
    assert values["path4_offset_mv"] == pytest.approx(-sign * 0.25, rel=1e-9)
    assert values["path0_stage1_offset_mv"] == pytest.approx(sign * 2.0, rel=1e-9)
    assert figures["path_offset_mv"] == pytest.approx(sign * 1.75 * SCALE, rel=1e-9)
    assert figures["path_gain_pct"] == pytest.approx(0, abs=1e-12)


def test_later_offsets_are_referred_through_the_gains_ahead():
    # stage 3: 6 mV over g1 g2 = 3 is 2 mV at the sampler, 1 mV at the input
    stage1, caps, stage3, instants = flat()
    stage3[2] = Line(0.8, 6e-3)
    _, values = reduced(2.0, stage1, caps, stage3, instants)
    assert values["path2_offset_mv"] == pytest.approx(0.875, rel=1e-9)

    # cap 0 of path 0: 3 mV over g1 = 1.5 is 2 mV at the sampler, 1 mV at
    # the input; the path carries an eighth of it
    stage1, caps, stage3, instants = flat()
    caps[0][0] = Line(2.0, 3e-3)
    figures, values = reduced(2.0, stage1, caps, stage3, instants)
    assert values["cap0_0_offset_mv"] == pytest.approx(0.875, rel=1e-9)
    assert values["cap0_1_offset_mv"] == pytest.approx(-0.125, rel=1e-9)
    assert values["cap1_0_offset_mv"] == pytest.approx(0, abs=1e-12)
    assert values["path0_offset_mv"] == pytest.approx(0.125 * 7 / 8, rel=1e-9)
    assert figures["cap_offset_mv"] == pytest.approx(0.875 * SCALE, rel=1e-9)


def test_cap_gain_against_its_own_path():
    stage1, caps, stage3, instants = flat()
    caps[0][0] = Line(2.0 * 1.015, 0.0)
    caps[6][3] = Line(2.0 * 0.98, 0.0)
    figures, values = reduced(2.0, stage1, caps, stage3, instants)
    centre = (7 + 1.015) / 8
    assert values["cap0_0_gain_pct"] == pytest.approx(100 * (1.015 / centre - 1))
    assert values["cap6_3_gain_pct"] == pytest.approx(100 * (0.98 / ((7 + 0.98) / 8) - 1))
    assert values["cap6_0_gain_pct"] > 0
    assert figures["cap_gain_pct"] == pytest.approx(values["cap0_0_gain_pct"] * SCALE)
    # a path's gain is that of its mean cap
    path_means = [centre, 1, 1, 1, 1, 1, (7 + 0.98) / 8, 1]
    expected = 100 * (centre / (sum(path_means) / 8) - 1)
    assert values["path0_gain_pct"] == pytest.approx(expected, rel=1e-9)


def test_inverting_stages_give_the_same_figures():
    stage1, caps, stage3, instants = flat(gain1=-1.5, gain3=-0.8)
    stage1[0] = Line(-1.5, 4e-3)
    stage3[1] = Line(-0.8 * 1.01, 0.0)
    figures, values = reduced(2.0, stage1, caps, stage3, instants)
    assert values["path0_offset_mv"] == pytest.approx(1.75, rel=1e-9)
    assert values["path1_gain_pct"] == pytest.approx(0.8739, abs=1e-4)


def test_gains_of_both_signs_are_refused():
    stage1, caps, stage3, instants = flat()
    stage1[5] = Line(-1.5, 0.0)
    with pytest.raises(SpiceError, match="both signs"):
        mismatch.reduce(2.0, stage1, caps, stage3, instants)


def test_paths_must_agree_in_number():
    stage1, caps, stage3, instants = flat()
    with pytest.raises(SpiceError, match="number"):
        mismatch.reduce(2.0, stage1[:7], caps, stage3, instants)


# ------------------------------------------------------------------
# Sampling instants
# ------------------------------------------------------------------

def test_phase_fall_times():
    assert mismatch.phase_fall(0, 0) == pytest.approx(2.425e-9, abs=1e-15)
    assert mismatch.phase_fall(7, 1) == pytest.approx(39.925e-9, abs=1e-15)


@pytest.mark.parametrize("path", [0, 6])
def test_a_skew_of_ten_picoseconds(path):
    falls = [[mismatch.phase_fall(x, frame) + 150e-12 + (10e-12 if x == path else 0)
              for frame in mismatch.SAMPLED] for x in range(8)]
    instants = mismatch.skews(falls)
    assert instants[path] == pytest.approx(160e-12, abs=1e-18)
    stage1, caps, stage3, _ = flat()
    figures, values = reduced(2.0, stage1, caps, stage3, instants)
    assert values[f"path{path}_skew_ps"] == pytest.approx(8.75, abs=1e-6)
    assert values["path3_skew_ps"] == pytest.approx(-1.25, abs=1e-6)
    expected = (8.75 if path == 0 else -1.25) * SCALE
    assert figures["skew_ps"] == pytest.approx(expected, abs=1e-6)


def test_late_edge_is_positive():
    falls = [[mismatch.phase_fall(x, frame) for frame in mismatch.SAMPLED]
             for x in range(8)]
    falls[0] = [time - 10e-12 for time in falls[0]]
    stage1, caps, stage3, _ = flat()
    figures, _ = reduced(2.0, stage1, caps, stage3, mismatch.skews(falls))
    assert figures["skew_ps"] == pytest.approx(-8.75 * SCALE, abs=1e-6)


# ------------------------------------------------------------------
# Windows of the transient
# ------------------------------------------------------------------

def test_read_windows_follow_the_latches():
    # WW_x is reset by ph[x+7] rising, and path x drives the summing
    # nodes two slots later, from ph[x+1] rising
    assert mismatch.window_end(0, 0) == pytest.approx(17.5e-9)
    assert mismatch.window_end(1, 0) == pytest.approx(0.0)
    assert mismatch.window_end(7, 1) == pytest.approx(35e-9)
    assert mismatch.slot_start(0, 0) == pytest.approx(22.5e-9)
    assert mismatch.slot_start(1, 0) == pytest.approx(5e-9)
    assert mismatch.slot_start(7, 0) == pytest.approx(20e-9)
    for path in range(8):
        for read in range(2):
            start = mismatch.slot_start(path, read)
            assert (start / mismatch.SLOT) % 8 == pytest.approx((path + 1) % 8)
            assert start + mismatch.SETTLED[1] <= mismatch.STOP
        for frame in mismatch.SAMPLED:
            assert mismatch.phase_fall(path, frame) + mismatch.HELD[1] <= mismatch.STOP
            assert frame > 0
        assert mismatch.read_start(path, 1) - mismatch.read_start(path, 0) == \
            pytest.approx(mismatch.FRAME)


def test_read_levels_alternate_from_slot_to_slot():
    for path in range(8):
        first, second = mismatch.read_levels(path)
        assert first == -second != 0
        following = mismatch.read_levels((path + 1) % 8)
        if path != 7:
            assert following[0] == -first


def test_read_points_rest_then_read():
    points = mismatch.read_points(0, 0.8, [0.81, 0.79])
    times = [time for time, _ in points]
    assert points[0] == (0.0, 0.8)
    assert times == sorted(times)

    def level(time):
        return [value for at, value in points if at <= time][-1]

    # path 0 rests in its first write window, reads in slot 1 of frame 1,
    # rests again and reads in slot 1 of frame 2
    assert level(17e-9) == 0.8
    assert level(24e-9) == 0.81
    assert level(30e-9) == 0.8
    assert level(44e-9) == 0.79


def test_levels_pass_as_ngspice_variables():
    text = mismatch.pwl(mismatch.read_points(3, "$rest_p_3", ["$g3p_3_0", "$g3p_3_1"]))
    assert text.startswith("0 $rest_p_3 ")
    assert text.endswith(" $g3p_3_1")


# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

def transient_log(stage1, stage3, falls):
    lines = []
    for path in range(8):
        for frame in range(2):
            held = stage1[path].gain * (mismatch.STAGE1[frame] + stage1[path].offset)
            summed = stage3[path].gain * (mismatch.read_levels(path)[frame]
                                         + stage3[path].offset)
            lines += [f"fall_{path}_{frame} = {falls[path][frame]:.9e}",
                      f"held_{path}_{frame} = {held:.9e}",
                      f"sum_{path}_{frame} = {summed:.9e}"]
    return "\n".join(lines) + "\n"


def test_read_transient_recovers_each_stage():
    stage1 = [Line(1.1 + 0.01 * x, 1e-3 * (x - 4)) for x in range(8)]
    stage3 = [Line(-0.9 - 0.01 * x, -2e-3 * x) for x in range(8)]
    falls = [[mismatch.phase_fall(x, f) + 1e-12 * x for f in mismatch.SAMPLED]
             for x in range(8)]
    got1, got3, got_falls = mismatch.read_transient(
        spice.values(transient_log(stage1, stage3, falls)))
    for want, got in zip(stage1 + stage3, got1 + got3):
        assert got.gain == pytest.approx(want.gain, rel=1e-6)
        assert got.offset == pytest.approx(want.offset, abs=1e-9)
    assert got_falls[5][1] == pytest.approx(falls[5][1], abs=1e-18)


def cap_log(gain=lambda path, cap: 0.95):
    lines = []
    for path in range(8):
        for cap in range(8):
            for level, emf in enumerate(mismatch.CAP_LEVEL):
                held = 1.2 * emf
                offset = 1e-4 * cap - 2e-4 * path
                lines += [f"in_{path}_{cap}_{level} = {held:.9e}",
                          f"out_{path}_{cap}_{level} = "
                          f"{gain(path, cap) * (held + offset):.9e}"]
    return "\n".join(lines) + "\n"


def test_read_caps_recovers_each_cap():
    caps = mismatch.read_caps(spice.values(cap_log()))
    assert caps[3][5].gain == pytest.approx(0.95, rel=1e-6)
    assert caps[3][5].offset == pytest.approx(1e-4 * 5 - 2e-4 * 3, abs=1e-9)


def test_banks_that_drew_alike_are_found():
    alike = mismatch.read_caps(spice.values(cap_log(lambda path, cap: 0.9 + 0.01 * cap)))
    assert mismatch.drew_alike(alike)[:2] == [(0, 1), (0, 2)]
    apart = mismatch.read_caps(spice.values(
        cap_log(lambda path, cap: 0.9 + 0.01 * cap + 0.001 * path)))
    assert mismatch.drew_alike(apart) == []


def test_the_seed_is_taken_out_of_the_header():
    header = ("* tt sample 3\n.param MC_MM_SWITCH=1\n.option seed=3 \n"
              ".option reltol=1e-4 SEED=7\n.temp 27\n")
    text = mismatch.unseeded(header)
    assert "seed" not in text.lower()
    assert ".option reltol=1e-4" in text
    assert ".param MC_MM_SWITCH=1" in text and ".temp 27" in text


@pytest.mark.parametrize("case, message", [
    ("mismatch_truncated.log", "held_3_0 was not printed"),
    ("mismatch_garbled.log", "sum_0_1 = nan is not a number"),
    ("mismatch_doubled.log", "fall_0_0 was printed 2 times"),
])
def test_missing_or_garbled_output_fails(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(SpiceError, match=message):
        mismatch.read_transient(spice.values(text))


def test_cap_values_must_be_printed():
    text = cap_log().replace("out_6_2_1 = ", "out_6_2_1 = failed ")
    with pytest.raises(SpiceError, match="out_6_2_1"):
        mismatch.read_caps(spice.values(text))
    text = "\n".join(line for line in cap_log().splitlines()
                     if not line.startswith("in_7_7_0"))
    with pytest.raises(SpiceError, match="in_7_7_0 was not printed"):
        mismatch.read_caps(spice.values(text))


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

COPIES = """\
.subckt top a b vdd vss
X1 a b m vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=4
X2 a m vss unit
.ends top
.subckt unit a b vss
XA a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
XB a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1
.ends unit
"""


def test_copies_are_found_in_placed_subcircuits():
    cells = spice.subcircuits(COPIES)
    assert mismatch.copies(cells, ["top"]) == ["unit: XA m=2"]
    assert mismatch.copies(cells, ["unit"]) == ["unit: XA m=2"]


def test_the_matched_cells_have_no_copies():
    text = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text()
                     for cell in mismatch.CELLS)
    assert mismatch.copies(spice.subcircuits(text), mismatch.MATCHED) == []
