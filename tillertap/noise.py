# ------------------------------------------------------------------
# noise.py: input-referred noise estimate of the tap
# ------------------------------------------------------------------

# ngspice has no periodic noise analysis and its devices are silent in
# transient, so this is an estimate. Each phase is a .noise run of the
# blocks in their state for that phase. A node frozen by the phase is
# held by a noiseless source at the level found by the run before,
# because its noise was already counted where it was sampled.

import math
import sys
from pathlib import Path
from typing import NamedTuple

from tillertap import spice
from tillertap.spice import SpiceError

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

F0        = 101.5625e6          # reference tone
FS        = 400e6               # sampling rate
SETTLED   = 1e6                 # gain of a stage with a held input
WIDE      = ("1k", "20g")       # band of a sampled node
OUTPUT    = ("1k", "200meg")    # band of the continuous output
PER_DEC   = 20                  # noise points per decade
SOURCE_CM = 0.9                 # input common mode
CAP_CHECK = 1e-12               # load of the poly resistor check
HOLD_OHM  = "1g"                # stands for the reset on a coupled gate
BOLTZMANN = 1.380649e-23
TIMEOUT   = 600                 # seconds per ngspice run

CELLS = ("bias", "vref", "input_buffer", "stage1_rail", "sampler", "bank",
         "recombiner", "driver")
PATHS = range(8)

# inner nodes that the decks hold with sources
INNER = {
    "sampler": ("hp", "hn"),
    "bank":    tuple(f"c{side}{cap}" for side in "pn" for cap in PATHS),
    "recombiner": ("gp0", "gn0", "vb3"),
}


class Term(NamedTuple):
    name:  str
    node:  float                # rms at its own node, V
    gains: tuple                # linear gains from the tap input to the node


# ------------------------------------------------------------------
# Combination of terms
# ------------------------------------------------------------------

def zoh_gain(f=F0, fs=FS):
    """Fundamental of a full-slot hold at f."""
    x = math.pi * f / fs
    return math.sin(x) / x


def referred(term):
    """Input-referred rms of one term, V."""
    if not (math.isfinite(term.node) and term.node >= 0):
        raise ValueError(f"{term.name}: node noise of {term.node} V")
    gain = 1.0
    for value in term.gains:
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{term.name}: gain of {value} ahead of the node")
        gain *= value
    return term.node / gain


def total(terms):
    """Root sum of squares of the input-referred terms, V."""
    if not terms:
        raise ValueError("no noise terms")
    return math.sqrt(sum(referred(term) ** 2 for term in terms))


def kt_c(temp_c, capacitance):
    """rms of kT/C on one capacitor, V."""
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def db(gain):
    return 20 * math.log10(gain)


# ------------------------------------------------------------------
# Noise summary of a run
# ------------------------------------------------------------------

def contributions(found):
    """{element: rms V} of the device totals in a printed noise2 plot."""
    prefix = "onoise_total"
    elements = {name[len(prefix):].lstrip("._"): printed
                for name, printed in found.items()
                if name.startswith(prefix) and len(name) > len(prefix)}

    # A device's total is followed by its parts under the same name and
    # a suffix (.id, .1overf, _thermal), so a total is a name that
    # another name extends.
    extended = set()
    for element in elements:
        for position, letter in enumerate(element):
            if letter in "._":
                extended.add(element[:position])
    return {element: spice.number({element: printed}, element)
            for element, printed in elements.items() if element in extended}


def instance_of(element):
    """xin.xdnn from m.xin.xdnn.msky130_fd_pr__nfet_01v8_lvt."""
    parts = element.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else element


def by_instance(totals):
    grouped = {}
    for element, value in totals.items():
        label = instance_of(element)
        grouped[label] = math.hypot(grouped.get(label, 0.0), value)
    return grouped


def silent_resistors(totals):
    """Resistors inside kit cells (r.<path>.<name>) that make no noise."""
    return sorted(element for element, value in totals.items()
                  if element.startswith("r.") and element.count(".") >= 2
                  and not value > 0)


