# ------------------------------------------------------------------
# model.py: behavioural model of the interleaved tap
# ------------------------------------------------------------------

import json
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

PATHS       = 8
CAPS        = 8
SLOT        = 2.5e-9            # 400 MS/s
F0          = 101.5625e6        # 1040 cycles in 4096 slots
FULL_SCALE  = 0.1               # source EMF, V peak differential
RECORD      = 4096              # slots of the spurs record
TONE_STEP   = 6.25e6            # offset-tone family, fs / 64
LATENCY     = 2                 # slots from sampling to output, code aside
BOLTZMANN   = 1.380649e-23


class ParameterError(ValueError):
    pass


class Continuous(NamedTuple):   # input buffer, driver
    gain: float
    k3:   float


class Sampler(NamedTuple):      # stage 1, one value a path
    gain:     np.ndarray
    offset_v: np.ndarray
    k3:       np.ndarray
    skew_s:   np.ndarray


class Bank(NamedTuple):         # stage 2, [path, cap] and k3 a path
    gain:     np.ndarray
    offset_v: np.ndarray
    k3:       np.ndarray


class Droop(NamedTuple):
    gain_per_frame:     np.ndarray
    offset_v_per_frame: np.ndarray


class Recombiner(NamedTuple):   # stage 3, one value a path
    gain:     np.ndarray
    offset_v: np.ndarray
    k3:       np.ndarray
    width_s:  np.ndarray
    centre_s: np.ndarray


class KtC(NamedTuple):
    temp_k:   float
    stage1_f: float
    stage2_f: float
    stage3_f: float


class Parameters(NamedTuple):
    corner:      str
    seed:        object         # int, or None without mismatch
    mismatch:    bool
    temp_c:      float
    slot_s:      float
    hold_frames: int
    buffer:      Continuous
    stage1:      Sampler
    stage2:      Bank
    droop:       Droop
    stage3:      Recombiner
    driver:      Continuous
    ktc:         KtC


# ------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------

TOP = ("corner", "seed", "mismatch", "temp_c", "slot_s", "hold_frames",
       "buffer", "stage1", "stage2", "stage2_k3", "droop", "stage3",
       "driver", "ktc")

POSITIVE = {"slot_s", "width_s", "temp_k", "stage1_f", "stage2_f",
            "stage3_f"}


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{key}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{key}: {value} is not finite")
    if key.rsplit(".", 1)[-1] in POSITIVE and value <= 0:
        raise ParameterError(f"{key}: {value} must be above zero")
    return float(value)


def _fields(value, key, names):
    if not isinstance(value, dict):
        raise ParameterError(f"{key}: expected an object with "
                             f"{', '.join(names)}, got {type(value).__name__}")
    missing = [name for name in names if name not in value]
    if missing:
        raise ParameterError(f"{key}: missing {', '.join(missing)}")
    unknown = sorted(set(value) - set(names))
    if unknown:
        raise ParameterError(f"{key}: unknown {', '.join(unknown)}")
    return {name: _number(value[name], f"{key}.{name}") for name in names}


def _list(value, key, length):
    if not isinstance(value, list):
        raise ParameterError(f"{key}: expected a list of {length}, "
                             f"got {type(value).__name__}")
    if len(value) != length:
        raise ParameterError(f"{key}: {len(value)} entries, expected {length}")
    return value


def _columns(rows, key, names):
    table = [_fields(row, f"{key}[{x}]", names)
             for x, row in enumerate(_list(rows, key, PATHS))]
    return [_frozen([row[name] for row in table]) for name in names]


def _frozen(values):
    array = np.array(values, dtype=float)
    array.setflags(write=False)
    return array


