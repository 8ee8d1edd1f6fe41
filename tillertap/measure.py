# ------------------------------------------------------------------
# measure.py: delay, gain, burst error and power figures
# ------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np

# ------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------

FS     = 400e6
SLOT   = 1 / FS         # 2.5 ns
FRAME  = 8 * SLOT       # 20 ns, one code step
PHASE  = 2.425e-9       # mid-fall of ph[0], the first sampling instant
F_MAX  = 200e6          # band limit of every comparison
CODES  = range(1, 9)


class Burst(NamedTuple):
    start: float
    end:   float
    code:  int


class Segment(NamedTuple):
    code:  int
    start: float
    end:   float


class BurstFit(NamedTuple):
    error_db: float
    latency:  float
    gain:     float
    offset:   float


def step_of(t):
    """Step of a uniform, increasing time grid."""
    t = np.asarray(t, dtype=float)
    if t.size < 3:
        raise ValueError(f"time has {t.size} points, at least 3 needed")
    step = (t[-1] - t[0]) / (t.size - 1)
    if not step > 0 or np.max(np.abs(np.diff(t) - step)) > 1e-6 * step:
        raise ValueError("time is not a uniform increasing grid; "
                         "resample the record first")
    return step


def _same_length(t, *signals):
    for signal in signals:
        if np.shape(signal) != np.shape(t):
            raise ValueError(f"signal of shape {np.shape(signal)} against "
                             f"time of shape {np.shape(t)}")


# ------------------------------------------------------------------
# Signal operations
# ------------------------------------------------------------------

def zoh(t, x, fs=FS, phase=PHASE):
    """x sampled at t_k = phase + k / fs and held over [t_k, t_k + 1 / fs)."""
    t = np.asarray(t, dtype=float)
    _same_length(t, x)

    # A grid point that falls on a sampling instant must take the new
    # sample, so the count is nudged up by a few femtoseconds.
    k = np.floor((t - phase) * fs + 1e-6)
    return np.interp(phase + k / fs, t, x)


def fast_length(n):
    """Smallest 2^a 3^b 5^c not below n."""
    best = 1 << max(n - 1, 0).bit_length()
    power5 = 1
    while power5 < best:
        power35 = power5
        while power35 < best:
            length = power35
            while length < n:
                length *= 2
            best = min(best, length)
            power35 *= 3
        power5 *= 5
    return best


def band_limit(x, dt, f_max=F_MAX):
    """Brick-wall low-pass of x at f_max by FFT."""
    x = np.asarray(x, dtype=float)
    n = x.size

    # The line through the end points is taken out before the FFT and put
    # back afterwards, so the jump at the wrap does not ring into the record.
    # The rest then starts and ends at zero and can be padded to a fast
    # length, which leaves a coherent record of 2^a 3^b 5^c points as it is.
    line = np.linspace(x[0], x[-1], n)
    size = fast_length(n)
    spectrum = np.fft.rfft(x - line, size)
    spectrum[np.fft.rfftfreq(size, dt) > f_max] = 0
    return np.fft.irfft(spectrum, size)[:n] + line


def envelope(x, dt, f_max=F_MAX):
    """|analytic signal| of x over (0, f_max]; DC is dropped."""
    x = np.asarray(x, dtype=float)
    size = fast_length(2 * x.size)
    frequency = np.fft.fftfreq(size, dt)
    weight = np.where((frequency > 0) & (frequency <= f_max), 2.0, 0.0)
    return np.abs(np.fft.ifft(np.fft.fft(x, size) * weight)[:x.size])


# ------------------------------------------------------------------
# Delay
# ------------------------------------------------------------------

