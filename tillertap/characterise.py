# ------------------------------------------------------------------
# characterise.py: paths, caps and model parameters of the tap
# ------------------------------------------------------------------

import math
import os
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tillertap import spice, waves
from tillertap.spice import SpiceError

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

PATHS       = range(8)
CAPS        = range(8)
SLOT        = 2.5e-9
FRAME       = 20e-9
HIGH        = 2.35e-9            # phase flat top
EDGE        = 50e-12             # phase edges
F0          = 101.5625e6
FULL_SCALE  = 0.1                # source EMF, differential peak
SOURCE_CM   = 0.9                # input common mode of the buffer runs
HOLD_FRAMES = 1                  # code 1: each cap is read in the frame after its write

# Each path samples four levels, as fractions of full scale at the buffer
# output, one a frame in frames 1 to 4, and path x takes them rotated by x
# places. Every frame then carries each level twice, so the summing node
# has no mean, and the level of the slot before a read is not tied to the
# read's own. Frame 0 is a settling frame and repeats frame 1's level.
LEVELS      = (-1.0, -1 / 3, 1 / 3, 1.0)
SAMPLED     = range(1, 5)
FRAMES      = 6
STOP        = 124e-9
TIME_STEP   = 250e-12          # largest step; the edges set the rest
INPUT_EDGE  = 100e-12
INPUT_LEAD  = 1e-9
BEFORE      = (0.6e-9, 0.1e-9)   # input window ahead of the sampling edge
CROSSING    = (-0.2e-9, 1.2e-9)  # search window about each nominal edge
HANDOVER    = 50e-12             # summing node read this long before E3 rises

# The cap of path x written and read in every frame of the transient
# is cap x, so the eight transient caps sit at eight places in the bank.
WRITE_LEVEL = 0.04               # stage-2 operating points, differential
LEAK_LEVEL  = 0.1                # hold-leakage operating points, differential
PROBE_F     = 10e6
OPEN        = "1e12"             # probe resistance while a probe is out
TONE_CYCLES = (3, 7)             # tone run: settling and fitted cycles
TONE_STEP   = 20e-12
READ_REST   = 0.45               # read-node level of the stage-3 probe, of vdd
SUM_DROP    = 0.25               # driver tone input below the supply (AC-coupled)

TIMEOUT     = 900                # seconds per ngspice run

CELLS = ("bias", "vref", "input_buffer", "stage1_rail", "sampler", "bank",
         "bank_drive", "clocks", "recombiner", "driver")

# cells whose devices must each draw their own mismatch
MATCHED = ("sampler", "bank", "bank_drive", "clocks", "recombiner")


class Line(NamedTuple):
    gain:   float
    offset: float                # referred to the input


class Stage(NamedTuple):
    gain:   float
    offset: float                # referred to the input
    k3:     float                # 1/V^2, y = gain (v + k3 v^3), v = x + offset


# ------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------

def checked_points(inputs, outputs, name, least):
    inputs = np.asarray(list(inputs), dtype=float)
    outputs = np.asarray(list(outputs), dtype=float)
    if inputs.shape != outputs.shape:
        raise SpiceError(f"{name}: {inputs.size} inputs, {outputs.size} outputs")
    if inputs.size < least:
        raise SpiceError(f"{name}: {inputs.size} points, the fit needs {least}")
    if not (np.isfinite(inputs).all() and np.isfinite(outputs).all()):
        raise SpiceError(f"{name}: a point is not finite")
    if np.unique(inputs).size < least:
        raise SpiceError(f"{name}: {np.unique(inputs).size} distinct inputs, "
                         f"the fit needs {least}")
    return inputs, outputs


def fit(inputs, outputs, name):
    """Least-squares line y = gain (x + offset)."""
    inputs, outputs = checked_points(inputs, outputs, name, 2)
    slope, intercept = np.polyfit(inputs, outputs, 1)
    if slope == 0:
        raise SpiceError(f"{name}: gain is zero")
    return Line(float(slope), float(intercept / slope))


def cubic(inputs, outputs, name):
    """y = gain (v + k3 v^3), v = x + offset, from a cubic through the points.

    The quadratic term, which a differential stage makes only through its
    mismatch, is fitted and left out of the result.
    """
    inputs, outputs = checked_points(inputs, outputs, name, 4)
    third, _, first, zeroth = np.polyfit(inputs, outputs, 3)
    if first == 0:
        raise SpiceError(f"{name}: gain is zero")
    return Stage(float(first), float(zeroth / first), float(third / first))