def parameters_from(mapping):
    """Checked Parameters from one parameter set as read from JSON."""
    if not isinstance(mapping, dict):
        raise ParameterError(f"parameter set: expected an object, "
                             f"got {type(mapping).__name__}")
    missing = [key for key in TOP if key not in mapping]
    if missing:
        raise ParameterError(f"parameter set: missing {', '.join(missing)}")
    unknown = sorted(set(mapping) - set(TOP))
    if unknown:
        raise ParameterError(f"parameter set: unknown {', '.join(unknown)}")

    # run identity
    corner = mapping["corner"]
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"corner: {corner!r} is not a corner name")
    seed = mapping["seed"]
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int)):
        raise ParameterError(f"seed: {seed!r} is neither an integer nor null")
    mismatch = mapping["mismatch"]
    if not isinstance(mismatch, bool):
        raise ParameterError(f"mismatch: {mismatch!r} is not true or false")
    hold = mapping["hold_frames"]
    if isinstance(hold, bool) or not isinstance(hold, int) or not 1 <= hold <= 8:
        raise ParameterError(f"hold_frames: {hold!r} is not a whole number "
                             f"of frames from 1 to 8")

    # stage 2, paths by caps
    rows = _list(mapping["stage2"], "stage2", PATHS)
    caps = [[_fields(cell, f"stage2[{x}][{c}]", ("gain", "offset_v"))
             for c, cell in enumerate(_list(row, f"stage2[{x}]", CAPS))]
            for x, row in enumerate(rows)]
    k3 = _list(mapping["stage2_k3"], "stage2_k3", PATHS)

    return Parameters(
        corner=corner,
        seed=seed,
        mismatch=mismatch,
        temp_c=_number(mapping["temp_c"], "temp_c"),
        slot_s=_number(mapping["slot_s"], "slot_s"),
        hold_frames=hold,
        buffer=Continuous(**_fields(mapping["buffer"], "buffer",
                                    Continuous._fields)),
        stage1=Sampler(*_columns(mapping["stage1"], "stage1",
                                 Sampler._fields)),
        stage2=Bank(
            gain=_frozen([[cell["gain"] for cell in row] for row in caps]),
            offset_v=_frozen([[cell["offset_v"] for cell in row]
                              for row in caps]),
            k3=_frozen([_number(value, f"stage2_k3[{x}]")
                        for x, value in enumerate(k3)])),
        droop=Droop(*_columns(mapping["droop"], "droop", Droop._fields)),
        stage3=Recombiner(*_columns(mapping["stage3"], "stage3",
                                    Recombiner._fields)),
        driver=Continuous(**_fields(mapping["driver"], "driver",
                                    Continuous._fields)),
        ktc=KtC(**_fields(mapping["ktc"], "ktc", KtC._fields)))


