# ------------------------------------------------------------------
# harmonic.py: third harmonic of the tone, stage by stage
# ------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tillertap import measure, post, waves
from tillertap.measure import FS, SLOT

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------

# The hold node is read 1 ns after its sampling clock falls, because the
# switch's pedestal and its dummy's take-back ring there for most of that
# time. At 0.2 ns the amplitude read at tt was 5 % high.
TONE       = 110e6          # 11 cycles in the window
START      = 192e-9         # window, after every cap has been written once
SLOTS      = 40             # window length, five frames
PATHS      = 8
HOLD_DELAY = 1e-9           # hold node read after the sampling clock falls
LATE       = 100e-12        # read node, sum and output read before E3 falls
SPACING    = 0.3e-9         # allowed error of an instant from the slot grid
RESIDUE    = -20.0          # largest residue in dBc of a tone stream

USAGE = "usage: python3 -m tillertap.harmonic [FILE]"


class Node(NamedTuple):
    figure: str
    columns: tuple          # one column, or one per path
    clock:   str            # clock column prefix
    edge:    int            # +1 rising, -1 falling
    offset:  float          # read instant from the clock crossing


NODES = (
    Node("hd3_hold_dbc",   tuple(f"hold{x}" for x in range(PATHS)),
         "sck", -1, HOLD_DELAY),
    Node("hd3_stage1_dbc", tuple(f"stage1_{x}" for x in range(PATHS)),
         "ww", -1, 0.0),
    Node("hd3_read_dbc",   tuple(f"read{x}" for x in range(PATHS)),
         "e3_", -1, -LATE),
    Node("hd3_sum_dbc",    ("sum",),  "e3_", -1, -LATE),
    Node("hd3_dbc",        ("vout",), "e3_", -1, -LATE),
)

CLOCKS = tuple(f"{prefix}{x}" for prefix in ("sck", "ww", "e3_")
               for x in range(PATHS))
COLUMNS = ("vin", "vdd") + tuple(dict.fromkeys(
    column for node in NODES for column in node.columns)) + CLOCKS


class Tones(NamedTuple):
    fundamental: complex
    second:      complex
    third:       complex
    residue_dbc: float


# ------------------------------------------------------------------
# Frequencies
# ------------------------------------------------------------------

def folded(f, fs=FS):
    """f folded into 0 to fs / 2."""
    return abs(f - fs * round(f / fs))


# ------------------------------------------------------------------
# Instants
# ------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times where v crosses level, rising for edge +1, falling for -1."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == (edge > 0)]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def instants(data, clock, edge, offset, start, slots=SLOTS):
    """Read instants of every path within the window, in time order, and
    the path of each."""
    t = data["time"]
    level = float(np.median(data["vdd"])) / 2
    times, paths = [], []
    for x in range(PATHS):
        found = crossings(t, data[f"{clock}{x}"], level, edge) + offset
        times.append(found)
        paths.append(np.full(found.size, x))
    times = np.concatenate(times)
    paths = np.concatenate(paths)
    order = np.argsort(times)
    times, paths = times[order], paths[order]

    stop = start + slots * SLOT
    inside = (times >= start) & (times < stop)
    times, paths = times[inside], paths[inside]
    name = f"{clock}0 to {clock}{PATHS - 1}"
    if times.size != slots:
        raise ValueError(f"{name}: {times.size} read instants in "
                         f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                         f"{slots} needed (record ends at "
                         f"{t[-1] * 1e9:.3f} ns)")

    # one instant a slot, the paths in turn
    grid = times[0] + SLOT * np.arange(slots)
    worst = np.max(np.abs(times - grid))
    if worst > SPACING:
        raise ValueError(f"{name}: read instants stray {worst * 1e9:.3f} ns "
                         f"from a {SLOT * 1e9:.1f} ns grid")
    if np.any(np.diff(paths) % PATHS != 1):
        raise ValueError(f"{name}: paths are read out of turn "
                         f"({' '.join(map(str, paths[:10]))} ...)")
    return times, paths


def stream(data, node, start, slots=SLOTS):
    """One value a slot of node, each path's column at its own instants."""
    times, paths = instants(data, node.clock, node.edge, node.offset,
                            start, slots)
    t = data["time"]
    if len(node.columns) == 1:
        return np.interp(times, t, data[node.columns[0]])
    return np.array([np.interp(when, t, data[node.columns[path]])
                     for when, path in zip(times, paths)])