def term_noise(name, found, resistors):
    """rms at the node and the four leading instances."""
    node = spice.number(found, "onoise_total")
    totals = contributions(found)
    if not totals:
        raise SpiceError(f"{name}: no device summary was printed")
    if resistors:
        if not any(element.startswith("r.") for element in totals):
            raise SpiceError(f"{name}: no poly resistor in the device summary")
        silent = silent_resistors(totals)
        if silent:
            raise SpiceError(f"{name}: resistors without noise: {', '.join(silent)}")
    leading = sorted(by_instance(totals).items(), key=lambda item: -item[1])
    return node, leading[:4]


# ------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------

def frozen(name, node, level, ac=0):
    """A noiseless source that holds node at level, ac = +1 or -1 drives it."""
    stimulus = f" ac 0.5 {0 if ac > 0 else 180}" if ac else ""
    return f"{name} {node} 0 dc {level:.6f}{stimulus}"


def follow(sources, vector):
    return [f"alter {source} dc = {vector}" for source in sources]


def noise_lines(output, source, band):
    start, stop = band
    return [f"noise v({output[0]}, {output[1]}) {source} "
            f"dec {PER_DEC} {start} {stop} 1",
            "setplot noise2", "print all"]


def gain_lines(name, output, reference, frequency):
    ratio = (f"(v({output[0]}) - v({output[1]}))"
             f" / (v({reference[0]}) - v({reference[1]}))")
    return [f"ac lin 1 {frequency:.10g} {frequency:.10g}",
            f"let {name} = mag({ratio})", f"print {name}"]


def bank(deck, written=None, read=None, inputs=("s1p", "s1n"),
         outputs=("rdp", "rdn")):
    connections = {"inp": inputs[0], "inn": inputs[1],
                   "outp": outputs[0], "outn": outputs[1],
                   "loadp": outputs[0], "loadn": outputs[1],
                   "vdd": "supply", "vss": "0"}
    for cap in PATHS:
        connections[f"pi{cap}"] = "supply" if cap == written else "0"
        connections[f"po{cap}"] = "supply" if cap == read else "0"
        connections[f"pob{cap}"] = "0" if cap == read else "supply"
    deck.cell("xb0", "bank", **connections)


def stage3_and_driver(deck, reset=False):
    # read nodes rdp0 to rdp7, path 0 enabled and read (or in reset), 1 to
    # 7 in reset
    # A gate side that is read returns to vb3 through a noiseless 1 Gohm,
    # which sets its operating point; the noise that its reset leaves is a
    # term of its own.
    connections = {"outp": "sump", "outn": "sumn", "vbp": "vbp",
                   "vdd": "supply", "vss": "0"}
    for path in PATHS:
        connections[f"inp{path}"] = f"rdp{path}"
        connections[f"inn{path}"] = f"rdn{path}"
        connections[f"e3_{path}"] = "supply" if path == 0 and not reset else "0"
        connections[f"e3b_{path}"] = "0"
        connections[f"ww{path}"] = "supply" if path or reset else "0"
    deck.cell("xrec", "recombiner", **connections)
    if not reset:
        deck.add(f"rholdp xrec.gp0 xrec.vb3 {HOLD_OHM} noisy=0",
                 f"rholdn xrec.gn0 xrec.vb3 {HOLD_OHM} noisy=0")

    # The loads are noiseless, since their noise is not the tap's.
    spice.driver_and_loads(deck, noisy=False)


# ------------------------------------------------------------------
# Phase decks
# ------------------------------------------------------------------

