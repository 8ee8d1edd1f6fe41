# ------------------------------------------------------------------
# post.py: figures of the tap, hold and band benches
# ------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from tillertap import measure, waves
from tillertap.measure import FRAME, SLOT

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------

F0      = 101.5625e6                    # hold tone
SETTLE  = 30e-9                         # skipped after a code change
HOLD    = 8 * SLOT                      # hold fit window, one frame
BAND    = 32 * SLOT                     # band window, tones fitted jointly

TONES = {                               # band tones at code 1
    "gain_21_db":   21.875e6,
    "gain_72_db":   71.875e6,
    "gain_122_db": 121.875e6,
}

USAGE = "usage: python3 -m tillertap.post {tap,hold,band} [FILE]"


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def tap(data):
    t, vin, vout, code = data["time"], data["vin"], data["vout"], data["code"]
    bursts = measure.find_bursts(t, vin, code)
    if len(bursts) < 2:
        raise ValueError("one burst found, a delay residual needs two or more")
    codes = [burst.code for burst in bursts]
    if len(set(codes)) != len(codes):
        raise ValueError(f"bursts repeat a code: {codes}")

    # delay
    delays = measure.burst_delays(t, vin, vout, bursts)
    latency, residuals = measure.latency_fit(delays, codes)
    figures = [(f"delay_code{c}_ns", delay * 1e9)
               for c, delay in zip(codes, delays)]
    figures += [("latency_ns", latency * 1e9),
                ("delay_error_ps", np.max(np.abs(residuals)) * 1e12)]

    # burst error
    fit = measure.burst_error_db(t, vin, vout, code, bursts)
    figures += [("burst_error_db", fit.error_db),
                ("gain_db", 20 * math.log10(fit.gain))]
    return figures


def hold(data):
    t = data["time"]
    dt = measure.step_of(t)
    segments = measure.code_segments(t, data["code"])
    if [segment.code for segment in segments] != [1, 8]:
        raise ValueError(f"codes run {[s.code for s in segments]}, "
                         f"expected 1 then 8")
    source = measure.band_limit(data["vin"], dt)
    output = measure.band_limit(data["vout"], dt)

    # The code-1 window closes seven frames before the code-8 window, so both
    # read the very same samples from the same paths and caps. Images of
    # path and cap differences are then common to both, and only the hold
    # time differs between them.
    first, last = segments
    slack = 1e-6 * dt
    start8 = last.start + SETTLE
    if start8 + HOLD > last.end + slack:
        raise ValueError(f"code 8 holds {(last.end - last.start) * 1e9:.3f} "
                         f"ns, {(SETTLE + HOLD) * 1e9:.0f} ns needed")
    start1 = start8 - 7 * FRAME
    if start1 < first.start + SETTLE - slack:
        raise ValueError(f"code-1 window opens at {start1 * 1e9:.3f} ns, "
                         f"{SETTLE * 1e9:.0f} ns after code 1 starts at "
                         f"{first.start * 1e9:.3f} ns is needed")

    gains = {}
    for code, start in ((1, start1), (8, start8)):
        window = (t >= start) & (t < start + HOLD)
        gains[code] = measure.tone_gain_db(t[window], source[window],
                                           output[window], F0)

    power = measure.power_mw(t, data["vdd"], data["idd"], start1,
                             round(HOLD / FRAME))
    return [("gain_code1_db", gains[1]),
            ("gain_code8_db", gains[8]),
            ("gain_step_db", gains[8] - gains[1]),
            ("power_mw", power)]


def band(data):
    t = data["time"]
    dt = measure.step_of(t)
    count = round(BAND / dt)
    if t.size < count or t[-count] - t[0] < SETTLE - 1e-6 * dt:
        raise ValueError(f"record of {(t[-1] - t[0]) * 1e9:.3f} ns, "
                         f"{(SETTLE + BAND) * 1e9:.0f} ns needed")
    window = slice(t.size - count, None)
    if np.any(measure.code_in_force(data["code"][window]) != 1):
        raise ValueError("code is not 1 over the band window")

    # The window holds no whole number of cycles of any tone, so the three
    # are fitted together, on the record as written, and the output fit
    # takes the hold images at fs - f and fs + f as well. A brick-wall
    # filter would ring at the ends of such a window.
    images = [measure.FS + sign * f for f in TONES.values() for sign in (-1, 1)]
    gains = measure.tone_gains_db(t[window], data["vin"][window],
                                  data["vout"][window], TONES.values(), images)
    figures = list(zip(TONES, gains))
    return figures + [("flatness_db", measure.flatness_db(gains))]


BENCHES = {
    "tap":  (tap,  ("vin", "vout", "code")),
    "hold": (hold, ("vin", "vout", "code", "vdd", "idd")),
    "band": (band, ("vin", "vout", "code")),
}


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    if not 1 <= len(arguments) <= 2 or arguments[0] not in BENCHES:
        print(USAGE, file=sys.stderr)
        return 2
    bench = arguments[0]
    compute, columns = BENCHES[bench]

    if len(arguments) == 2:
        path = Path(arguments[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / f"{bench}.dat"
    else:
        print(f"post {bench}: no FILE given and SIGNOFF_DIR is not set",
              file=sys.stderr)
        return 1

    return report(f"post {bench}", path,
                  lambda: compute(waves.load(path, columns)))


def report(label, path, compute):
    """Print the figures that compute returns, or its error with the
    record's path; 0 or 1 as the exit status."""
    # Every figure is computed and checked before any is printed.
    try:
        figures = compute()
        bad = [name for name, value in figures if not math.isfinite(value)]
        if bad:
            raise ValueError(f"not finite: {', '.join(bad)}")
    except ValueError as error:
        message = str(error)
        if str(path) not in message:
            message = f"{path}: {message}"
        print(f"{label}: {message}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