def burst_delay(t, x, y, lo, hi):
    """Lag of the peak of sum x(t) y(t + lag) in lo..hi, to a parabola."""
    dt = step_of(t)
    _same_length(t, x, y)
    n = len(t)

    # cross-correlation
    size = fast_length(2 * n)
    spectrum = np.conj(np.fft.rfft(x, size)) * np.fft.rfft(y, size)
    correlation = np.fft.irfft(spectrum, size)

    # search range
    lags = np.arange(math.ceil(lo / dt - 1e-6), math.floor(hi / dt + 1e-6) + 1)
    if lags.size < 3 or np.max(np.abs(lags)) >= n:
        raise ValueError(f"lag range {lo * 1e9:.3f} to {hi * 1e9:.3f} ns does "
                         f"not fit a record of {(n - 1) * dt * 1e9:.3f} ns")
    values = correlation[lags % size]
    peak = int(np.argmax(values))
    if peak in (0, lags.size - 1):
        raise ValueError(f"correlation peaks at the edge of the lag range "
                         f"{lo * 1e9:.3f} to {hi * 1e9:.3f} ns")

    # parabola through the peak
    left, centre, right = values[peak - 1:peak + 2]
    fraction = 0.5 * (left - right) / (left - 2 * centre + right)
    return (lags[peak] + fraction) * dt


def burst_delays(t, x, y, bursts):
    """Raw delay of each burst of x in y, from 20 ns x code on for 20 ns."""
    dt = step_of(t)
    _same_length(t, x, y)
    source = band_limit(x, dt)
    output = band_limit(y, dt)

    # Each burst keeps the input up to the midpoints to its neighbours, so
    # its low tails stay in the correlation and no other burst enters it.
    delays = []
    for index, burst in enumerate(bursts):
        first, last = t[0], t[-1]
        if index > 0:
            first = (bursts[index - 1].end + burst.start) / 2
        if index < len(bursts) - 1:
            last = (burst.end + bursts[index + 1].start) / 2
        alone = np.where((t >= first) & (t <= last), source, 0.0)
        delays.append(burst_delay(t, alone, output, burst.code * FRAME,
                                  (burst.code + 1) * FRAME))
    return delays


def latency_fit(delays, codes):
    """L = mean(delay - 20 ns x code) and each burst's residual from it."""
    excess = np.asarray(delays, dtype=float) - FRAME * np.asarray(codes)
    if excess.size == 0:
        raise ValueError("no delays")
    latency = float(excess.mean())
    return latency, excess - latency


# ------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------

def tones_fit(t, y, frequencies):
    """Complex amplitudes A_i of the joint fit y = sum Re(A_i exp(j 2 pi f_i t))
    + c, one per frequency."""
    t = np.asarray(t, dtype=float)
    _same_length(t, y)
    frequencies = list(frequencies)
    if not frequencies:
        raise ValueError("no frequencies to fit")
    columns = []
    for f in frequencies:
        angle = 2 * np.pi * f * t
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns + [np.ones_like(t)])
    solution, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        listed = ", ".join(f"{f / 1e6:.4f}" for f in frequencies)
        raise ValueError(f"{t.size} points cannot fit tones at {listed} MHz")
    return [complex(a, -b) for a, b in zip(solution[0:-1:2], solution[1:-1:2])]


def tone_fit(t, y, f):
    """Complex amplitude A of the fit y = Re(A exp(j 2 pi f t)) + c."""
    return tones_fit(t, y, [f])[0]


def tone_gains_db(t, x, y, frequencies, images=()):
    """20 log10 |Y_i / X_i| of the tones at each frequency, fitted jointly;
    the output fit also takes the image frequencies, whose amplitudes are
    dropped."""
    frequencies = list(frequencies)
    sources = tones_fit(t, x, frequencies)
    outputs = tones_fit(t, y, frequencies + list(images))[:len(frequencies)]
    gains = []
    for f, source, output in zip(frequencies, sources, outputs):
        if abs(source) == 0:
            raise ValueError(f"no input tone at {f / 1e6:.4f} MHz")
        gains.append(20 * math.log10(abs(output) / abs(source)))
    return gains