def buffer_deck(deck):
    # The source resistors are noiseless, so the figure is the tap's own.
    # Gains are taken from the source EMF (sp - sn), as in the tap bench.
    spice.source(deck, SOURCE_CM, noisy=False)
    spice.supply_and_bias(deck)

    deck.section("input buffer and its wire load")
    deck.cell("xin", "input_buffer", inp="inp", inn="inn", outp="bp",
              outn="bn", vcm="vcm", vbp="vbp", vdd="supply", vss="0")
    deck.add("cwbp bp 0 60f", "cwbn bn 0 60f")
    spice.stage1_rail(deck)

    deck.section("samplers, path 0 tracking, 1 to 7 holding")
    for path in PATHS:
        deck.cell(f"xs{path}", "sampler", inp="bp", inn="bn",
                  ck="supply" if path == 0 else "0", outp=f"s1p{path}",
                  outn=f"s1n{path}", vh="vh", vdd="supply", vss="0")
    for path in PATHS[1:]:
        deck.add(frozen(f"vhp{path}", f"xs{path}.hp", 0.0),
                 frozen(f"vhn{path}", f"xs{path}.hn", 0.0))

    control = ["op",
               "let level_hold_p = v(xs0.hp)", "let level_hold_n = v(xs0.hn)",
               "let level_buffer_p = v(bp)", "let level_buffer_n = v(bn)",
               "let level_vm = v(vm)", "let level_vcm = v(vcm)",
               "print level_hold_p level_hold_n level_buffer_p level_buffer_n "
               "level_vm level_vcm"]
    control += follow([f"vhp{path}" for path in PATHS[1:]], "level_hold_p")
    control += follow([f"vhn{path}" for path in PATHS[1:]], "level_hold_n")
    control += noise_lines(("xs0.hp", "xs0.hn"), "vsp", WIDE)
    control += gain_lines("gain_f0", ("xs0.hp", "xs0.hn"), ("sp", "sn"), F0)
    return deck.text(control)


def transfer2_deck(deck, levels):
    # The stage-1 hold caps are held at the tracking level of the buffer
    # run, and the stage-1 switch is off.
    spice.supply_and_bias(deck)

    deck.section("sampler 0 holding")
    deck.add(frozen("vbp", "bp", levels["buffer_p"]),
             frozen("vbn", "bn", levels["buffer_n"]),
             frozen("vheld", "vcm", levels["vcm"]))
    spice.stage1_rail(deck)
    deck.cell("xs0", "sampler", inp="bp", inn="bn", ck="0", outp="s1p",
              outn="s1n", vh="vh", vdd="supply", vss="0")
    deck.add(frozen("vhp", "xs0.hp", levels["hold_p"], ac=+1),
             frozen("vhn", "xs0.hn", levels["hold_n"], ac=-1))

    deck.section("bank, cap 0 written, every inverter off")
    bank(deck, written=0)
    for cap in PATHS[1:]:
        deck.add(frozen(f"vcp{cap}", f"xb0.cp{cap}", 0.0),
                 frozen(f"vcn{cap}", f"xb0.cn{cap}", 0.0))

    control = ["op",
               "let level_cap_p = v(xb0.cp0)", "let level_cap_n = v(xb0.cn0)",
               "let level_stage1_p = v(s1p)", "let level_stage1_n = v(s1n)",
               "print level_cap_p level_cap_n level_stage1_p level_stage1_n"]
    control += follow([f"vcp{cap}" for cap in PATHS[1:]], "level_cap_p")
    control += follow([f"vcn{cap}" for cap in PATHS[1:]], "level_cap_n")
    control += noise_lines(("xb0.cp0", "xb0.cn0"), "vhp", WIDE)
    for name, frequency in (("gain_f0", F0), ("gain_settled", SETTLED)):
        control += gain_lines(name, ("xb0.cp0", "xb0.cn0"),
                              ("xs0.hp", "xs0.hn"), frequency)
    return deck.text(control)


