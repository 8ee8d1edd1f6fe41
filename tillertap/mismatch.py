# ------------------------------------------------------------------
# mismatch.py: path, cap and skew mismatch of the tap
# ------------------------------------------------------------------

import math
import re
import resource
import sys
from pathlib import Path
from typing import NamedTuple

from tillertap import spice
from tillertap.spice import SpiceError

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

PATHS      = range(8)
CAPS       = range(8)
FRAMES     = range(2)             # stage-3 reads
SAMPLED    = range(1, 3)          # stage-1 frames, after a lead-in frame
SLOT       = 2.5e-9
FRAME      = 20e-9
HIGH       = 2.35e-9             # phase flat top
EDGE       = 50e-12              # phase edges
F0         = 101.5625e6
SOURCE_CM  = 0.9                 # input common mode of the buffer run
STAGE1     = (0.08, -0.08)       # source EMF, differential, sampled frames
CAP_LEVEL  = (-0.04, 0.04)       # source EMF of the stage-2 operating points
STAGE3     = 0.02                # read node, differential
STEP_AT    = 40.6e-9             # input step between the sampled frames
READ_R     = 1e3                 # source resistance on each read node
READ_EDGE  = 200e-12
READ_LAG   = 600e-12             # read-node step after its WW_x edge
HELD       = (1.5e-9, 2.3e-9)    # stage-1 window after the phase falls
SETTLED    = (1.6e-9, 2.4e-9)    # stage-3 window after its slot starts
STOP       = 62.5e-9
TIME_STEP  = 100e-12
BANK_INPUT = 50e-15              # row wire and eight open write switches
TIMEOUT    = 300                 # seconds per ngspice run

CELLS = ("bias", "vref", "input_buffer", "sampler", "bank", "clocks",
         "recombiner", "driver")

# cells whose devices must each draw their own mismatch
MATCHED = ("sampler", "bank", "clocks", "recombiner")


class Line(NamedTuple):
    gain:   float
    offset: float               # referred to the input


class Chain(NamedTuple):
    gain:   float
    offset: float               # at the sampler input


# ------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------

# Every path is taken as three linear stages, y = g (x + o), each offset
# referred to its own stage input:
#
#   stage 1  sampler x, source EMF to the held stage-1 output, from a
#            transient with the real clocks, so the sampling switch's
#            channel charge and clock feedthrough are in it
#   stage 2  cap y of path x, stage-1 output to the read node, from
#            operating points with the write switch on, the cap's
#            inverter enabled and the shared load in place
#   stage 3  path x of the recombiner, read node to the summing nodes,
#            averaged over the settled part of its slot in the transient
#
# The read nodes rest at the bank's own rest level while WW_x is high and
# step to the read level while WR_x is high, so the stage-3 offset is
# taken against the rest level. That holds for a stage 3 coupled in DC
# and for one coupled through a series cap that is reset during WW_x.
# The write switch's channel charge at the close of its window is not in
# the stage-2 operating points.
#
# Each figure is a deviation from the mean of its group of eight within
# one sample, so that what every path shares (buffer, driver, stage-3
# loads) drops out:
#
#   path_gain_pct    path 0's gain g1 g2 g3, g2 the mean of its caps
#   path_offset_mv   path 0's offset o1 + o2 / g1 + o3 / (g1 g2), referred
#                    to the tap input through the input buffer's f0 gain
#   cap_offset_mv    cap 0 of path 0, o2 / g1 referred to the tap input
#   cap_gain_pct     cap 0 of path 0 against its path's mean cap gain
#   skew_ps          path 0's sampling instant, sck0 falling through
#                    vdd / 2, less its phase's falling edge
#
# One of n independent draws less their mean has sqrt((n - 1) / n) of
# their sigma, so these five figures are scaled by sqrt(n / (n - 1)).
# Their sigma over the samples then estimates the sigma of one path or
# one cap, which is what the budgets allocate. The per-path and per-cap
# values printed with them are not scaled.

