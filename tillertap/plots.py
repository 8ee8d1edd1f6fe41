# ------------------------------------------------------------------
# plots.py: datasheet plots from bench records
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from tillertap import measure, waves

USAGE = "usage: python3 -m tillertap.plots TAP_RECORD PNG"


def tap(record, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = waves.load(record, ("vin", "vout", "code"))
    t, vin, vout, code = data["time"], data["vin"], data["vout"], data["code"]
    bursts = measure.find_bursts(t, vin, code)
    fit = measure.burst_error_db(t, vin, vout, code, bursts)

    # reference: held input, delayed by the code and the fitted latency
    dt = measure.step_of(t)
    shift = np.rint((measure.FRAME * measure.code_in_force(code) + fit.latency) / dt).astype(int)
    held = measure.zoh(t, vin)
    index = np.clip(np.arange(len(t)) - shift, 0, len(t) - 1)
    reference = fit.gain * held[index] + fit.offset

    figure, axes = plt.subplots(len(bursts), 1, figsize=(7, 2.2 * len(bursts)))
    for axis, burst in zip(np.atleast_1d(axes), bursts):
        start = burst.start + measure.FRAME * burst.code - 2e-9
        window = (t >= start) & (t <= start + burst.end - burst.start + 8e-9)
        axis.plot(t[window] * 1e9, 1e3 * reference[window], lw=1, label="held input, delayed")
        axis.plot(t[window] * 1e9, 1e3 * vout[window], lw=1, label="output")
        axis.set_title(f"code {burst.code}", fontsize=9)
        axis.set_ylabel("mV")
    axis.set_xlabel("time (ns)")
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    tap(Path(arguments[0]), Path(arguments[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