def transfer3_deck(deck, levels):
    spice.supply_and_bias(deck)

    deck.section("bank, cap 0 read, write switches off")
    deck.add(frozen("vs1p", "s1p", levels["stage1_p"]),
             frozen("vs1n", "s1n", levels["stage1_n"]))
    bank(deck, read=0, outputs=("rdp0", "rdn0"))
    for cap in PATHS:
        drive = 1 if cap == 0 else 0
        deck.add(frozen(f"vcp{cap}", f"xb0.cp{cap}", levels["cap_p"], ac=drive),
                 frozen(f"vcn{cap}", f"xb0.cn{cap}", levels["cap_n"], ac=-drive))

    deck.section("stage 3, the read nodes of paths 1 to 7 held")
    for path in PATHS[1:]:
        deck.add(frozen(f"vrp{path}", f"rdp{path}", 0.0),
                 frozen(f"vrn{path}", f"rdn{path}", 0.0))
    stage3_and_driver(deck)

    control = ["op",
               "let level_read_p = v(rdp0)", "let level_read_n = v(rdn0)",
               "print level_read_p level_read_n"]
    control += follow([f"vrp{path}" for path in PATHS[1:]], "level_read_p")
    control += follow([f"vrn{path}" for path in PATHS[1:]], "level_read_n")
    control += noise_lines(("rdp0", "rdn0"), "vcp0", WIDE)
    for name, frequency in (("gain_f0", F0), ("gain_settled", SETTLED)):
        control += gain_lines(name, ("rdp0", "rdn0"), ("xb0.cp0", "xb0.cn0"),
                              frequency)
    return deck.text(control)


def stage3_deck(deck, levels):
    spice.supply_and_bias(deck)

    deck.section("stage 3, every read node held")
    for path in PATHS:
        drive = 1 if path == 0 else 0
        deck.add(frozen(f"vrp{path}", f"rdp{path}", levels["read_p"], ac=drive),
                 frozen(f"vrn{path}", f"rdn{path}", levels["read_n"], ac=-drive))
    stage3_and_driver(deck)

    control = ["op", "let level_out_p = v(outp)", "let level_out_n = v(outn)",
               "print level_out_p level_out_n"]
    control += noise_lines(("outp", "outn"), "vrp0", OUTPUT)
    control += gain_lines("gain_f0", ("outp", "outn"), ("rdp0", "rdn0"), F0)
    control += gain_lines("gain_coupling", ("xrec.gp0", "xrec.gn0"),
                          ("rdp0", "rdn0"), F0)
    return deck.text(control)


def reset_deck(deck, levels):
    # While ww_0 is high no bank inverter drives the read node, so the
    # load rests at its trip point, and each stage-3 half is closed gate to
    # drain. The coupling cap keeps the gate less the read node when the
    # reset opens, so that difference is the noise that stays, the load's
    # included. The two probes only read nodes.
    spice.supply_and_bias(deck)

    deck.section("bank, every inverter and write switch off")
    deck.add(frozen("vs1p", "s1p", levels["stage1_p"], ac=+1),
             frozen("vs1n", "s1n", levels["stage1_n"], ac=-1))
    bank(deck, outputs=("rdp0", "rdn0"))
    for cap in PATHS:
        deck.add(frozen(f"vcp{cap}", f"xb0.cp{cap}", levels["cap_p"]),
                 frozen(f"vcn{cap}", f"xb0.cn{cap}", levels["cap_n"]))

    deck.section("stage 3, every path in reset")
    for path in PATHS[1:]:
        deck.add(frozen(f"vrp{path}", f"rdp{path}", levels["read_p"]),
                 frozen(f"vrn{path}", f"rdn{path}", levels["read_n"]))
    stage3_and_driver(deck, reset=True)
    deck.add("egate gate 0 xrec.gp0 xrec.gn0 1",
             "eread read 0 rdp0 rdn0 1")

    control = ["op", "let level_gate_p = v(xrec.gp0)",
               "let level_gate_n = v(xrec.gn0)",
               "print level_gate_p level_gate_n"]
    control += noise_lines(("gate", "read"), "vs1p", WIDE)
    return deck.text(control)