# ------------------------------------------------------------------
# Tone fit
# ------------------------------------------------------------------

def tones(samples, f=TONE, fs=FS):
    """Joint least-squares fit of DC and the tone with its second and third
    harmonics, folded, to a stream sampled at fs."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError("the stream must be a row of finite values")
    frequencies = [folded(f, fs), folded(2 * f, fs), folded(3 * f, fs)]
    if len(set(np.round(frequencies, 3))) < 3 or 0 in frequencies or \
            fs / 2 in frequencies:
        raise ValueError(f"a tone at {f / 1e6:.4f} MHz puts two of its "
                         f"harmonics on one line at {fs / 1e6:.0f} MS/s")

    # At least one beat of the closest pair of lines, so that no two
    # columns of the fit are nearly alike
    lines = sorted(frequencies + [0.0])
    closest = min(b - a for a, b in zip(lines, lines[1:]))
    count = samples.size
    if count * closest / fs < 1:
        raise ValueError(f"{count} samples do not separate lines "
                         f"{closest / 1e6:.3f} MHz apart at "
                         f"{fs / 1e6:.0f} MS/s; {math.ceil(fs / closest)} "
                         f"needed")

    k = np.arange(count)
    columns = [np.ones(count)]
    for line in frequencies:
        angle = 2 * np.pi * line / fs * k
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    solution, _, _, _ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitudes = [complex(a, -b) for a, b in
                  zip(solution[1::2], solution[2::2])]

    fundamental = abs(amplitudes[0])
    if not fundamental > 0:
        raise ValueError("no tone in the stream")
    residue = samples - basis @ solution
    residue_dbc = 20 * math.log10(max(np.sqrt(2 * np.mean(residue**2)),
                                      1e-300) / fundamental)
    return Tones(*amplitudes, residue_dbc)


def dbc(fit):
    return 20 * math.log10(abs(fit.third) / abs(fit.fundamental))


def continuous_amplitude(t, y, start, f=TONE, slots=SLOTS):
    """Amplitude at f of y over the window, fitted with DC on the record's
    own grid, which must be uniform."""
    stop = start + slots * SLOT
    inside = (t >= start) & (t < stop)
    if t[0] > start or t[-1] < stop - 2 * (t[1] - t[0]):
        raise ValueError(f"record {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns "
                         f"does not hold the window {start * 1e9:.3f} to "
                         f"{stop * 1e9:.3f} ns")
    return abs(measure.tone_fit(t[inside], y[inside], f))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def figures(data, start=None, slots=SLOTS):
    """Third harmonic of each stage, the output's fundamental and the
    tap's gain, as (name, value) pairs, over the window from start."""
    start = START if start is None else start
    found = []
    fits = {}
    for node in NODES:
        fit = tones(stream(data, node, start, slots))
        if fit.residue_dbc > RESIDUE:
            name = " to ".join(dict.fromkeys([node.columns[0],
                                              node.columns[-1]]))
            raise ValueError(f"{name}: the stream "
                             f"leaves {fit.residue_dbc:.1f} dBc outside its "
                             f"tone and harmonics; a path is out of order or "
                             f"of the wrong sign")
        fits[node.figure] = fit
        found.append((node.figure, dbc(fit)))

    # The gain is that of the continuous output, hold included, as for the
    # other benches, while the fundamental is that of the slot samples
    # against which the harmonics are given.
    even = waves.resample({name: data[name] for name in
                           ("time", "vin", "vout")})
    source = continuous_amplitude(even["time"], even["vin"],
                                  start=start, slots=slots)
    output = continuous_amplitude(even["time"], even["vout"],
                                  start=start, slots=slots)
    if not source > 0:
        raise ValueError("no tone at the input")
    found += [("fundamental_mv", 1e3 * abs(fits["hd3_dbc"].fundamental)),
              ("gain_db", 20 * math.log10(output / source))]
    return found


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def load(path):
    """The record's columns as ngspice wrote them, every one needed."""
    data = waves.read(path)
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise ValueError(f"{path}: missing column {', '.join(missing)}")
    return data


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    if len(arguments) > 1:
        print(USAGE, file=sys.stderr)
        return 2
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "harmonic.dat"
    else:
        print("harmonic: no FILE given and SIGNOFF_DIR is not set",
              file=sys.stderr)
        return 1

    return post.report("harmonic", path, lambda: figures(load(path)))


if __name__ == "__main__":
    sys.exit(main())