def tone_terms(time, signal, frequency, name):
    """Fundamental and third-harmonic phasors of a record, drift removed."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 16 or time.shape != signal.shape:
        raise SpiceError(f"{name}: {time.size} points, too few for a tone fit")
    omega = 2 * math.pi * frequency
    span = time - time.mean()
    basis = [np.ones_like(time), span]
    for harmonic in (1, 2, 3):
        basis += [np.cos(harmonic * omega * time), np.sin(harmonic * omega * time)]
    solution, *_ = np.linalg.lstsq(np.column_stack(basis), signal, rcond=None)
    first = complex(solution[2], -solution[3])
    third = complex(solution[6], -solution[7])
    return first, third


def tone_stage(time, source, output, frequency, name):
    """Gain and k3 of a block from its input and output records.

    With v = A cos(wt), y = g (v + k3 v^3) has a fundamental of
    g (A + 3 k3 A^3 / 4) and a third harmonic of g k3 A^3 / 4 in phase
    with cos(3wt). The output's own phase is taken out first, so a block
    with delay or inversion keeps the sign of its cubic.
    """
    into, _ = tone_terms(time, source, frequency, name)
    first, third = tone_terms(time, output, frequency, name)
    amplitude = abs(into)
    if amplitude == 0 or abs(first) == 0:
        raise SpiceError(f"{name}: no tone")
    turn = first / abs(first)
    third_real = (third / turn ** 3).real
    # the output's phase against the input's decides the sign of the gain
    sign = 1.0 if (first / into).real >= 0 else -1.0
    gain = (abs(first) - 3 * third_real) / amplitude
    if gain == 0:
        raise SpiceError(f"{name}: gain is zero")
    k3 = 4 * third_real / (gain * amplitude ** 3)
    return Stage(sign * gain, 0.0, k3)


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

def crossing(time, signal, level, nominal, rising, name):
    """First crossing of level in the search window about nominal, by
    linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    start, stop = nominal + CROSSING[0], nominal + CROSSING[1]
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise SpiceError(f"{name}: no record between {start * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns")
    first = max(int(inside[0]) - 1, 0)
    for index in range(first, int(inside[-1])):
        a, b = signal[index], signal[index + 1]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            if time[index + 1] < start:
                continue
            return float(time[index] + (time[index + 1] - time[index]) * a / (a - b))
    edge = "rising" if rising else "falling"
    raise SpiceError(f"{name}: no {edge} crossing of {level:.3f} V between "
                     f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")


def value_at(time, signal, instant, name):
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise SpiceError(f"{name}: {instant * 1e9:.3f} ns is outside the record")
    return float(np.interp(instant, time, signal))


def average(time, signal, start, stop, name):
    """Mean of a piecewise-linear record over [start, stop]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise SpiceError(f"{name}: window {start * 1e9:.3f} to {stop * 1e9:.3f} ns "
                         f"is empty or outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


# ------------------------------------------------------------------
# Timing of the transient
# ------------------------------------------------------------------

# Absolute slot s starts at s * SLOT. Path x samples at the end of slot
# 8k + x, writes until ph[x+7] rises at slot 8k + x + 7, and at code 1
# drives the summing node in slot 8k + x + 9, from ph[x+1] to ph[x+2].

def level(path, frame):
    index = min(max(frame - SAMPLED[0], 0), len(LEVELS) - 1)
    return LEVELS[(index + path) % len(LEVELS)]


def phase_fall(path, frame):
    """Time at which phase path falls through half its swing."""
    return (8 * frame + path) * SLOT + EDGE + HIGH + EDGE / 2


def write_close(path, frame):
    return (8 * frame + path + 7) * SLOT


def read_slot(path, frame):
    """Start of the slot in which path x drives the summing node."""
    return (8 * frame + path + 9) * SLOT


def input_points():
    """Unit PWL of the stage-1 input, one level a slot."""
    # Each level is applied from 1 ns into its path's slot to 1 ns into
    # the next, because the sampling edge falls some 0.2 ns after the slot
    # has ended.
    points = [(0.0, level(0, 0))]
    for slot in range(1, 8 * FRAMES):
        start = slot * SLOT + INPUT_LEAD
        path, frame = slot % 8, slot // 8
        points += [(start, level((slot - 1) % 8, (slot - 1) // 8)),
                   (start + INPUT_EDGE, level(path, frame))]
    return points


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6f}" for time, value in points)


# ------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------

def mean(values):
    values = list(values)
    if not values:
        raise ValueError("mean of nothing")
    return sum(values) / len(values)


def deviations(values):
    values = list(values)
    centre = mean(values)
    return [value - centre for value in values]


def relative(values):
    values = list(values)
    centre = mean(values)
    if centre == 0:
        raise ValueError("mean of zero")
    return [value / centre - 1 for value in values]


def spread(values):
    values = list(values)
    return max(values) - min(values)


def one_draw_rms(groups):
    """Rms of every deviation from its group's mean, scaled to one draw.

    One of n independent draws less their mean has sqrt((n - 1) / n) of
    their sigma, so the rms is scaled by sqrt(n / (n - 1)).
    """
    squares, count = 0.0, 0
    for group in groups:
        group = list(group)
        if len(group) < 2:
            raise ValueError("a group needs two members")
        scale = len(group) / (len(group) - 1)
        squares += sum(value ** 2 for value in deviations(group)) * scale
        count += len(group)
    if count == 0:
        raise ValueError("no groups")
    return math.sqrt(squares / count)


def same_sign(gains, name):
    signs = {math.copysign(1, gain) for gain in gains}
    if len(signs) != 1:
        listed = ", ".join(f"{gain:.4g}" for gain in gains)
        raise SpiceError(f"{name}: gains of both signs ({listed})")


def corrected(operating, transient_line, reference):
    """Operating-point lines of a path's caps, moved by the difference
    between one cap's transient line and its own operating point."""
    ratio = transient_line.gain / reference.gain
    shift = transient_line.offset - reference.offset
    return [Line(line.gain * ratio, line.offset + shift) for line in operating]


def path_line(stage1, caps, stage3):
    """Gain of one path and its offset at the stage-1 input."""
    same_sign([line.gain for line in caps], "caps of one path")
    cap_gain = mean(line.gain for line in caps)
    cap_offset = mean(line.gain * line.offset for line in caps) / cap_gain
    gain = stage1.gain * cap_gain * stage3.gain
    offset = (stage1.offset + cap_offset / stage1.gain
              + stage3.offset / (stage1.gain * cap_gain))
    return Line(gain, offset)


def reduce(buffer_gain, stage1, caps, stage3, instants):
    """Per-path and per-cap values and the five figures."""
    count = len(stage1)
    if not (len(caps) == len(stage3) == len(instants) == count) or count < 2:
        raise SpiceError("paths do not agree in number")
    if not (math.isfinite(buffer_gain) and buffer_gain != 0):
        raise SpiceError(f"input buffer gain of {buffer_gain}")
    same_sign([stage.gain for stage in stage1], "stage 1")
    same_sign([stage.gain for stage in stage3], "stage 3")

    paths = [path_line(*parts) for parts in zip(stage1, caps, stage3)]
    same_sign([path.gain for path in paths], "paths")
    path_gain = relative(path.gain for path in paths)
    path_offset = [path.offset / buffer_gain for path in paths]
    skew = list(instants)
    cap_gain = [relative(line.gain for line in lines) for lines in caps]
    cap_offset = [[line.offset / (first.gain * buffer_gain) for line in lines]
                  for first, lines in zip(stage1, caps)]

    values = []
    offset_centre, skew_centre = mean(path_offset), mean(skew)
    for path in range(count):
        values += [
            (f"path{path}_gain_pct", 100 * path_gain[path]),
            (f"path{path}_offset_mv", 1e3 * (path_offset[path] - offset_centre)),
            (f"path{path}_skew_ps", 1e12 * (skew[path] - skew_centre)),
        ]
        centre = mean(cap_offset[path])
        for cap in range(len(caps[path])):
            values += [
                (f"cap{path}_{cap}_gain_pct", 100 * cap_gain[path][cap]),
                (f"cap{path}_{cap}_offset_mv",
                 1e3 * (cap_offset[path][cap] - centre)),
            ]
    values += [
        ("path_gain_spread_pct",   100 * spread(path_gain)),
        ("path_offset_spread_mv",  1e3 * spread(path_offset)),
        ("path_offset_mean_mv",    1e3 * offset_centre),
    ]

    figures = [
        ("path_gain_pct",  100 * one_draw_rms([path_gain])),
        ("path_offset_mv", 1e3 * one_draw_rms([path_offset])),
        ("cap_gain_pct",   100 * one_draw_rms(cap_gain)),
        ("cap_offset_mv",  1e3 * one_draw_rms(cap_offset)),
        ("skew_ps",        1e12 * one_draw_rms([skew])),
    ]
    return figures, values


def handover_fit(inputs, outputs, before, name, settles):
    """Cubics of every path and the share of the slot before.

    The summing node settles into each slot from the level of the slot
    before, and through the stage-3 pair that level also kicks the read
    node. Each average is therefore taken as a cubic of its own input
    plus a share h, common to the paths, of the summing node just before
    E3 rises. Where the share is a settling of time constant tau
    (settles), h = tau / slot and the settled gain is the fitted one over
    (1 - h).
    """
    count = len(inputs)
    if not (len(outputs) == len(before) == count) or count == 0:
        raise SpiceError(f"{name}: paths do not agree in number")
    # A quadratic term a path would leave no freedom for the share, so
    # each path is fitted with its constant, linear and cubic terms.
    rows, targets = [], []
    for path in range(count):
        points = checked_points(inputs[path], outputs[path], f"{name} of path {path}", 4)
        for value, output, prior in zip(*points, before[path]):
            row = [0.0] * (3 * count + 1)
            for column, power in enumerate((0, 1, 3)):
                row[3 * path + column] = value ** power
            row[-1] = prior
            rows.append(row)
            targets.append(output)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    share = float(solution[-1])
    if not -0.5 < share < 0.5:
        raise SpiceError(f"{name}: share of the slot before of {share:.3f}")
    scale = 1 / (1 - share) if settles else 1.0
    stages = []
    for path in range(count):
        zeroth, first, third = solution[3 * path:3 * path + 3]
        if first == 0:
            raise SpiceError(f"{name} of path {path}: gain is zero")
        stages.append(Stage(float(first * scale), float(zeroth / first),
                            float(third / first)))
    return stages, share


def droop_of(levels, currents, capacitance):
    """Gain and offset drift a frame from the hold leakage of one cap.

    levels are the differential cap levels, currents the (p, n) probe
    currents that hold them, capacitance the node's, per side. With the
    probes gone each side moves by -i T / C in a frame.
    """
    if capacitance <= 0:
        raise SpiceError(f"cap node capacitance of {capacitance:g} F")
    moves = [-(positive - negative) * FRAME / capacitance
             for positive, negative in currents]
    line = np.polyfit(np.asarray(levels, dtype=float), np.asarray(moves), 1)
    return float(line[0]), float(line[1])


# ------------------------------------------------------------------
# Read-path bank
# ------------------------------------------------------------------

# ngspice's set-up time grows about as the square of a circuit's device
# count, and eight extracted banks with their drives took six minutes
# to read. The transient therefore places, in each path, the extracted
# bank cut down to what a read of its own cap sees: that cap whole, the
# shared loads, every parasitic capacitance, and of each idle cap the
# footer and header on the read node, with their inner nodes on the
# rails as the idle stack holds them.
#
# Magic gives every finger as a device of its own (304 transistors,
# against 102 devices in the schematic), and ngspice's time goes as the
# count of devices. Fingers of one width on the same four nodes are
# therefore merged into one device with nf fingers and the sum of
# their widths, areas and perimeters. The kit's models take the width of
# a finger from w / nf, so the merged device is the same device: a
# bank's eight caps' operating points at tt agreed within 1e-8, their
# hold leakage exactly and their node capacitance within 4e-9. Merged
# with nf = 1, as a first version did, a device fell in another width
# bin and a cap's read gain moved by 0.4 %. A merged device draws one
# mismatch sample for its whole area, whose sigma is that of the mean
# of its fingers' draws. The tap's runs, and so the cap circuits here,
# take the bank's extraction already merged (tillertap/fingers.py); the
# read-path banks are cut from it, and merging again changes nothing.

CAP_NODE = re.compile(r"^(c|f|m|h)(p|n)(\d)$|^(pi|po|pob)(\d)$", re.I)


def cap_of(node):
    match = CAP_NODE.match(node)
    if not match:
        return None, None
    if match[1]:
        return int(match[3]), match[1].lower()
    return int(match[5]), match[4].lower()


def read_bank(ports, body, kept, name):
    """Subcircuit text of the bank with only cap kept whole, or with
    every cap whole where kept is None; parallel fingers merged."""
    lines, merged = [], {}
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            nodes, rest = words[1:3], words[3:]
        elif kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            nodes, rest = plain[:-1], [plain[-1]] + [w for w in words[1:] if "=" in w]
        else:
            raise SpiceError(f"bank: element {words[0]} of an unexpected kind")
        caps = {cap_of(node)[0] for node in nodes} - {None, kept}
        if kept is None:
            caps = set()
        if kind == "x" and caps:
            roles = {cap_of(node)[1] for node in nodes if cap_of(node)[0] in caps}
            # idle footer (po, f) or header (pob, m) on the read node
            if not (roles <= {"po", "f"} or roles <= {"pob", "m"}) or len(nodes) != 4:
                continue
        mapped = []
        for node in nodes:
            cap, role = cap_of(node)
            if cap is None or cap == kept or kept is None:
                mapped.append(node)
            elif role == "f" or role in ("pi", "po"):
                mapped.append("vss")
            elif role in ("m", "h") or role == "pob":
                mapped.append("vdd")
            else:
                mapped.append("idle")
        if kind == "c":
            lines.append(" ".join([words[0]] + mapped + rest))
            continue
        if len(set(mapped)) == 1 or (len(nodes) == 2 and mapped[0] == mapped[1]):
            continue
        values = dict(word.split("=", 1) for word in rest[1:])
        if len(mapped) != 4 or "w" not in values:
            merged[words[0]] = (words[0], " ".join(mapped + [rest[0]]), dict(values))
            continue
        # drain and source of a finger come in either order
        drain, gate, source, body_node = mapped
        if source < drain:
            mapped = [source, gate, drain, body_node]
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in values and second in values:
                    values[first], values[second] = values[second], values[first]
        fingers = int(values.pop("nf", "1"))
        finger_w = float(values["w"]) / fingers
        key = (tuple(mapped), rest[0], values.get("l"), round(finger_w, 6))
        if key in merged:
            total = merged[key][2]
            for field in ("w", "ad", "as", "pd", "ps"):
                if field in values:
                    total[field] = float(total.get(field, 0)) + float(values[field])
            total["nf"] += fingers
        else:
            merged[key] = (words[0], " ".join(mapped + [rest[0]]),
                           dict(values, nf=fingers))
    for label, connection, values in merged.values():
        fields = " ".join(f"{field}={value:g}" if isinstance(value, float)
                          else f"{field}={value}" for field, value in values.items())
        lines.append(f"{label} {connection} {fields}")
    header = f".subckt {name} {' '.join(ports)}" + ("" if kept is None else " idle")
    return "\n".join([header, *lines, f".ends {name}"])


# ------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------

def input_buffer(deck, label, inputs, outputs):
    deck.cell(label, "input_buffer", inp=inputs[0], inn=inputs[1],
              outp=outputs[0], outn=outputs[1], vcm="vcm", vbp="vbp",
              vdd="supply", vss="0")


def sampler(deck, label, inputs, clock, outputs, path):
    deck.cell(label, "sampler", deck.samplers[path], inp=inputs[0],
              inn=inputs[1], ck=clock, outp=outputs[0], outn=outputs[1],
              vh="vh", vdd="supply", vss="0")


# Each path's sampler takes the instance parameters that the top cell
# gives it, so that a path built unlike the others is characterised as
# it stands.

TOP_CELL = Path("spice/tiller_tap.spice")
SAMPLER_LINE = re.compile(r"^x\s*s([0-7])\s", re.IGNORECASE)


def sampler_parameters(text):
    """Instance parameters of each path's sampler in the top cell's text."""
    found = {}
    for line in text.splitlines():
        match = SAMPLER_LINE.match(line)
        if not match:
            continue
        words = line.split()
        cells = [word for word in words[1:] if "=" not in word]
        if not cells or cells[-1].lower() != "sampler":
            raise SpiceError(f"top cell: {words[0]} is not a sampler")
        path = int(match.group(1))
        if path in found:
            raise SpiceError(f"top cell: path {path} has two samplers")
        found[path] = " ".join(word for word in words[1:] if "=" in word)
    missing = [path for path in PATHS if path not in found]
    if missing:
        raise SpiceError(f"top cell: no sampler for paths {missing}")
    return found


def bank(deck, path, inputs, write, read, read_bar):
    connections = {"inp": inputs[0], "inn": inputs[1],
                   "outp": f"rdp{path}", "outn": f"rdn{path}",
                   "loadp": f"rdp{path}", "loadn": f"rdn{path}",
                   "vdd": "supply", "vss": "0"}
    for cap in CAPS:
        connections[f"pi{cap}"] = write[cap]
        connections[f"po{cap}"] = read[cap]
        connections[f"pob{cap}"] = read_bar[cap]
    deck.cell(f"xb{path}", "bank", **connections)


def clocks(deck):
    connections = {"vdd": "supply", "vss": "0"}
    for path in PATHS:
        connections |= {f"ph{path}": f"ph{path}", f"sck{path}": f"sck{path}",
                        f"e3_{path}": f"e3_{path}", f"e3b_{path}": f"e3b_{path}",
                        f"ww{path}": f"ww{path}", f"wr{path}": f"wr{path}"}
    deck.cell("xclk", "clocks", **connections)


def recombiner(deck, enables, resets, idles):
    connections = {"outp": "sump", "outn": "sumn", "vbp": "vbp",
                   "vdd": "supply", "vss": "0"}
    for path in PATHS:
        connections |= {f"inp{path}": f"rdp{path}", f"inn{path}": f"rdn{path}",
                        f"e3_{path}": enables[path], f"e3b_{path}": idles[path],
                        f"ww{path}": resets[path]}
    deck.cell("xrec", "recombiner", **connections)


def probe(deck, name, node, level, resistance):
    """A DC level with an AC volt on node, through resistance; -i(vNAME)
    is the current into the node."""
    deck.add(f"v{name} {level} n{name} dc 0 ac 1",
             f"r{name} n{name} {node} {resistance}")


# ------------------------------------------------------------------
# Circuits
# ------------------------------------------------------------------

# Each circuit function adds its elements to a deck and returns the
# control lines that run it. Levels pass from one circuit to the next in
# ngspice variables, because every circuit runs in one ngspice process.

def buffer_circuit(deck, vdd):
    spice.source(deck, SOURCE_CM)
    spice.supply_and_bias(deck)

    deck.section("input buffer, its wire load and the samplers, path 0 tracking")
    input_buffer(deck, "xin", ("inp", "inn"), ("bp", "bn"))
    deck.add("cwbp bp 0 60f", "cwbn bn 0 60f")
    spice.stage1_rail(deck)
    for path in PATHS:
        sampler(deck, f"xs{path}", ("bp", "bn"), "supply" if path == 0 else "0",
                (f"s1p{path}", f"s1n{path}"), path)

    # Path 1's hold node is held at the buffer level, with an AC volt on it.
    deck.section("stage-1 hold-node probe")
    deck.add("e1 c1 0 bp 0 1")
    probe(deck, "c1", "xs1.hp", "c1", "1")

    omega = 2 * math.pi * PROBE_F
    return ["op",
            "let buffer_cm = (v(bp) + v(bn)) / 2",
            "let stage1_cm = (v(s1p0) + v(s1n0)) / 2",
            "let held_cm = v(vcm)",
            "print buffer_cm stage1_cm held_cm",
            'set buffer_level = "$&buffer_cm"',
            'set held_level = "$&held_cm"',
            'set stage1_level = "$&stage1_cm"',
            f"ac lin 1 {F0:.10g} {F0:.10g}",
            "let buffer_gain = mag((v(bp) - v(bn)) / (v(sp) - v(sn)))",
            "print buffer_gain",
            'set buffer_gain = "$&buffer_gain"',
            f"ac lin 1 {PROBE_F:g} {PROBE_F:g}",
            f"let cnode_stage1 = -imag(i(vc1)) / {omega:.8g}",
            "print cnode_stage1"]


def cap_circuit(deck, path, vdd):
    # The bank's inputs are held at the tracked stage-1 level of the
    # buffer circuit through 50 ohm a side. One cap at a time has its
    # write switch on and its inverter enabled.
    deck.section("supply")
    deck.add("vsupply supply 0 {vdd}")

    deck.section("stage-1 level, 50 ohm per side")
    deck.add("vsp sp 0 dc 0", "vsn sn 0 dc 0",
             f"rsp sp wp{path} 50", f"rsn sn wn{path} 50")

    deck.section("selects, every cap idle")
    for cap in CAPS:
        deck.add(f"vpi{cap} pi{cap} 0 dc 0", f"vpo{cap} po{cap} 0 dc 0",
                 f"vpob{cap} pob{cap} 0 dc {vdd:g}")

    deck.section("bank")
    bank(deck, path, (f"wp{path}", f"wn{path}"), [f"pi{cap}" for cap in CAPS],
         [f"po{cap}" for cap in CAPS], [f"pob{cap}" for cap in CAPS])

    # Hold probes stay open through the write operating points and are
    # closed for the leakage and capacitance runs.
    deck.section("hold probes on every cap node, open")
    deck.add("vlkp lkp 0 dc 0", "vlkn lkn 0 dc 0")
    for cap in CAPS:
        for side in "pn":
            probe(deck, f"h{side}{cap}", f"xb{path}.c{side}{cap}", f"lk{side}",
                  OPEN)

    # The read node is taken against its rest level with every cap idle,
    # which the stage-3 coupling cap stores, so the load's own offset
    # stays out of each cap's line as it stays out of the tap.
    control = ["alter vsp dc = $stage1_level", "alter vsn dc = $stage1_level", "op",
               f"let rest = v(rdp{path}) - v(rdn{path})",
               f"let rest_{path} = rest", f"print rest_{path}",
               'set rest = "$&rest"']
    for cap in CAPS:
        control += [f"alter vpi{cap} dc = {vdd:g}", f"alter vpo{cap} dc = {vdd:g}",
                    f"alter vpob{cap} dc = 0"]
        for index, sign in enumerate((-1, 1)):
            names = [f"in_{path}_{cap}_{index}", f"out_{path}_{cap}_{index}"]
            control += [f"let source_p = $stage1_level + {sign * WRITE_LEVEL / 2:.6f}",
                        f"let source_n = $stage1_level - {sign * WRITE_LEVEL / 2:.6f}",
                        "alter vsp dc = source_p", "alter vsn dc = source_n", "op",
                        f"let {names[0]} = v(wp{path}) - v(wn{path})",
                        f"let {names[1]} = v(rdp{path}) - v(rdn{path}) - ($rest)",
                        f"print {' '.join(names)}"]
        control += [f"alter vpi{cap} dc = 0", f"alter vpo{cap} dc = 0",
                    f"alter vpob{cap} dc = {vdd:g}"]

    control += ["alter vsp dc = $stage1_level", "alter vsn dc = $stage1_level"]
    control += [f"alter rh{side}{cap} = 1" for cap in CAPS for side in "pn"]
    for index, sign in enumerate((-1, 1)):
        control += [f"let hold_p = $stage1_level + {sign * LEAK_LEVEL / 2:.6f}",
                    f"let hold_n = $stage1_level - {sign * LEAK_LEVEL / 2:.6f}",
                    "alter vlkp dc = hold_p", "alter vlkn dc = hold_n", "op"]
        names = [f"leak_{side}{path}_{cap}_{index}" for cap in CAPS for side in "pn"]
        control += [f"let leak_{side}{path}_{cap}_{index} = -i(vh{side}{cap})"
                    for cap in CAPS for side in "pn"]
        control += [f"print {' '.join(names)}"]
    omega = 2 * math.pi * PROBE_F
    names = [f"cnode_{side}{path}_{cap}" for cap in CAPS for side in "pn"]
    control += [f"ac lin 1 {PROBE_F:g} {PROBE_F:g}"]
    control += [f"let cnode_{side}{path}_{cap} = -imag(i(vh{side}{cap})) / {omega:.8g}"
                for cap in CAPS for side in "pn"]
    control += [f"print {' '.join(names)}"]
    return control


def transient_circuit(deck, vdd):
    spice.supply_and_bias(deck, reference=False)

    deck.section("phases through 50 ohm, 50 ps edges")
    for path in PATHS:
        delay = path * SLOT
        deck.add(f"vph{path} phs{path} 0 pulse(0 {vdd:g} {delay:.4g} {EDGE:.4g} "
                 f"{EDGE:.4g} {HIGH:.4g} {FRAME:.4g})",
                 f"rph{path} phs{path} ph{path} 50", f"cwph{path} ph{path} 0 30f")
    clocks(deck)
    for path in PATHS:
        deck.add(f"cws{path} sck{path} 0 20f", f"cwe{path} e3_{path} 0 20f")

    # The level, its scale and its common mode come from the circuit
    # before, by alter.
    deck.section("stage-1 input at the buffer output, one level a slot, 50 ohm per side")
    deck.add(f"vunit unit 0 pwl({pwl(input_points())})",
             "vscale scale 0 dc 0", "vcm cm 0 dc 0",
             "bsp sp 0 v = v(cm) + v(unit) * v(scale) / 2",
             "bsn sn 0 v = v(cm) - v(unit) * v(scale) / 2",
             "rsp sp bp 50", "rsn sn bn 50", "cwbp bp 0 60f", "cwbn bn 0 60f")

    # The stage-1 devices' bias level comes from the input buffer's
    # replica in the tap; here it is the level that the buffer circuit
    # found there.
    deck.add("vheld vcm 0 dc 0")
    spice.stage1_rail(deck)

    deck.section("samplers and read-path banks, cap x of path x in use")
    ports, body = deck.cells["bank"]
    deck.add(f"vidle idle 0 dc {vdd / 2:g}")
    for path in PATHS:
        deck.add(read_bank(ports, body, path, f"bank_read{path}"))
    for path in PATHS:
        sampler(deck, f"xs{path}", ("bp", "bn"), f"sck{path}",
                (f"s1p{path}", f"s1n{path}"), path)
        write, read, read_bar = ("0",) * 8, ("0",) * 8, ("supply",) * 8
        write = tuple(f"pi{path}" if cap == path else "0" for cap in CAPS)
        read = tuple(f"po{path}" if cap == path else "0" for cap in CAPS)
        read_bar = tuple(f"pob{path}" if cap == path else "supply" for cap in CAPS)
        nodes = [f"s1p{path}", f"s1n{path}", *write, *read, *read_bar,
                 f"rdp{path}", f"rdn{path}", f"rdp{path}", f"rdn{path}",
                 "supply", "0", "idle"]
        deck.add(f"xb{path} {' '.join(nodes)} bank_read{path}")
        deck.cell(f"xdw{path}", "bank_drive_and", a="supply", b=f"ww{path}",
                  y=f"pi{path}", vdd="supply", vss="0")
        deck.cell(f"xdr{path}", "bank_drive_read", a="supply", b=f"wr{path}",
                  yb=f"pob{path}", y=f"po{path}", vdd="supply", vss="0")
        deck.add(f"cww{path} ww{path} 0 20f", f"cwr{path} wr{path} 0 20f")

    # Every sampler holds at the start, and in the operating point a hold
    # node is held only by its off switch's leakage and ngspice's gmin. At
    # ss_cold gmin wins, the hold nodes sit near ground, stage 1 is off
    # and its output rests at 1.36 V, from which it took about 40 ns to
    # come back: the first two frames of paths 0, 3, 4 and 7 read 60 %
    # high. So both hold nodes of each path are tied to the input's common
    # mode through switches that are closed in the operating point and
    # open at 20 ps, before the first sampling edge. Tied to the input
    # itself, at its first level, they wrote a differential step into the
    # stage-3 side that the summing node still carried 100 ns later.
    deck.section("hold nodes at the input common mode in the operating point")
    deck.add("vrelease release 0 pwl(0 1 10p 1 20p 0)",
             ".model hold_start sw vt=0.5 vh=0.1 ron=10 roff=1e12")
    for path in PATHS:
        deck.add(f"sstartp{path} xs{path}.hp cm release 0 hold_start",
                 f"sstartn{path} xs{path}.hn cm release 0 hold_start")

    deck.section("stage 3 and driver")
    recombiner(deck, [f"e3_{path}" for path in PATHS],
               [f"ww{path}" for path in PATHS], [f"e3b_{path}" for path in PATHS])
    spice.driver_and_loads(deck)

    # Every write window starts open and the stage-3 enables start as at
    # the end of slot 7. Nothing is read before the settling frame is over.
    deck.section("latch starting state")
    states = []
    for path in PATHS:
        enabled = path == 6
        states += [f"v(xclk.eq{path})={vdd if enabled else 0:g}",
                   f"v(xclk.eqb{path})={0 if enabled else vdd:g}",
                   f"v(xclk.wq{path})={vdd:g}", f"v(xclk.wqb{path})=0"]
    deck.add(".ic " + " ".join(states))
    # The edges of the phases, enables and selects set the step, so a
    # 250 ps limit (TIME_STEP) costs no accuracy and saves about a tenth.
    # trtol at 14, as in the whole-circuit benches, saved as much again
    # but nearly doubled the sampling skews drawn at ss_cold (note
    # bench-characterise-read-cost), so it stays at ngspice's 7 here.
    deck.add(".option klu")

    saved = ["v(bp)", "v(bn)", "v(sump)", "v(sumn)"]
    for path in PATHS:
        saved += [f"v(s1p{path})", f"v(s1n{path})", f"v(sck{path})",
                  f"v(ww{path})", f"v(e3_{path})", f"v(rdp{path})", f"v(rdn{path})"]
    columns = ["bp", "bn", "sump", "sumn"]
    for path in PATHS:
        columns += [f"s1p{path}", f"s1n{path}", f"sck{path}", f"ww{path}",
                    f"e3_{path}", f"rdp{path}", f"rdn{path}"]
    control = ["alter vcm dc = $buffer_level", "alter vheld dc = $held_level",
               f"let input_scale = {FULL_SCALE:g} * $buffer_gain",
               "alter vscale dc = input_scale",
               "save " + " ".join(saved),
               f"tran {TIME_STEP:.4g} {STOP:.4g}",
               *record("transient.dat", columns, saved),
               "let summed = v(sump) - v(sumn)",
               f"meas tran sum_top max summed from={FRAME:g} to={STOP:g}",
               f"meas tran sum_bottom min summed from={FRAME:g} to={STOP:g}",
               "let sum_scale = (sum_top - sum_bottom) / 2",
               "print sum_scale",
               'set sum_scale = "$&sum_scale"']
    return control


def tones_circuit(deck, vdd):
    spice.supply_and_bias(deck)

    deck.section("input buffer on a full-scale f0 tone, path 0's sampler tracking")
    deck.add(f"vsp sp 0 sin({SOURCE_CM} {FULL_SCALE / 2:g} {F0:.10g})",
             f"vsn sn 0 sin({SOURCE_CM} {-FULL_SCALE / 2:g} {F0:.10g})",
             "rsp sp inp 50", "rsn sn inn 50")
    input_buffer(deck, "xin", ("inp", "inn"), ("bp", "bn"))
    deck.add("cwbp bp 0 60f", "cwbn bn 0 60f")
    spice.stage1_rail(deck)
    for path in PATHS:
        sampler(deck, f"xs{path}", ("bp", "bn"), "supply" if path == 0 else "0",
                (f"s1p{path}", f"s1n{path}"), path)

    # The driver's inputs are AC-coupled, so their DC level is free. The
    # amplitude is the summing node's full scale from the transient.
    deck.section("driver on a full-scale f0 tone at the summing nodes")
    deck.add("vsumscale sumscale 0 dc 0",
             f"vsumunit sumunit 0 sin(0 1 {F0:.10g})",
             f"bsump sump 0 v = {vdd - SUM_DROP:g} + v(sumunit) * v(sumscale) / 2",
             f"bsumn sumn 0 v = {vdd - SUM_DROP:g} - v(sumunit) * v(sumscale) / 2")
    spice.driver_and_loads(deck)

    # Path 0's pair just out of its reset, its gate held at the replica's
    # level with an AC volt on it, the other pairs in reset. Its read
    # nodes sit on a stiff level, as on the bank's load.
    deck.section("stage-3 gate probe, apart from the driver")
    deck.add(f"vreset reset 0 dc {vdd:g}", "vnone none 0 dc 0",
             f"vidle idle 0 dc {vdd:g}", f"vread rest 0 dc {READ_REST * vdd:g}")
    for path in PATHS:
        deck.add(f"rrp{path} rdp{path} rest 1", f"rrn{path} rdn{path} rest 1")
    deck.cell("xrec", "recombiner", outp="s3p", outn="s3n", vbp="vbp",
              vdd="supply", vss="0",
              **{key: value for path in PATHS for key, value in (
                  (f"inp{path}", f"rdp{path}"), (f"inn{path}", f"rdn{path}"),
                  (f"e3_{path}", "none"), (f"e3b_{path}", "idle"),
                  (f"ww{path}", "none" if path == 0 else "reset"))})
    deck.add("e3 c3 0 xrec.vb3 0 1")
    probe(deck, "c3", "xrec.gp0", "c3", "1")

    stop = sum(TONE_CYCLES) / F0
    saved = ["v(sp)", "v(sn)", "v(bp)", "v(bn)", "v(sump)", "v(sumn)",
             "v(outp)", "v(outn)"]
    omega = 2 * math.pi * PROBE_F
    return ["alter vsumscale dc = $sum_scale",
            f"ac lin 1 {PROBE_F:g} {PROBE_F:g}",
            f"let cnode_stage3 = -imag(i(vc3)) / {omega:.8g}",
            "print cnode_stage3",
            "save " + " ".join(saved),
            f"tran {TONE_STEP:.4g} {stop:.6g}",
            *record("tones.dat", ["sp", "sn", "bp", "bn", "sump", "sumn",
                                  "outp", "outn"], saved)]


def record(name, columns, saved):
    lets = [f"let {column} = {vector}" for column, vector in zip(columns, saved)]
    return [*lets, "set wr_singlescale", "set wr_vecnames",
            "set numdgt = 15", f"wrdata {name} {' '.join(columns)}"]


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def copies(cells, names):
    """Instances with m copies in names and the subcircuits they place."""
    found, pending, seen = [], list(names), set()
    while pending:
        name = pending.pop()
        if name in seen or name not in cells:
            continue
        seen.add(name)
        for line in cells[name][1]:
            words = line.split()
            for word in words[1:]:
                key, equals, value = word.partition("=")
                if equals and key.lower() == "m" and value not in ("1", "{1}"):
                    found.append(f"{name}: {words[0]} {word}")
            if words[0].lower().startswith("x"):
                placed = [word.lower() for word in words[1:] if "=" not in word]
                pending.extend(placed[-1:])
    return sorted(found)


SEED = re.compile(r"\bseed\s*=\s*\S+", re.IGNORECASE)


def unseeded(header):
    """The header with the seed taken out of its .option lines."""
    lines = []
    for line in header.splitlines():
        if line.strip().lower().startswith(".option"):
            line = SEED.sub("", line)
            if not line.split()[1:]:
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def seed_of(header):
    match = SEED.search(header)
    if not match:
        return None
    return int(match[0].split("=")[1])


class Run:
    def __init__(self, folder, header, netlist, temp, vdd, corner="unknown"):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.temp, self.vdd, self.corner = temp, vdd, corner
        self.cells = spice.subcircuits(Path(netlist).read_text())
        for cell in CELLS:
            if cell not in self.cells:
                raise SpiceError(f"{netlist} has no subcircuit {cell}")
        shared = copies(self.cells, MATCHED)
        if shared:
            raise SpiceError("devices that share one mismatch draw: "
                             + "; ".join(shared))
        text = Path(header).read_text()
        self.mismatch = re.search(r"mc_mm_switch\s*=\s*1\b", text, re.I) is not None
        self.seed = seed_of(text) if self.mismatch else None
        self.continued = self.folder / "header_continued.spice"
        self.continued.write_text(unseeded(text))
        self.samplers = sampler_parameters(TOP_CELL.read_text())
        self.circuits, self.control = 0, []

    def circuit(self, name, title, build):
        """Write one circuit; build adds its elements and returns its control."""
        # ngspice seeds its draws each time it reads a seed, so only the
        # first circuit reads the header as it is. The others read it
        # without the seed and go on drawing from the same stream. With
        # the seed in each, every bank drew the same mismatch.
        header = self.header if self.circuits == 0 else self.continued
        deck = spice.Deck(title, header, self.netlist, self.cells)
        deck.samplers = self.samplers
        control = build(deck)
        (self.folder / f"{name}.cir").write_text("\n".join(deck.lines + [".end", ""]))
        # Plots left from earlier circuits slowed every later analysis
        # by a third, so each circuit's are dropped after it has run.
        self.control += ["", f"source {name}.cir", *control, "remcirc",
                         "destroy all"]
        self.circuits += 1

    def simulate(self, name):
        path = self.folder / f"{name}.sp"
        for stale in ("transient.dat", "tones.dat"):
            (self.folder / stale).unlink(missing_ok=True)
        path.write_text("\n".join([f"{name}: every circuit of one sample",
                                    ".control", "set num_threads=1",
                                    *self.control, ".endc", ".end", ""]))
        log = spice.run(path, TIMEOUT)
        temps = spice.temperatures(log)
        if not temps:
            raise SpiceError(f"{name}: no analysis ran")
        wrong = [temp for temp in temps if abs(temp - self.temp) > 0.01]
        if wrong:
            raise SpiceError(f"{name}: ran at {wrong[0]:g} C, not {self.temp:g} C")
        if "Transient op" in log:
            raise SpiceError(f"{name}: an operating point needed the transient "
                             f"fallback")
        return spice.values(log)


# ------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------

def read_caps(found):
    """Operating-point lines of every cap of every path."""
    caps = []
    for path in PATHS:
        lines = []
        for cap in CAPS:
            inputs = [spice.number(found, f"in_{path}_{cap}_{index}") for index in (0, 1)]
            outputs = [spice.number(found, f"out_{path}_{cap}_{index}") for index in (0, 1)]
            lines.append(fit(inputs, outputs, f"cap {cap} of path {path}"))
        caps.append(lines)
    return caps


def drew_alike(caps):
    """Paths whose caps came out exactly as those of an earlier path."""
    seen, alike = {}, []
    for path, lines in enumerate(caps):
        key = tuple(round(line.gain, 12) for line in lines)
        if key in seen:
            alike.append((seen[key], path))
        seen.setdefault(key, path)
    return alike


def read_droop(found):
    """Droop a frame of every path, the mean of its caps, and the mean
    cap-node capacitance."""
    levels = [-LEAK_LEVEL, LEAK_LEVEL]
    droops, nodes = [], []
    for path in PATHS:
        gains, offsets = [], []
        for cap in CAPS:
            sides = [spice.number(found, f"cnode_{side}{path}_{cap}") for side in "pn"]
            nodes += sides
            currents = [tuple(spice.number(found, f"leak_{side}{path}_{cap}_{index}")
                              for side in "pn") for index in (0, 1)]
            gain, offset = droop_of(levels, currents, mean(sides))
            gains.append(gain)
            offsets.append(offset)
        droops.append({"gain_per_frame": mean(gains),
                       "offset_v_per_frame": mean(offsets)})
    return droops, mean(nodes)


class Transient(NamedTuple):
    inputs:  list                # per path, per sampled frame
    held:    list
    reads:   list
    sums:    list
    before:  list                # summing node as the read starts
    instants: list               # sampling instant less nominal, per path
    widths:  list                # E3 high time, per path
    centres: list                # E3 centre less its slot's start, per path


def read_transient(data, vdd):
    time = data["time"]
    half = vdd / 2
    summed = data["sump"] - data["sumn"]
    driven = data["bp"] - data["bn"]
    result = Transient([], [], [], [], [], [], [], [])
    for path in PATHS:
        held = data[f"s1p{path}"] - data[f"s1n{path}"]
        read = data[f"rdp{path}"] - data[f"rdn{path}"]
        inputs, holds, reads, sums, before = [], [], [], [], []
        late, widths, centres = [], [], []
        for frame in SAMPLED:
            name = f"path {path}, frame {frame}"
            fall = crossing(time, data[f"sck{path}"], half, phase_fall(path, frame),
                            False, f"{name}: sampling edge")
            late.append(fall - phase_fall(path, frame))
            inputs.append(average(time, driven, fall - BEFORE[0], fall - BEFORE[1],
                                  f"{name}: input"))
            close = crossing(time, data[f"ww{path}"], half, write_close(path, frame),
                             False, f"{name}: write close")
            holds.append(value_at(time, held, close, f"{name}: held level"))
            rest = value_at(time, read, close - HANDOVER, f"{name}: read-node rest")
            start = read_slot(path, frame)
            rise = crossing(time, data[f"e3_{path}"], half, start, True,
                            f"{name}: E3 rise")
            drop = crossing(time, data[f"e3_{path}"], half, start + SLOT, False,
                            f"{name}: E3 fall")
            reads.append(average(time, read, rise, drop, f"{name}: read node") - rest)
            sums.append(average(time, summed, rise, drop, f"{name}: summing node"))
            before.append(value_at(time, summed, rise - HANDOVER, f"{name}: slot before"))
            widths.append(drop - rise)
            centres.append((rise + drop) / 2 - start)
        result.inputs.append(inputs)
        result.held.append(holds)
        result.reads.append(reads)
        result.sums.append(sums)
        result.before.append(before)
        result.instants.append(mean(late))
        result.widths.append(mean(widths))
        result.centres.append(mean(centres))
    return result


def read_tones(data):
    time = data["time"]
    start = TONE_CYCLES[0] / F0
    kept = time >= start
    buffer = tone_stage(time[kept], (data["sp"] - data["sn"])[kept],
                        (data["bp"] - data["bn"])[kept], F0, "input buffer tone")
    driver = tone_stage(time[kept], (data["sump"] - data["sumn"])[kept],
                        (data["outp"] - data["outn"])[kept], F0, "driver tone")
    return buffer, driver


# ------------------------------------------------------------------
# Sample
# ------------------------------------------------------------------

def sample(run):
    """Figures, per-instance values and the parameter set of one sample."""
    run.circuit("buffer", "characterise: input buffer gain and levels",
                lambda deck: buffer_circuit(deck, run.vdd))
    for path in PATHS:
        run.circuit(f"caps{path}", f"characterise: stage-2 caps of path {path}",
                    lambda deck, path=path: cap_circuit(deck, path, run.vdd))
    run.circuit("transient", "characterise: every path on the real clocks",
                lambda deck: transient_circuit(deck, run.vdd))
    run.circuit("tones", "characterise: input buffer and driver on f0 tones",
                lambda deck: tones_circuit(deck, run.vdd))
    found = run.simulate("characterise")
    return evaluate(run, found)


def evaluate(run, found):
    """Figures, values and parameters from the printed values and the
    records of one sample's run."""
    caps_op = read_caps(found)
    alike = drew_alike(caps_op)
    if run.mismatch and alike:
        raise SpiceError(f"the banks of paths {alike[0][0]} and {alike[0][1]} "
                         f"drew the same mismatch")
    droop, cnode = read_droop(found)
    ktc = {"temp_k": run.temp + 273.15,
           "stage1_f": spice.number(found, "cnode_stage1"),
           "stage2_f": cnode,
           "stage3_f": spice.number(found, "cnode_stage3")}
    for key in ("stage1_f", "stage2_f", "stage3_f"):
        if not 10e-15 < ktc[key] < 10e-12:
            raise SpiceError(f"{key} of {ktc[key]:g} F")

    transient = read_transient(waves.read(run.folder / "transient.dat"), run.vdd)
    buffer, driver = read_tones(waves.read(run.folder / "tones.dat"))

    stage1 = [cubic(transient.inputs[path], transient.held[path],
                    f"stage 1 of path {path}") for path in PATHS]
    stage2_tr, kick = handover_fit(transient.held, transient.reads, transient.before,
                                   "stage 2", settles=False)
    stage3, share = handover_fit(transient.reads, transient.sums, transient.before,
                                 "stage 3", settles=True)

    # The transient's banks are instances of their own and draw their own
    # mismatch, so the operating points are moved by the mean over the
    # paths of transient cap against operating-point cap, a move common
    # to every cap. Taken from path 0 alone and held against the other
    # paths' transient caps, the move shows how far it carries from cap
    # to cap.
    ratio = mean(stage2_tr[path].gain / caps_op[path][path].gain for path in PATHS)
    shift = mean(stage2_tr[path].offset - caps_op[path][path].offset for path in PATHS)
    caps = [[Line(line.gain * ratio, line.offset + shift) for line in lines]
            for lines in caps_op]
    errors = []
    reference = Line(stage2_tr[0].gain, stage2_tr[0].offset)
    for path in PATHS:
        line = Line(stage2_tr[path].gain, stage2_tr[path].offset)
        moved = corrected([caps_op[path][path]], reference, caps_op[0][0])[0]
        errors.append((moved.gain / line.gain - 1, moved.offset - line.offset))

    figures, values = reduce(buffer.gain, stage1, caps, stage3, transient.instants)

    parameters = {
        "corner": run.corner, "seed": run.seed, "mismatch": run.mismatch,
        "temp_c": run.temp, "slot_s": SLOT, "hold_frames": HOLD_FRAMES,
        "buffer": {"gain": buffer.gain, "k3": buffer.k3},
        "stage1": [{"gain": stage.gain, "offset_v": stage.offset, "k3": stage.k3,
                    "skew_s": transient.instants[path]}
                   for path, stage in enumerate(stage1)],
        "stage2": [[{"gain": line.gain, "offset_v": line.offset} for line in lines]
                   for lines in caps],
        "stage2_k3": [stage.k3 for stage in stage2_tr],
        "droop": droop,
        "stage3": [{"gain": stage.gain, "offset_v": stage.offset, "k3": stage.k3,
                    "width_s": transient.widths[path],
                    "centre_s": transient.centres[path] + share * SLOT}
                   for path, stage in enumerate(stage3)],
        "driver": {"gain": driver.gain, "k3": driver.k3},
        "ktc": ktc,
    }

    extra = [("buffer_gain_db", 20 * math.log10(abs(buffer.gain))),
             ("buffer_k3", buffer.k3),
             ("buffer_small_signal_gain", spice.number(found, "buffer_gain")),
             ("buffer_cm_v", spice.number(found, "buffer_cm")),
             ("stage1_cm_v", spice.number(found, "stage1_cm")),
             ("driver_gain", driver.gain), ("driver_k3", driver.k3),
             ("summing_full_scale_v", spice.number(found, "sum_scale"))]
    for path in PATHS:
        extra += [(f"path{path}_stage1_gain", stage1[path].gain),
                  (f"path{path}_stage1_offset_mv", 1e3 * stage1[path].offset),
                  (f"path{path}_stage1_k3", stage1[path].k3),
                  (f"path{path}_stage2_gain", stage2_tr[path].gain),
                  (f"path{path}_stage2_op_gain", caps_op[path][path].gain),
                  (f"path{path}_stage2_k3", stage2_tr[path].k3),
                  (f"path{path}_stage3_gain", stage3[path].gain),
                  (f"path{path}_stage3_offset_mv", 1e3 * stage3[path].offset),
                  (f"path{path}_stage3_k3", stage3[path].k3),
                  (f"path{path}_e3_width_ps", 1e12 * transient.widths[path]),
                  (f"path{path}_e3_centre_ps", 1e12 * transient.centres[path]),
                  (f"path{path}_droop_gain_ppm", 1e6 * droop[path]["gain_per_frame"]),
                  (f"path{path}_droop_offset_uv",
                   1e6 * droop[path]["offset_v_per_frame"])]
    for path in PATHS[1:]:
        extra += [(f"path{path}_correction_gain_error_pct", 100 * errors[path][0]),
                  (f"path{path}_correction_offset_error_mv", 1e3 * errors[path][1])]
    extra += [("stage3_settle_share", share),
              ("stage2_kick_share", kick),
              ("stage2_transient_ratio", ratio),
              ("stage2_transient_shift_mv", 1e3 * shift),
              ("correction_gain_error_pct",
               100 * max(abs(gain) for gain, _ in errors[1:])),
              ("correction_offset_error_mv",
               1e3 * max(abs(offset) for _, offset in errors[1:])),
              ("ktc_stage1_ff", 1e15 * ktc["stage1_f"]),
              ("ktc_stage2_ff", 1e15 * ktc["stage2_f"]),
              ("ktc_stage3_ff", 1e15 * ktc["stage3_f"])]
    return figures, values + extra, parameters


def environment():
    folder, header, netlist, temp, vdd = spice.signoff_environment()
    return Run(folder, header, netlist, temp, vdd,
               os.environ.get("SIGNOFF_CORNER", "unknown"))