def tone_gain_db(t, x, y, f):
    """20 log10 |Y / X| of the tones at f."""
    return tone_gains_db(t, x, y, [f])[0]


def flatness_db(gains_db):
    """Spread of the gains, max - min."""
    gains = np.asarray(gains_db, dtype=float)
    if gains.size == 0 or not np.all(np.isfinite(gains)):
        raise ValueError(f"flatness needs finite gains, got {gains_db}")
    return float(gains.max() - gains.min())


# ------------------------------------------------------------------
# Power
# ------------------------------------------------------------------

def power_mw(t, vdd, idd, t0, frames, frame=FRAME):
    """Mean of vdd * idd over frames whole frames from t0, in mW."""
    t = np.asarray(t, dtype=float)
    _same_length(t, vdd, idd)
    t1 = t0 + frames * frame
    slack = 1e-6 * frame
    if frames < 1 or t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"{frames} frames from {t0 * 1e9:.3f} ns do not "
                         f"fit the record, {t[0] * 1e9:.3f} to "
                         f"{t[-1] * 1e9:.3f} ns")

    power = np.asarray(vdd, dtype=float) * np.asarray(idd, dtype=float)
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([np.interp([t0], t, power), power[inside],
                             np.interp([t1], t, power)])
    energy = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return 1e3 * energy / (t1 - t0)


# ------------------------------------------------------------------
# Codes and bursts
# ------------------------------------------------------------------

def code_in_force(code):
    """Code column as the sequencer reads it: 0 as 1, 9 to 15 as 8."""
    level = np.rint(np.asarray(code, dtype=float))
    if np.any((level < 0) | (level > 15)):
        raise ValueError("code column leaves 0 to 15")
    return np.clip(level, 1, 8).astype(int)


def code_segments(t, code):
    """Runs of one code in force, as (code, start, end) in time order."""
    t = np.asarray(t, dtype=float)
    _same_length(t, code)
    level = code_in_force(code)
    changes = np.flatnonzero(np.diff(level)) + 1
    starts = np.concatenate([[0], changes])
    ends = np.concatenate([changes, [t.size - 1]])

    # A run shorter than a slot between two different codes is dropped,
    # because a code built from bridged bits passes through other values
    # while its bits switch.
    runs = list(zip(starts, ends))
    segments = []
    for index, (start, end) in enumerate(runs):
        between = 0 < index < len(runs) - 1 and \
            level[runs[index - 1][0]] != level[runs[index + 1][0]]
        if between and t[end] - t[start] < SLOT:
            continue
        if segments and segments[-1].code == level[start]:
            segments[-1] = segments[-1]._replace(end=t[end])
        else:
            segments.append(Segment(int(level[start]), t[start], t[end]))
    return segments


def find_bursts(t, x, code, fraction=0.05):
    """Bursts of x where its envelope exceeds fraction of its peak, each with
    the one code that holds over its output window."""
    dt = step_of(t)
    _same_length(t, x, code)
    level = envelope(x, dt)
    peak = level.max()
    if not peak > 0:
        raise ValueError("no bursts: the input is flat")

    # runs above threshold
    above = np.concatenate([[False], level > fraction * peak, [False]])
    edges = np.flatnonzero(np.diff(above.astype(int)))
    runs = list(zip(edges[0::2], edges[1::2] - 1))
    if runs[0][0] == 0 or runs[-1][1] == t.size - 1:
        raise ValueError("a burst is cut by the start or end of the record")

    # code of each burst
    in_force = code_in_force(code)
    bursts = []
    for first, last in runs:
        start, end = t[first], t[last]
        matches = []
        for candidate in CODES:
            window = (t >= start + candidate * FRAME) & \
                     (t <= end + (candidate + 1) * FRAME)
            if end + (candidate + 1) * FRAME <= t[-1] and \
                    np.all(in_force[window] == candidate):
                matches.append(candidate)
        if len(matches) != 1:
            found = "no code" if not matches else f"codes {matches}"
            raise ValueError(f"burst at {start * 1e9:.3f} to "
                             f"{end * 1e9:.3f} ns: {found} of 1 to 8 holds "
                             f"over its output window")
        bursts.append(Burst(start, end, matches[0]))

    # output windows
    windows = sorted((burst.start + burst.code * FRAME,
                      burst.end + (burst.code + 1) * FRAME)
                     for burst in bursts)
    for (_, end), (start, _) in zip(windows, windows[1:]):
        if start <= end:
            raise ValueError(f"output windows overlap at {start * 1e9:.3f} ns")
    return bursts


