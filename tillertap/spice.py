# ------------------------------------------------------------------
# spice.py: ngspice runs, subcircuit ports and printed values
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# Lines that void a run. ngspice goes on after most of them and still
# exits 0, so the log is read as well as the exit code.
FAULTS = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|"
    r"timestep too small|singular matrix|no such vector|"
    r"unable to open|is not a valid .* line|undefined parameter|"
    r"too (few|many) parameters for subcircuit|unknown subckt|"
    r"could not find|no convergence|iteration limit reached",
    re.IGNORECASE)


def run(deck, timeout=600):
    """Run ngspice in batch mode on deck, write deck.log, return stdout."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                              capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck.name} ran over {timeout} s") from None

    # stdout and stderr stay apart, so that no message lands inside a number
    log.write_text(done.stdout + "\n* stderr\n" + done.stderr)
    found = faults(done.stdout + "\n" + done.stderr)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SpiceError(f"{deck.name}: {reason} (see {log})")
    return done.stdout


def faults(text):
    return [line.strip() for line in text.splitlines() if FAULTS.search(line)]


def temperatures(text):
    """Temperatures of the analyses in a log, in C."""
    return [float(value) for value in
            re.findall(r"Doing analysis at TEMP = (\S+)", text)]


def solvers(text):
    return set(re.findall(r"Using (\w+)[\w .]* as Direct Linear Solver", text))


# ------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE   = re.compile(r"^\s*([A-Za-z_][\w.()\-,]*)\s*=\s*(\S+)\s*$")


def values(text):
    """Every 'name = value' line of a log, as {name: [text, ...]}."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(match[2])
    return found


def number(found, name):
    """The one real value printed under name, finite, else SpiceError."""
    printed = found.get(name.lower())
    if not printed:
        raise SpiceError(f"{name} was not printed")
    if len(printed) != 1:
        raise SpiceError(f"{name} was printed {len(printed)} times")
    if not re.fullmatch(NUMBER, printed[0]):
        raise SpiceError(f"{name} = {printed[0]} is not a number")
    value = float(printed[0])
    if not math.isfinite(value):
        raise SpiceError(f"{name} = {printed[0]} is not finite")
    return value


# ------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------

def subcircuits(text):
    """{name: (ports, body lines)} of the top-level .subckt blocks."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    found, name, depth = {}, None, 0
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1:
                ports = [word for word in words[2:] if "=" not in word
                         and word.lower() != "params:"]
                name = words[1].lower()
                found[name] = (ports, [])
                continue
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                name = None
            continue
        if name:
            found[name][1].append(line)
    return found


def nodes_of(body):
    """Node names that the element lines of a subcircuit body use."""
    found = set()
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        found.update(word.lower() for word in words[1:])
    return found


def instance(label, cell, connections, cells, parameters=""):
    """An instance line of cell, its nodes taken by port name."""
    if cell not in cells:
        raise SpiceError(f"the netlist has no subcircuit {cell}")
    ports = cells[cell][0]
    unknown = sorted(set(connections) - {port.lower() for port in ports})
    missing = [port for port in ports if port.lower() not in connections]
    if unknown or missing:
        raise SpiceError(f"{cell} has ports {' '.join(ports)}; "
                         f"unknown {unknown}, not connected {missing}")
    nodes = [connections[port.lower()] for port in ports]
    return f"{label} {' '.join(nodes)} {cell} {parameters}".rstrip()


# ------------------------------------------------------------------
# Command benches
# ------------------------------------------------------------------

def signoff_environment():
    """Run folder, header, netlist, temperature and supply that signoff
    sets for a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
             "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"{', '.join(missing)} not set; run through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SpiceError(f"{name} names no file: {os.environ[name]}")
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]),
            float(os.environ["SIGNOFF_VDD"]))


class Deck:
    def __init__(self, title, header, netlist, cells):
        self.cells = cells
        self.lines = [title, f'.include "{header}"', f'.include "{netlist}"']

    def add(self, *lines):
        self.lines.extend(lines)

    def section(self, title):
        self.lines += ["", f"* {title}"]

    def cell(self, label, cell, parameters="", **connections):
        self.lines.append(instance(label, cell, connections, self.cells,
                                   parameters))

    def text(self, control):
        return "\n".join(self.lines + ["", ".control", "set num_threads=1",
                                       *control, ".endc", ".end", ""])


def supply_and_bias(deck, reference=True):
    # The supply node is not named vdd: ngspice 45 reads that name as
    # the parameter on a long instance line.
    deck.section("supply, reference current, bias and V_M")
    deck.add("vsupply supply 0 {vdd}", "iib supply ibias 20u")
    deck.cell("xbias", "bias", ibias="ibias", vbn="vbn", vbp="vbp",
              vdd="supply", vss="0")
    if reference:
        deck.cell("xvref", "vref", vm="vm", vin="vm", vdd="supply", vss="0")


def stage1_rail(deck):
    # The rail's replica loop is closed here; only the stability bench
    # opens it.
    deck.section("stage-1 load rail")
    deck.cell("xrail", "stage1_rail", vh="vh", replica="vrep", sense="vrep",
              vcm="vcm", vdd="supply", vss="0")


def source(deck, common_mode, noisy=True):
    # AC-driven source EMFs sp and sn through 50 ohm per side
    quiet = "" if noisy else " noisy=0"
    deck.section("source, 50 ohm per side")
    deck.add(f"vsp sp 0 dc {common_mode} ac 0.5",
             f"vsn sn 0 dc {common_mode} ac 0.5 180",
             f"rsp sp inp 50{quiet}", f"rsn sn inn 50{quiet}")


def driver_and_loads(deck, noisy=True):
    quiet = "" if noisy else " noisy=0"
    deck.section("driver and its loads")
    deck.cell("xdrv", "driver", sump="sump", sumn="sumn", outp="outp",
              outn="outn", vdd="supply", vss="0", vbn="vbn", cmo="cm",
              cmi="cm")
    deck.add("cloadp outp 0 1p", f"rloadp outp 0 2k{quiet}",
             "cloadn outn 0 1p", f"rloadn outn 0 2k{quiet}")