def load(path):
    """Parameters from a parameter-set file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such parameter set") from None
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    try:
        mapping = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON, {error.msg} at line "
                             f"{error.lineno} column {error.colno}") from None
    try:
        return parameters_from(mapping)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def as_mapping(params):
    """The parameter set of params, ready for JSON."""
    def rows(table):
        names = table._fields
        return [{name: float(getattr(table, name)[x]) for name in names}
                for x in range(PATHS)]

    bank = params.stage2
    return {
        "corner":      params.corner,
        "seed":        params.seed,
        "mismatch":    params.mismatch,
        "temp_c":      params.temp_c,
        "slot_s":      params.slot_s,
        "hold_frames": params.hold_frames,
        "buffer":      params.buffer._asdict(),
        "stage1":      rows(params.stage1),
        "stage2":      [[{"gain": float(bank.gain[x, c]),
                          "offset_v": float(bank.offset_v[x, c])}
                         for c in range(CAPS)] for x in range(PATHS)],
        "stage2_k3":   [float(k) for k in bank.k3],
        "droop":       rows(params.droop),
        "stage3":      rows(params.stage3),
        "driver":      params.driver._asdict(),
        "ktc":         params.ktc._asdict(),
    }


def nominal(corner="tt", temp_c=27.0, slot_s=SLOT, hold_frames=1,
            capacitance=(250e-15, 250e-15, 600e-15)):
    """Ideal set: unit gains, no offset, k3, skew or droop, full-slot pulses."""
    unit = {"gain": 1.0, "k3": 0.0}
    return parameters_from({
        "corner":      corner,
        "seed":        None,
        "mismatch":    False,
        "temp_c":      temp_c,
        "slot_s":      slot_s,
        "hold_frames": hold_frames,
        "buffer":      dict(unit),
        "stage1":      [{"gain": 1.0, "offset_v": 0.0, "k3": 0.0,
                         "skew_s": 0.0} for _ in range(PATHS)],
        "stage2":      [[{"gain": 1.0, "offset_v": 0.0}
                         for _ in range(CAPS)] for _ in range(PATHS)],
        "stage2_k3":   [0.0] * PATHS,
        "droop":       [{"gain_per_frame": 0.0, "offset_v_per_frame": 0.0}
                        for _ in range(PATHS)],
        "stage3":      [{"gain": 1.0, "offset_v": 0.0, "k3": 0.0,
                         "width_s": slot_s, "centre_s": slot_s / 2}
                        for _ in range(PATHS)],
        "driver":      dict(unit),
        "ktc":         {"temp_k": temp_c + 273.15,
                        "stage1_f": capacitance[0],
                        "stage2_f": capacitance[1],
                        "stage3_f": capacitance[2]},
    })


# ------------------------------------------------------------------
# Signal path
# ------------------------------------------------------------------

def stage(x, gain, offset_v, k3):
    v = x + offset_v
    return gain * (v + k3 * v**3)


def ktc_rms(params, capacitance):
    """Differential rms of one sampling event, sqrt(2 kT / C)."""
    return math.sqrt(2 * BOLTZMANN * params.ktc.temp_k / capacitance)


def _whole(value, name, low, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name}: {value!r} is not a whole number")
    if value < low or (high is not None and value > high):
        top = "" if high is None else f" to {high}"
        raise ValueError(f"{name}: {value} is outside {low}{top}")
    return int(value)


def _finite(value, name):
    number = isinstance(value, (int, float, np.floating))
    if isinstance(value, bool) or not number or not math.isfinite(value) \
            or value < 0:
        raise ValueError(f"{name}: {value!r} is not a finite number >= 0")
    return float(value)


# The record starts when the pipeline is full. Sample n leaves in output
# slot n + 8 code + 2, so the first 8 code + 2 output slots carry nothing
# of the source and are not produced. values[i] is then sample i, of path
# i mod 8 and cap (i // 8) mod 8, and its output slot starts at i slot_s
# after the start of the record, which is time zero for spectrum().

def run(params, code, count=RECORD, amplitude=FULL_SCALE, frequency=F0,
        seed=0, noise=True):
    """Output slot values of the tap for a source EMF tone."""
    code = _whole(code, "code", 1, 8)
    count = _whole(count, "count", 1)
    amplitude = _finite(amplitude, "amplitude")
    frequency = _finite(frequency, "frequency")
    p = params

    n = np.arange(count)
    path = n % PATHS
    cap = (n // PATHS) % CAPS
    extra = code - p.hold_frames

    # kT/C of the three sampling events, each at its stage input
    if noise:
        rng = np.random.default_rng(seed)
        noise1, noise2, noise3 = (
            ktc_rms(p, capacitance) * rng.standard_normal(count)
            for capacitance in (p.ktc.stage1_f, p.ktc.stage2_f,
                                p.ktc.stage3_f))
    else:
        noise1 = noise2 = noise3 = 0.0

    # source at each sampling instant
    t = n * p.slot_s + p.stage1.skew_s[path]
    emf = amplitude * np.cos(2 * np.pi * frequency * t)

    # stages
    buffered = stage(emf, p.buffer.gain, 0.0, p.buffer.k3)
    held = stage(buffered + noise1,
                 p.stage1.gain[path], p.stage1.offset_v[path],
                 p.stage1.k3[path])
    read = stage(held + noise2,
                 p.stage2.gain[path, cap]
                 * (1 + p.droop.gain_per_frame[path]) ** extra,
                 p.stage2.offset_v[path, cap]
                 + extra * p.droop.offset_v_per_frame[path],
                 p.stage2.k3[path])
    summed = stage(read + noise3,
                   p.stage3.gain[path], p.stage3.offset_v[path],
                   p.stage3.k3[path])
    return stage(summed, p.driver.gain, 0.0, p.driver.k3)


# ------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------

def pulse(params, path, frequency):
    """Transform of one path's output pulse over a slot.

    The pulse is width_s wide and centred centre_s after the start of its
    slot, so H(f) = width/slot sinc(f width) exp(-j 2 pi f centre). An
    ideal full-slot hold gives sinc(f slot) exp(-j pi f slot).
    """
    width = params.stage3.width_s[path]
    centre = params.stage3.centre_s[path]
    f = np.asarray(frequency, dtype=float)
    return (width / params.slot_s * np.sinc(f * width)
            * np.exp(-2j * np.pi * f * centre))


# The continuous output is the sum of every slot's pulse and repeats
# after N slots. Its line at f_k = k / (N slot) is
#
#   c_k = 1/N  sum over paths x of  H_x(f_k) X_x(k)
#
# with X_x the DFT of the record with every slot but path x's zeroed.
# A line is returned as its peak volts, 2 c_k for f_k > 0 and c_0 at DC,
# with the phase of a cosine referred to the start of the record. Lines
# at fs / 2 are 2 c_k as well, because the pulses are not band-limited.

def spectrum(params, values):
    """Lines of the continuous output from 0 to fs / 2, peak volts."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"values: shape {values.shape}, expected one "
                         f"record of at least 2 slots")
    if not np.all(np.isfinite(values)):
        raise ValueError("values: record is not finite")
    count = values.size
    frequencies = np.arange(count // 2 + 1) / (count * params.slot_s)

    lines = np.zeros(frequencies.size, dtype=complex)
    for x in range(PATHS):
        own = np.zeros(count)
        own[x::PATHS] = values[x::PATHS]
        lines += pulse(params, x, frequencies) * np.fft.rfft(own)
    lines /= count
    lines[1:] *= 2
    return frequencies, lines


def gain_db(params, code, frequency=F0, amplitude=FULL_SCALE, count=RECORD):
    """Tone of the continuous output over the source EMF tone, noise off."""
    cycles = frequency * count * params.slot_s
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"frequency: {frequency} Hz gives {cycles:.4f} "
                         f"cycles in {count} slots, not a whole number")
    if not 0 < round(cycles) <= count // 2:
        raise ValueError(f"frequency: {frequency} Hz is outside 0 to fs / 2")
    if not amplitude > 0:
        raise ValueError(f"amplitude: {amplitude} gives no tone")
    values = run(params, code, count, amplitude, frequency, noise=False)
    _, lines = spectrum(params, values)
    return 20 * math.log10(abs(lines[round(cycles)]) / amplitude)


