# ------------------------------------------------------------------
# agreement.py: model code-8 gain against the transistors
# ------------------------------------------------------------------

import json
import math
import re
import resource
import sys
from pathlib import Path

from tillertap import characterise, measure, model, spice, waves
from tillertap.spice import SpiceError

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "benches" / "agreement.sp"
RECORD  = "agreement.dat"
F0      = 101.5625e6
CODE    = 8
START   = 175e-9                # fit window of clean code-8 reads
LENGTH  = 8 * measure.FRAME     # one beat of f0 with its third harmonic's alias
TIMEOUT = 3600                  # seconds for the whole-circuit run

INCLUDE = re.compile(r"""^\s*\.inc\w*\s+['"]?([^'"\s]+)['"]?\s*$""",
                     re.IGNORECASE)


# ------------------------------------------------------------------
# Whole-circuit deck
# ------------------------------------------------------------------

def inlined(path, root, parents=()):
    """Lines of a deck file with $ROOT set and the project's own includes
    read in, so that d_cosim finds the sequencer image."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no such deck file: {path}")
    if path.resolve() in parents:
        raise SpiceError(f"{path} includes itself")
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), path.read_text())
    lines = []
    for line in text.splitlines():
        if re.match(r"^\s*\.lib\b", line, re.IGNORECASE):
            raise SpiceError(f"{path}: '{line.strip()}': the header loads "
                             f"the models, so a deck has no .lib")
        match = INCLUDE.match(line)
        if match:
            lines += inlined(match[1], root, (*parents, path.resolve()))
        else:
            lines.append(line)
    return lines


def deck_text(deck, root, header, netlist):
    """The bench deck with the corner's header and the cells' netlist, its
    title kept first."""
    title, *body = inlined(deck, root)
    if title.lstrip().startswith((".", "*")) or not title.strip():
        raise SpiceError(f"{deck} does not begin with a title line")
    body = [line for line in body if line.strip().lower() != ".end"]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"',
                      *body, ".end", ""])


def transistor_gain_db(path):
    """Code-8 f0 gain of the continuous output over the source EMF, dB."""
    data = waves.load(path, ("vin", "vout"))
    return measure.window_gain_db(data["time"], data["vin"], data["vout"],
                                  F0, START, LENGTH)


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

def model_figures(run):
    """The model's code-8 gain and its block gains, from block runs at the
    same corner: (gain_db, {block: gain_db}, block run values)."""
    _, values, parameters = characterise.sample(run)
    (run.folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    params = model.parameters_from(parameters)
    blocks = model.block_gains_db(params, code=CODE)
    blocks.pop("product")
    return model.gain_db(params, CODE), blocks, values


def figures(transistor_db, model_db, blocks):
    """gain_error_db and each block's gain, with their product."""
    values = [("transistor_gain_db", transistor_db),
              ("model_gain_db", model_db)]
    values += [(f"block_{name}_db", gain) for name, gain in blocks.items()]
    values += [("block_product_db", sum(blocks.values())),
               ("gain_error_db", model_db - transistor_db)]
    return values


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def environment():
    return characterise.environment()


def whole_circuit(run, deck=DECK):
    path = run.folder / "agreement.sp"
    path.write_text(deck_text(deck, ROOT, run.header, run.netlist))
    spice.run(path, TIMEOUT)
    return transistor_gain_db(run.folder / RECORD)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    if len(arguments) > 1:
        print("usage: python3 -m tillertap.agreement [DECK]", file=sys.stderr)
        return 2
    deck = Path(arguments[0]) if arguments else DECK

    # Every figure is computed and checked before any is printed.
    try:
        run = environment()
        model_db, blocks, block_values = model_figures(run)
        transistor_db = whole_circuit(run, deck)
        values = figures(transistor_db, model_db, blocks)
        bad = [name for name, value in block_values + values
               if not math.isfinite(value)]
        if bad:
            raise SpiceError(f"not finite: {', '.join(bad)}")
    except (SpiceError, ValueError, OSError) as problem:
        print(f"agreement: {problem}", file=sys.stderr)
        return 1

    print("Block runs of the model's parameters at this corner")
    for name, value in block_values:
        print(f"{name} = {value:.4f}")
    print(f"Whole circuit on transistors at code {CODE}, f0 fitted over "
          f"{START * 1e9:.1f} to {(START + LENGTH) * 1e9:.1f} ns; model "
          f"gain from its parameters, noise off")
    for name, value in values:
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