def resistor_deck(deck):
    deck.section("res_high_po and res_generic_po, each into 1 pF")
    deck.add("vhigh high 0 dc 0 ac 1",
             "xhigh high nhigh 0 sky130_fd_pr__res_high_po w=0.35 l=24",
             f"chigh nhigh 0 {CAP_CHECK:g}",
             "vgeneric generic 0 dc 0 ac 1",
             "xgeneric generic ngeneric sky130_fd_pr__res_generic_po w=1 l=20",
             f"cgeneric ngeneric 0 {CAP_CHECK:g}")
    control = [f"noise v(nhigh) vhigh dec {PER_DEC} 1k 100g",
               "setplot noise2", "let poly_high = onoise_total",
               "print poly_high",
               f"noise v(ngeneric) vgeneric dec {PER_DEC} 1k 100g",
               "setplot noise4", "let poly_generic = onoise_total",
               "print poly_generic"]
    return deck.text(control)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

class Run:
    def __init__(self, folder, header, netlist, temp):
        self.folder, self.header, self.netlist, self.temp = \
            Path(folder), header, netlist, temp
        self.cells = spice.subcircuits(Path(netlist).read_text())
        for cell in CELLS:
            if cell not in self.cells:
                raise SpiceError(f"{netlist} has no subcircuit {cell}")
        for cell, nodes in INNER.items():
            absent = set(nodes) - spice.nodes_of(self.cells[cell][1])
            if absent:
                raise SpiceError(f"{cell} has no node {', '.join(sorted(absent))}")

    def deck(self, title):
        return spice.Deck(title, self.header, self.netlist, self.cells)

    def simulate(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        log = spice.run(path, TIMEOUT)

        temps = spice.temperatures(log)
        if not temps:
            raise SpiceError(f"{name}: no analysis ran")
        wrong = [temp for temp in temps if abs(temp - self.temp) > 0.01]
        if wrong:
            raise SpiceError(f"{name}: ran at {wrong[0]:g} C, not {self.temp:g} C")
        # KLU gives wrong .noise results in ngspice 45
        if spice.solvers(log) != {"SPARSE"}:
            raise SpiceError(f"{name}: solver {sorted(spice.solvers(log))}, "
                             f"not SPARSE")
        if "Transient op" in log:
            raise SpiceError(f"{name}: the operating point needed the "
                             f"transient fallback")
        return spice.values(log)


def levels_of(found, names):
    return {name: spice.number(found, f"level_{name}") for name in names}


def measure(run, vdd):
    figures, notes = [], []

    # poly resistors against kT/C
    found = run.simulate("noise_resistors", resistor_deck(
        run.deck("noise: poly resistors into 1 pF")))
    for kind in ("high", "generic"):
        ratio = spice.number(found, f"poly_{kind}") / kt_c(run.temp, CAP_CHECK)
        if not 0.9 < ratio < 1.1:
            raise SpiceError(f"res_{kind}_po gives {ratio:.3f} of sqrt(kT/C)")
        figures.append((f"poly_{kind}_kt_c_ratio", ratio))

    # input buffer and transfer 1
    found = run.simulate("noise_buffer", buffer_deck(
        run.deck("noise: input buffer and transfer 1")))
    levels = levels_of(found, ("hold_p", "hold_n", "buffer_p", "buffer_n", "vm",
                               "vcm"))
    gain_buffer = spice.number(found, "gain_f0")
    node, leading = term_noise("buffer", found, resistors=True)
    terms = [Term("buffer", node, (gain_buffer,))]
    notes.append(("buffer", leading))

    # transfer 2
    # Stages 1 and 2 see a held input and settle within their window, so
    # their gain is taken at SETTLED. The f0 gain is printed beside it.
    found = run.simulate("noise_transfer2", transfer2_deck(
        run.deck("noise: transfer 2, stage 1 writes a bank cap"), levels))
    levels |= levels_of(found, ("cap_p", "cap_n", "stage1_p", "stage1_n"))
    gain_stage1 = spice.number(found, "gain_settled")
    gain_stage1_f0 = spice.number(found, "gain_f0")
    node, leading = term_noise("transfer2", found, resistors=False)
    terms.append(Term("transfer2", node, (gain_buffer, gain_stage1)))
    notes.append(("transfer2", leading))

    # transfer 3
    found = run.simulate("noise_transfer3", transfer3_deck(
        run.deck("noise: transfer 3, a bank cap read onto the read node"),
        levels))
    levels |= levels_of(found, ("read_p", "read_n"))
    gain_stage2 = spice.number(found, "gain_settled")
    gain_stage2_f0 = spice.number(found, "gain_f0")
    node, leading = term_noise("transfer3", found, resistors=True)
    terms.append(Term("transfer3", node,
                      (gain_buffer, gain_stage1, gain_stage2)))
    notes.append(("transfer3", leading))

    # stage 3 and driver
    # Stage 3 drives the output as a full-slot hold, so the hold's f0
    # fundamental is counted among the gains ahead of the output.
    found = run.simulate("noise_stage3", stage3_deck(
        run.deck("noise: stage 3 and driver"), levels))
    levels |= levels_of(found, ("out_p", "out_n"))
    gain_stage3 = spice.number(found, "gain_f0")
    gain_coupling = spice.number(found, "gain_coupling")
    node, leading = term_noise("stage3", found, resistors=True)
    terms.append(Term("stage3", node, (gain_buffer, gain_stage1, gain_stage2,
                                        gain_stage3, zoh_gain())))
    notes.append(("stage3", leading))

    # reset of the stage-3 coupling caps
    found = run.simulate("noise_reset", reset_deck(
        run.deck("noise: stage-3 reset, the load at its trip point"), levels))
    levels |= levels_of(found, ("gate_p", "gate_n"))
    node, leading = term_noise("reset", found, resistors=True)
    terms.append(Term("coupling", node, (gain_buffer, gain_stage1,
                                         gain_stage2, gain_coupling)))
    notes.append(("reset", leading))

    # levels
    for name, value in levels.items():
        if not 0.1 < value < vdd - 0.1:
            raise SpiceError(f"level {name} is {value:.3f} V, "
                             f"within 0.1 V of a rail")

    # figures
    for term in terms:
        figures += [(f"noise_{term.name}_node_uv", term.node * 1e6),
                    (f"noise_{term.name}_uv", referred(term) * 1e6)]
    figures += [("gain_buffer_db",    db(gain_buffer)),
                ("gain_stage1_db",    db(gain_stage1)),
                ("gain_stage1_f0_db", db(gain_stage1_f0)),
                ("gain_stage2_db",    db(gain_stage2)),
                ("gain_stage2_f0_db", db(gain_stage2_f0)),
                ("gain_coupling_db",  db(gain_coupling)),
                ("gain_stage3_db",    db(gain_stage3)),
                ("gain_zoh_db",       db(zoh_gain())),
                ("level_vm_v",        levels["vm"])]
    for side in ("hold", "cap", "read", "gate", "out"):
        mean = (levels[f"{side}_p"] + levels[f"{side}_n"]) / 2
        figures.append((f"level_{side}_v", mean))
    figures.append(("noise_mv", total(terms) * 1e3))
    return figures, notes


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main():
    # Every figure is computed and checked before any is printed.
    try:
        folder, header, netlist, temp, vdd = spice.signoff_environment()
        figures, notes = measure(Run(folder, header, netlist, temp), vdd)
        bad = [name for name, value in figures if not math.isfinite(value)]
        if bad:
            raise SpiceError(f"not finite: {', '.join(bad)}")
    except (SpiceError, ValueError, OSError) as problem:
        print(f"noise: {problem}", file=sys.stderr)
        return 1

    print(f"Estimate from .noise of three transfers and of the stage-3 "
          f"reset at {temp:g} C, "
          f"each term referred to the input through the gains ahead of it")
    for name, leading in notes:
        parts = ", ".join(f"{label} {value * 1e6:.0f} uV" for label, value in leading)
        print(f"  {name}, leading sources at the node: {parts}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