def block_gains_db(params, frequency=F0, code=8):
    """f0 gain of each block, means over paths and caps, and their product.

    Stage 2 is taken with the droop of the code. The product differs from
    gain_db() by the spread of the paths, by skew and by the cubic terms.
    """
    p = params
    extra = code - p.hold_frames
    droop = (1 + p.droop.gain_per_frame[:, None]) ** extra
    hold = np.mean([pulse(p, x, frequency) for x in range(PATHS)])
    linear = {
        "buffer":  p.buffer.gain,
        "stage1":  np.mean(p.stage1.gain),
        "stage2":  np.mean(p.stage2.gain * droop),
        "stage3":  np.mean(p.stage3.gain),
        "driver":  p.driver.gain,
        "pulse":   hold,
    }
    gains = {name: 20 * math.log10(abs(value))
             for name, value in linear.items()}
    gains["product"] = sum(gains.values())
    return gains


# ------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------

def _lines(frequencies, amplitudes, f0):
    frequencies = np.asarray(frequencies, dtype=float)
    amplitudes = np.abs(np.asarray(amplitudes))
    if frequencies.ndim != 1 or frequencies.shape != amplitudes.shape \
            or frequencies.size < 3:
        raise ValueError(f"spectrum: frequencies {frequencies.shape} and "
                         f"amplitudes {amplitudes.shape} do not pair up")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(amplitudes))):
        raise ValueError("spectrum: not finite")
    spacing = frequencies[1] - frequencies[0]
    tone = int(np.argmin(np.abs(frequencies - f0)))
    if abs(frequencies[tone] - f0) > 1e-6 * spacing:
        raise ValueError(f"f0: {f0} Hz is not a line of this spectrum, "
                         f"the record is not coherent")
    if amplitudes[tone] == 0:
        raise ValueError(f"f0: no tone at {f0} Hz")
    steps = frequencies / TONE_STEP
    family = np.abs(steps - np.round(steps)) < 1e-6
    return frequencies, amplitudes, tone, family


def _worst(frequencies, amplitudes, tone, candidates):
    if not np.any(candidates):
        raise ValueError("spectrum: no line to compare with f0")
    index = np.flatnonzero(candidates)
    worst = index[np.argmax(amplitudes[index])]
    ratio = amplitudes[worst] / amplitudes[tone]
    level = 20 * math.log10(ratio) if ratio > 0 else -math.inf
    return float(frequencies[worst]), level


def largest_spur(frequencies, amplitudes, f0=F0):
    """(frequency, dBc) of the largest line that is neither f0 nor a tone."""
    frequencies, amplitudes, tone, family = _lines(frequencies, amplitudes, f0)
    others = (frequencies > 0) & ~family
    others[tone] = False
    return _worst(frequencies, amplitudes, tone, others)


# The output is AC-coupled, so DC is left out of the offset tones.

def largest_tone(frequencies, amplitudes, f0=F0):
    """(frequency, dBc) of the largest line at a nonzero multiple of 6.25 MHz."""
    frequencies, amplitudes, tone, family = _lines(frequencies, amplitudes, f0)
    return _worst(frequencies, amplitudes, tone, family & (frequencies > 0))


def sfdr_dbc(frequencies, amplitudes, f0=F0):
    return -largest_spur(frequencies, amplitudes, f0)[1]


def offset_tone_dbc(frequencies, amplitudes, f0=F0):
    return largest_tone(frequencies, amplitudes, f0)[1]