def fit(inputs, outputs, name):
    """Least-squares line y = gain (x + offset) through the points."""
    inputs, outputs = list(inputs), list(outputs)
    if len(inputs) != len(outputs):
        raise SpiceError(f"{name}: {len(inputs)} inputs, {len(outputs)} outputs")
    points = list(zip(inputs, outputs))
    if len(points) < 2:
        raise SpiceError(f"{name}: {len(points)} points, a line needs two")
    for x, y in points:
        if not (math.isfinite(x) and math.isfinite(y)):
            raise SpiceError(f"{name}: point ({x}, {y}) is not finite")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise SpiceError(f"{name}: every input is {mean_x}")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    if gain == 0:
        raise SpiceError(f"{name}: gain is zero")
    return Line(gain, mean_y / gain - mean_x)


def same_sign(lines, name):
    signs = {math.copysign(1, line.gain) for line in lines}
    if len(signs) != 1:
        gains = ", ".join(f"{line.gain:.4g}" for line in lines)
        raise SpiceError(f"{name}: gains of both signs ({gains})")


def mean(values):
    values = list(values)
    if not values:
        raise ValueError("mean of nothing")
    return sum(values) / len(values)


def deviations(values):
    """Each value less the mean of all."""
    values = list(values)
    centre = mean(values)
    return [value - centre for value in values]


def relative(values):
    """Each value against the mean of all, as a fraction."""
    values = list(values)
    centre = mean(values)
    if centre == 0:
        raise ValueError("mean of zero")
    return [value / centre - 1 for value in values]


def one_draw(deviation, count):
    """Scale a deviation from the mean of count draws to one draw's sigma."""
    return deviation * math.sqrt(count / (count - 1))


def chain(stage1, caps, stage3):
    """Gain and offset of one path at the sampler input."""
    same_sign(caps, "caps of one path")
    cap_gain = mean(line.gain for line in caps)
    cap_offset = mean(line.gain * line.offset for line in caps) / cap_gain
    gain = stage1.gain * cap_gain * stage3.gain
    offset = (stage1.offset + cap_offset / stage1.gain
              + stage3.offset / (stage1.gain * cap_gain))
    return Chain(gain, offset)


def skews(falls):
    """Sampling instant of each path less its phase's falling edge, s."""
    instants = []
    for path, times in enumerate(falls):
        if not times:
            raise SpiceError(f"path {path}: no sampling edge")
        late = [time - phase_fall(path, frame)
                for frame, time in zip(SAMPLED, times)]
        instants.append(mean(late))
    return instants


def phase_fall(path, frame):
    """Time at which phase path falls through half its swing."""
    return path * SLOT + frame * FRAME + EDGE + HIGH + EDGE / 2


def reduce(buffer_gain, stage1, caps, stage3, instants):
    """Per-path and per-cap values and the five figures.

    stage1 and stage3 hold one Line per path, caps one list of Lines
    per path, instants one time per path.
    """
    count = len(stage1)
    if not (len(caps) == len(stage3) == len(instants) == count) or count < 2:
        raise SpiceError("paths do not agree in number")
    if not (math.isfinite(buffer_gain) and buffer_gain != 0):
        raise SpiceError(f"input buffer gain of {buffer_gain}")
    same_sign(stage1, "stage 1")
    same_sign(stage3, "stage 3")

    paths = [chain(*parts) for parts in zip(stage1, caps, stage3)]
    same_sign(paths, "paths")
    path_gain = relative(path.gain for path in paths)
    path_offset = deviations(path.offset / buffer_gain for path in paths)
    skew = deviations(instants)

    cap_gain, cap_offset = [], []
    for first, lines in zip(stage1, caps):
        cap_gain.append(relative(line.gain for line in lines))
        cap_offset.append(deviations(line.offset / (first.gain * buffer_gain)
                                     for line in lines))
    per_path = len(caps[0])

    values = []
    for path in range(count):
        values += [
            (f"path{path}_gain_pct", 100 * path_gain[path]),
            (f"path{path}_offset_mv", 1e3 * path_offset[path]),
            (f"path{path}_skew_ps", 1e12 * skew[path]),
            (f"path{path}_stage1_offset_mv",
             1e3 * stage1[path].offset / buffer_gain),
        ]
        for cap in range(len(caps[path])):
            values += [
                (f"cap{path}_{cap}_gain_pct", 100 * cap_gain[path][cap]),
                (f"cap{path}_{cap}_offset_mv", 1e3 * cap_offset[path][cap]),
            ]

    figures = [
        ("path_gain_pct",  100 * one_draw(path_gain[0], count)),
        ("path_offset_mv", 1e3 * one_draw(path_offset[0], count)),
        ("cap_offset_mv",  1e3 * one_draw(cap_offset[0][0], per_path)),
        ("cap_gain_pct",   100 * one_draw(cap_gain[0][0], per_path)),
        ("skew_ps",        1e12 * one_draw(skew[0], count)),
    ]
    return figures, values