# ------------------------------------------------------------------
# Burst error
# ------------------------------------------------------------------

def burst_error_db(t, x, y, code, bursts=None, fs=FS, phase=PHASE,
                   f_max=F_MAX, latency=(0.0, FRAME)):
    """Residual of y against g r(t) + c, r(t) = zoh(x)(t - 20 ns code(t) - L),
    over the bursts' output windows, in dB of the fitted reference."""
    dt = step_of(t)
    _same_length(t, x, y, code)
    if bursts is None:
        bursts = find_bursts(t, x, code)
    if not bursts:
        raise ValueError("no bursts")

    # Both are band-limited before the shift, which is the same as after it
    # because the code is constant over every output window.
    reference = band_limit(zoh(t, x, fs, phase), dt, f_max)
    output = band_limit(y, dt, f_max)

    # output windows
    inside = np.zeros(t.size, dtype=bool)
    for burst in bursts:
        inside |= (t >= burst.start + burst.code * FRAME) & \
                  (t <= burst.end + (burst.code + 1) * FRAME)
    read = t[inside] - FRAME * code_in_force(code)[inside]
    observed = output[inside]

    # A gain that is not positive counts as no fit, so that an inverted
    # output cannot pass as a good one.
    def fit(lag):
        r = np.interp(read - lag, t, reference)
        centred = r - r.mean()
        power = np.sum(centred * centred)
        if not power > 0:
            return math.inf, 0.0, 0.0
        gain = np.sum(centred * observed) / power
        offset = observed.mean() - gain * r.mean()
        if not gain > 0:
            return math.inf, gain, offset
        residual = observed - gain * r - offset
        return np.sum(residual**2) / np.sum((gain * r)**2), gain, offset

    # latency search, 100 ps grid then 10 ps and 1 ps
    lo, hi = latency
    best = min(np.arange(lo, hi + 1e-15, 100e-12), key=lambda lag: fit(lag)[0])
    for step in (10e-12, 1e-12):
        grid = np.clip(best + step * np.arange(-10, 11), lo, hi)
        best = min(grid, key=lambda lag: fit(lag)[0])

    ratio, gain, offset = fit(best)
    if not math.isfinite(ratio):
        raise ValueError("no latency in range gives a positive gain")
    return BurstFit(10 * math.log10(ratio), float(best), float(gain),
                    float(offset))


# ------------------------------------------------------------------
# Held tone gain
# ------------------------------------------------------------------

def window_gain_db(t, x, y, f, start, length, f_max=F_MAX):
    """20 log10 |Y / X| of the tones at f, both band-limited to f_max over
    the whole record and fitted over [start, start + length)."""
    dt = step_of(t)
    _same_length(t, x, y)
    slack = 1e-6 * dt
    if not length > 0:
        raise ValueError(f"window of {length * 1e9:.3f} ns")
    if start < t[0] - slack or start + length > t[-1] + slack:
        raise ValueError(f"window {start * 1e9:.3f} to "
                         f"{(start + length) * 1e9:.3f} ns does not fit the "
                         f"record, {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns")
    source = band_limit(x, dt, f_max)
    output = band_limit(y, dt, f_max)
    window = (t >= start - slack) & (t < start + length - slack)
    return tone_gain_db(t[window], source[window], output[window], f)
