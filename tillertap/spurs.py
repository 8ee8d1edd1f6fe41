# ------------------------------------------------------------------
# spurs.py: mismatch figures and model spurs of one sample
# ------------------------------------------------------------------

import json
import math
import os
import resource
import sys
from pathlib import Path

from tillertap import characterise, model
from tillertap.spice import SpiceError

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

CODES      = range(1, 9)
RECORD     = 4096                # output slots, 1040 cycles of f0
NOISE_SEED = 1                   # kT/C draws of the model, fixed


# ------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------

# Each code holds the caps for its own number of frames, so droop and
# the caps' pattern differ from code to code. Every code is run and the
# worst of each figure is kept.

def worst_spurs(params, codes=CODES, record=RECORD, seed=NOISE_SEED,
                noise=True):
    """Worst SFDR and worst offset tone over the codes, with where each falls."""
    codes = list(codes)
    if not codes:
        raise ValueError("no code to run")
    sfdr = tone = None
    for code in codes:
        values = model.run(params, code, count=record, seed=seed,
                           noise=noise)
        frequencies, lines = model.spectrum(params, values)
        spur_at, spur_dbc = model.largest_spur(frequencies, lines)
        tone_at, tone_dbc = model.largest_tone(frequencies, lines)
        if sfdr is None or -spur_dbc < sfdr[0]:
            sfdr = (-spur_dbc, spur_at, code)
        if tone is None or tone_dbc > tone[0]:
            tone = (tone_dbc, tone_at, code)
    return [("sfdr_dbc",             sfdr[0]),
            ("sfdr_spur_mhz",        sfdr[1] / 1e6),
            ("sfdr_code",            sfdr[2]),
            ("offset_tone_dbc",      tone[0]),
            ("offset_tone_mhz",      tone[1] / 1e6),
            ("offset_tone_code",     tone[2])]


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main():
    # Every figure is computed and checked before any is printed.
    try:
        run = characterise.environment()
        figures, values, parameters = characterise.sample(run)
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
        params = model.parameters_from(parameters)
        spurs = worst_spurs(params)
        bad = [name for name, value in figures + values + spurs
               if not math.isfinite(value)]
        if bad:
            raise SpiceError(f"not finite: {', '.join(bad)}")
    except (SpiceError, ValueError, OSError) as problem:
        print(f"spurs: {problem}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("Transistor block figures of this sample; offsets referred to the "
          "tap input")
    for name, value in values:
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    print("Model of this sample, worst of codes 1 to 8")
    for name, value in spurs:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