# ------------------------------------------------------------------
# Printed values of each run
# ------------------------------------------------------------------

def read_caps(found):
    """Lines of every cap of every path."""
    caps = []
    for path in PATHS:
        lines = []
        for cap in CAPS:
            inputs = [spice.number(found, f"in_{path}_{cap}_{level}")
                      for level in range(len(CAP_LEVEL))]
            outputs = [spice.number(found, f"out_{path}_{cap}_{level}")
                       for level in range(len(CAP_LEVEL))]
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


def read_transient(found):
    """Stage-1 and stage-3 lines and the sampling edges of every path."""
    stage1, stage3, falls = [], [], []
    for path in PATHS:
        held = [spice.number(found, f"held_{path}_{frame}") for frame in FRAMES]
        summed = [spice.number(found, f"sum_{path}_{frame}") for frame in FRAMES]
        stage1.append(fit(STAGE1, held, f"stage 1 of path {path}"))
        stage3.append(fit(read_levels(path), summed, f"stage 3 of path {path}"))
        falls.append([spice.number(found, f"fall_{path}_{frame}")
                      for frame in FRAMES])
    return stage1, stage3, falls


# ------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------

# Every block is placed here and nowhere else, so a port change is an
# edit of one line.

def input_buffer(deck):
    deck.cell("xin", "input_buffer", inp="inp", inn="inn", outp="bp",
              outn="bn", vm="vm", vbn="vbn", vbp="vbp", vdd="supply", vss="0")


def sampler(deck, path, clock):
    deck.cell(f"xs{path}", "sampler", inp="bp", inn="bn", ck=clock,
              outp=f"s1p{path}", outn=f"s1n{path}", vdd="supply", vss="0")


def bank(deck, path, write, read, read_bar):
    connections = {"inp": f"s1p{path}", "inn": f"s1n{path}",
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


def recombiner(deck):
    connections = {"outp": "sump", "outn": "sumn", "vbp": "vbp",
                   "vdd": "supply", "vss": "0"}
    for path in PATHS:
        connections |= {f"inp{path}": f"g3p{path}", f"inn{path}": f"g3n{path}",
                        f"e3_{path}": f"e3_{path}", f"e3b_{path}": f"e3b_{path}",
                        f"ww{path}": f"ww{path}"}
    deck.cell("xrec", "recombiner", **connections)


# ------------------------------------------------------------------
# Circuits
# ------------------------------------------------------------------

# Each circuit function adds its elements to a deck and returns the
# control lines that run it. Levels pass from one circuit to the next in
# ngspice variables, because every circuit runs in one ngspice process.

def buffer_circuit(deck):
    # Gain from the source EMF, as in the tap bench, with path 0 tracking.
    spice.source(deck, SOURCE_CM)
    spice.supply_and_bias(deck)

    deck.section("input buffer, its wire load and the samplers")
    input_buffer(deck)
    deck.add("cwbp bp 0 60f", "cwbn bn 0 60f")
    for path in PATHS:
        sampler(deck, path, "supply" if path == 0 else "0")

    return ["op",
            "let buffer_cm = (v(bp) + v(bn)) / 2",
            "let stage1_cm = (v(s1p0) + v(s1n0)) / 2",
            "print buffer_cm stage1_cm",
            'set buffer_level = "$&buffer_cm"',
            'set stage1_level = "$&stage1_cm"',
            f"ac lin 1 {F0:.10g} {F0:.10g}",
            "let buffer_gain = mag((v(bp) - v(bn)) / (v(sp) - v(sn)))",
            "print buffer_gain"]


def cap_circuit(deck, path, vdd):
    # The bank's inputs are held at the tracked stage-1 level of the
    # buffer circuit. One cap at a time has its write switch on and its
    # inverter enabled.
    deck.section("supply")
    deck.add("vsupply supply 0 {vdd}")

    deck.section("stage-1 level, 50 ohm per side")
    deck.add("vsp sp 0 dc 0", "vsn sn 0 dc 0",
             f"rsp sp s1p{path} 50", f"rsn sn s1n{path} 50")

    deck.section("selects, every cap idle")
    for cap in CAPS:
        deck.add(f"vpi{cap} pi{cap} 0 dc 0", f"vpo{cap} po{cap} 0 dc 0",
                 f"vpob{cap} pob{cap} 0 dc {vdd:g}")

    deck.section("bank")
    bank(deck, path, [f"pi{cap}" for cap in CAPS],
         [f"po{cap}" for cap in CAPS], [f"pob{cap}" for cap in CAPS])

    rest = [f"rest_p_{path}", f"rest_n_{path}"]
    control = ["alter vsp dc = $stage1_level", "alter vsn dc = $stage1_level",
               "op", f"let {rest[0]} = v(rdp{path})",
               f"let {rest[1]} = v(rdn{path})", f"print {' '.join(rest)}"]
    control += [f'set {name} = "$&{name}"' for name in rest]
    for cap in CAPS:
        control += [f"alter vpi{cap} dc = {vdd:g}", f"alter vpo{cap} dc = {vdd:g}",
                    f"alter vpob{cap} dc = 0"]
        for level, emf in enumerate(CAP_LEVEL):
            names = [f"in_{path}_{cap}_{level}", f"out_{path}_{cap}_{level}"]
            control += [f"let source_p = $stage1_level + {emf / 2:.6f}",
                        f"let source_n = $stage1_level - {emf / 2:.6f}",
                        "alter vsp dc = source_p", "alter vsn dc = source_n", "op",
                        f"let {names[0]} = v(s1p{path}) - v(s1n{path})",
                        f"let {names[1]} = v(rdp{path}) - v(rdn{path})",
                        f"print {' '.join(names)}"]
            if cap == 0:
                control += [f"let read_{level} = (v(rdp{path}) + v(rdn{path})) / 2",
                            f'set read_{path}_{level} = "$&read_{level}"']
        control += [f"alter vpi{cap} dc = 0", f"alter vpo{cap} dc = 0",
                    f"alter vpob{cap} dc = {vdd:g}"]

    # stage-3 read levels of this path, about its read common mode
    reads = " + ".join(f"$read_{path}_{level}" for level in range(len(CAP_LEVEL)))
    control.append(f"let read_cm = ({reads}) / {len(CAP_LEVEL)}")
    for read, step in zip(FRAMES, read_levels(path)):
        for side, sign in (("p", 1), ("n", -1)):
            name = f"g3{side}_{path}_{read}"
            control += [f"let {name} = read_cm + {sign * step / 2:.6f}",
                        f'set {name} = "$&{name}"']
    return control


def pulse_phase(path, vdd):
    delay = path * SLOT
    return (f"vph{path} phs{path} 0 pulse(0 {vdd:g} {delay:.4g} {EDGE:.4g} "
            f"{EDGE:.4g} {HIGH:.4g} {FRAME:.4g})")


def window_end(path, frame):
    """Time at which WW_x is reset, by ph[x+7] rising, in frame."""
    return ((path + 7) % 8) * SLOT + frame * FRAME


def read_start(path, read):
    """Time at which WR_x rises ahead of read 0 or 1 of path x."""
    return window_end(path, read)


def slot_start(path, read):
    """Start of the slot in which path x drives the summing nodes."""
    return read_start(path, read) + 2 * SLOT


def read_levels(path):
    """Differential read level of path x in reads 0 and 1."""
    # The driver's input coupling and the summing-node loads form a
    # high-pass of about 100 ns, so a read level shared by every path
    # makes the summing nodes creep by 1 % a frame. Levels that alternate
    # from slot to slot keep that creep out of the slot values.
    sign = 1 if path % 2 == 0 else -1
    return [sign * STAGE3 * (1 if read % 2 == 0 else -1) for read in FRAMES]


def read_points(path, rest, levels):
    """PWL points at rest until WR_x rises, at the read level until WW_x does."""
    points = [(0.0, rest)]
    for read, level in zip(FRAMES, levels):
        start = read_start(path, read) + READ_LAG
        points += [(start, rest), (start + READ_EDGE, level)]
        close = start + 3 * SLOT
        if read + 1 < len(levels):
            points += [(close, level), (close + READ_EDGE, rest)]
    return points


def pwl(points):
    return " ".join(f"{time:.5g} {value}" for time, value in points)


def transient_circuit(deck, vdd):
    spice.supply_and_bias(deck, reference=False)

    deck.section("phases through 50 ohm, 50 ps edges")
    for path in PATHS:
        deck.add(pulse_phase(path, vdd), f"rph{path} phs{path} ph{path} 50",
                 f"cwph{path} ph{path} 0 30f")
    clocks(deck)
    for path in PATHS:
        deck.add(f"cws{path} sck{path} 0 20f", f"cwe{path} e3_{path} 0 20f")

    # The sources are written at 0 V and given their levels by alter,
    # from the levels of the circuits before.
    deck.section("input, one DC level a frame, 50 ohm per side")
    step = [(0.0, 0), (STEP_AT, 0), (STEP_AT + 100e-12, 0)]
    for side in "pn":
        deck.add(f"vs{side} s{side} 0 pwl({pwl(step)})",
                 f"rs{side} s{side} b{side} 50", f"cwb{side} b{side} 0 60f")

    # The held stage-1 level is read after it has settled, so the bank's
    # input is stood in for by its row wire and open write switches.
    deck.section("samplers, each loaded by the input side of an idle bank")
    for path in PATHS:
        sampler(deck, path, f"sck{path}")
        deck.add(f"cl1p{path} s1p{path} 0 {BANK_INPUT:g}",
                 f"cl1n{path} s1n{path} 0 {BANK_INPUT:g}")

    deck.section("stage 3, read nodes from sources at the bank's levels")
    for path in PATHS:
        for side in "pn":
            node = f"g3{side}{path}"
            deck.add(f"vg3{side}{path} {node}s 0 pwl({pwl(read_points(path, 0, [0, 0]))})",
                     f"rg3{side}{path} {node}s {node} {READ_R:g}")
    recombiner(deck)
    spice.driver_and_loads(deck)

    # Every write window starts open, so that the operating point sets
    # each stage-3 gate as a reset would. A gate left floating there
    # settles by leakage to no useful level. The stage-3 enables start as
    # at the end of slot 7.
    # Leaving that state upsets the stage-3 bias and the summing-node
    # common mode for about a frame, in which paths 1 to 4 make their
    # first reads. Run at tt with mismatch off, the path gains came out
    # from -0.6 to +1.3 % (path 1 highest). The pattern is the same in
    # every sample, so it leaves the sigma of each figure alone, but each
    # path's own gain carries it.
    deck.section("latch starting state")
    states = []
    for path in PATHS:
        enabled = path == 6
        states += [f"v(xclk.eq{path})={vdd if enabled else 0:g}",
                   f"v(xclk.eqb{path})={0 if enabled else vdd:g}",
                   f"v(xclk.wq{path})={vdd:g}", f"v(xclk.wqb{path})=0"]
    deck.add(".ic " + " ".join(states))

    # Trapezoidal steps of up to 100 ps leave errors of up to 0.1 mV on
    # some held levels, where a switch opens onto a floating cap. Gear
    # or 20 ps steps remove them but cost 15 % and 30 % more run time,
    # so the stage-1 levels are made large enough instead. Twice ngspice's
    # usual trtol made the run a sixth shorter but doubled the skew sigma
    # at ss_cold, and device bypass moved path gains by 0.6 %.
    deck.add(".option klu")

    control = []
    first, second = STAGE1
    for side, sign in (("p", 1), ("n", -1)):
        control += [f"let input_{index} = $buffer_level + {sign * level / 2:.6f}"
                    for index, level in enumerate((first, second))]
        control += [f'set input_{index} = "$&input_{index}"' for index in (0, 1)]
        levels = [(0.0, "$input_0"), (STEP_AT, "$input_0"),
                  (STEP_AT + 100e-12, "$input_1")]
        control.append(f"alter @vs{side}[pwl] = [ {pwl(levels)} ]")
    for path in PATHS:
        for side in "pn":
            levels = [f"$g3{side}_{path}_{read}" for read in FRAMES]
            points = read_points(path, f"$rest_{side}_{path}", levels)
            control.append(f"alter @vg3{side}{path}[pwl] = [ {pwl(points)} ]")

    saved = ["v(sump)", "v(sumn)"]
    for path in PATHS:
        saved += [f"v(s1p{path})", f"v(s1n{path})", f"v(sck{path})"]
    control += ["save " + " ".join(saved),
                f"tran {TIME_STEP:.4g} {STOP:.4g}",
                "let summed = v(sump) - v(sumn)"]
    for path in PATHS:
        control.append(f"let held{path} = v(s1p{path}) - v(s1n{path})")
        # The first frame after the operating point left stage 1 far from
        # its level at ss_cold (0.54 V held for 80 mV), so stage 1 is
        # sampled after a lead-in frame.
        for frame, sampled in zip(FRAMES, SAMPLED):
            sample = phase_fall(path, sampled)
            slot = slot_start(path, frame)
            # ngspice prints its own line for each measure, so the
            # figures are echoed under names of their own
            suffix = f"{path}_{frame}"
            control += [
                f"meas tran m_fall_{suffix} when v(sck{path})={vdd / 2:.4f} "
                f"fall={sampled + 1}",
                f"meas tran m_held_{suffix} avg held{path} "
                f"from={sample + HELD[0]:.5g} to={sample + HELD[1]:.5g}",
                f"meas tran m_sum_{suffix} avg summed "
                f"from={slot + SETTLED[0]:.5g} to={slot + SETTLED[1]:.5g}",
            ]
            control += [f'echo "{kind}_{suffix} = $&m_{kind}_{suffix}"'
                        for kind in ("fall", "held", "sum")]
    return control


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


class Run:
    def __init__(self, folder, header, netlist, temp, vdd):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.temp, self.vdd = temp, vdd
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
        self.continued = self.folder / "header_continued.spice"
        self.continued.write_text(unseeded(text))
        self.circuits, self.control = 0, []

    def circuit(self, name, title, build):
        """Write one circuit; build adds its elements and returns its control."""
        # ngspice seeds its draws each time it reads a seed, so only the
        # first circuit reads the header as it is. The others read it
        # without the seed and go on drawing from the same stream. With
        # the seed in each, every bank drew the same mismatch.
        header = self.header if self.circuits == 0 else self.continued
        deck = spice.Deck(title, header, self.netlist, self.cells)
        control = build(deck)
        (self.folder / f"{name}.cir").write_text("\n".join(deck.lines + [".end", ""]))
        # Plots left from earlier circuits slowed every later analysis
        # by a third, so each circuit's are dropped after it has run.
        self.control += ["", f"source {name}.cir", *control, "remcirc",
                         "destroy all"]
        self.circuits += 1

    def simulate(self, name):
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(["mismatch: every circuit of one sample",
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


def measure(run):
    run.circuit("buffer", "mismatch: input buffer gain and output level",
                buffer_circuit)
    for path in PATHS:
        run.circuit(f"caps{path}", f"mismatch: stage-2 caps of path {path}",
                    lambda deck, path=path: cap_circuit(deck, path, run.vdd))
    run.circuit("transient", "mismatch: samplers and stage 3 with the real clocks",
                lambda deck: transient_circuit(deck, run.vdd))
    found = run.simulate("mismatch")

    buffer_gain = spice.number(found, "buffer_gain")
    caps = read_caps(found)
    alike = drew_alike(caps)
    if run.mismatch and alike:
        raise SpiceError(f"the banks of paths {alike[0][0]} and {alike[0][1]} "
                         f"drew the same mismatch")
    stage1, stage3, falls = read_transient(found)

    instants = skews(falls)
    last = max(falls[path][0] for path in PATHS)
    if last > STEP_AT - 50e-12:
        raise SpiceError(f"a sampling edge at {last * 1e9:.3f} ns comes "
                         f"too close to the input step at {STEP_AT * 1e9:.3f} ns")
    figures, values = reduce(buffer_gain, stage1, caps, stage3, instants)
    extra = [("buffer_gain_db", 20 * math.log10(abs(buffer_gain))),
             ("buffer_cm_v", spice.number(found, "buffer_cm")),
             ("stage1_cm_v", spice.number(found, "stage1_cm"))]
    return figures, values + extra


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def environment():
    return Run(*spice.signoff_environment())


def main():
    # Every figure is computed and checked before any is printed.
    try:
        figures, values = measure(environment())
        bad = [name for name, value in figures + values
               if not math.isfinite(value)]
        if bad:
            raise SpiceError(f"not finite: {', '.join(bad)}")
    except (SpiceError, ValueError, OSError) as problem:
        print(f"mismatch: {problem}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("Deviations from the mean of eight within this sample; offsets "
          "referred to the tap input")
    for name, value in values:
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
