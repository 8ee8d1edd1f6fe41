# ------------------------------------------------------------------
# test_noise.py: noise combination, ngspice output and failures
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from tillertap import noise, spice
from tillertap.noise import Term
from tillertap.spice import SpiceError

ROOT = Path(__file__).parent.parent
TEMP = 105.0
VDD  = 1.8

# device summary of a small run, as ngspice prints the noise2 plot
SUMMARY = """\
onoise_total = 2.000000e-04
onoise_total.m.xin.xdnn.msky130_fd_pr__nfet_01v8_lvt = 6.000000e-05
onoise_total.m.xin.xdnn.msky130_fd_pr__nfet_01v8_lvt.1overf = 2.000000e-05
onoise_total.m.xin.xdnn.msky130_fd_pr__nfet_01v8_lvt.id = 5.656854e-05
onoise_total_r.xin.xrupp.rbody = 3.000000e-05
onoise_total_r.xin.xrupp.rbody_1overf = 0.000000e+00
onoise_total_r.xin.xrupp.rbody_thermal = 3.000000e-05
onoise_total_r.xin.xrupp.rhead = 4.000000e-05
onoise_total_r.xin.xrupp.rhead_1overf = 0.000000e+00
onoise_total_r.xin.xrupp.rhead_thermal = 4.000000e-05
inoise_total = 1.000000e-04
"""


# ------------------------------------------------------------------
# Combination of terms
# ------------------------------------------------------------------

def test_referred_divides_by_every_gain_ahead():
    term = Term("stage3", 300e-6, (2.0, 0.5, 1.5))
    assert noise.referred(term) == pytest.approx(200e-6, rel=1e-12)
    assert noise.referred(term._replace(gains=(1.5, 2.0, 0.5))) == \
        pytest.approx(200e-6, rel=1e-12)


def test_total_is_the_root_sum_of_squares():
    terms = [Term("buffer", 60e-6, (2.0,)), Term("transfer2", 40e-6, (0.5,))]
    assert noise.total(terms) == pytest.approx(math.hypot(30e-6, 80e-6))
    assert noise.total(terms[::-1]) == pytest.approx(math.hypot(30e-6, 80e-6))


@pytest.mark.parametrize("gains", [(0.0,), (-1.0,), (math.nan,), (2.0, math.inf)])
def test_referred_refuses_a_bad_gain(gains):
    with pytest.raises(ValueError, match="gain"):
        noise.referred(Term("buffer", 1e-4, gains))


@pytest.mark.parametrize("node", [math.nan, -1e-6])
def test_referred_refuses_a_bad_node_noise(node):
    with pytest.raises(ValueError, match="node noise"):
        noise.referred(Term("buffer", node, (1.0,)))


def test_total_needs_terms():
    with pytest.raises(ValueError, match="no noise terms"):
        noise.total([])


def test_zoh_gain_at_f0():
    assert noise.zoh_gain() == pytest.approx(0.89728, abs=1e-5)
    assert noise.db(noise.zoh_gain()) == pytest.approx(-0.9415, abs=1e-4)


def test_kt_c_of_a_hold_cap():
    # 250 fF at 27 C: 128.7 uV
    assert noise.kt_c(27.0, 250e-15) == pytest.approx(128.73e-6, rel=1e-3)
    assert noise.kt_c(105.0, 250e-15) > noise.kt_c(27.0, 250e-15)


# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

def test_values_read_printed_lines():
    found = spice.values("No. of Data Rows : 1\n"
                         "gain_f0 = 1.6460e+00\n"
                         "level_hold_p = 8.7551e-01\n")
    assert spice.number(found, "gain_f0") == 1.646
    assert spice.number(found, "LEVEL_HOLD_P") == 0.87551


@pytest.mark.parametrize("text, message", [
    ("gain_f0 = 1.0\n", "not printed"),
    ("gain_settled = 1.633810e+00,-2.04278e-01\n", "not a number"),
    ("gain_settled = nan\n", "not a number"),
    ("gain_settled = 1e999\n", "not finite"),
    ("gain_settled = failed\n", "not a number"),
    ("gain_settled = 1.0\ngain_settled = 2.0\n", "2 times"),
])
def test_number_refuses_a_missing_or_garbled_value(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.number(spice.values(text), "gain_settled")


def test_faults_find_ngspice_errors():
    assert spice.faults("Error: unknown subckt: xs0 bp bn sampler\n")
    assert spice.faults("doAnalyses: TRAN:  Timestep too small\n")
    assert spice.faults("Error on line 12 :\n")
    assert not spice.faults("Warning: gmin stepping\nerror_count = 0\n")


def test_log_helpers():
    log = ("Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n"
           "Using SPARSE 1.3 as Direct Linear Solver\n")
    assert spice.temperatures(log) == [105.0]
    assert spice.solvers(log) == {"SPARSE"}
    assert spice.solvers("Using KLU as Direct Linear Solver\n") == {"KLU"}


def test_contributions_keep_device_totals_only():
    totals = noise.contributions(spice.values(SUMMARY))
    assert totals == {
        "m.xin.xdnn.msky130_fd_pr__nfet_01v8_lvt": 6e-5,
        "r.xin.xrupp.rbody": 3e-5,
        "r.xin.xrupp.rhead": 4e-5,
    }
    grouped = noise.by_instance(totals)
    assert grouped["xin.xrupp"] == pytest.approx(5e-5)
    assert grouped["xin.xdnn"] == pytest.approx(6e-5)


def test_term_noise_reads_node_and_leading_sources():
    node, leading = noise.term_noise("buffer", spice.values(SUMMARY), True)
    assert node == 2e-4
    assert [label for label, _ in leading] == ["xin.xdnn", "xin.xrupp"]


def test_term_noise_refuses_a_silent_resistor():
    text = SUMMARY.replace("rbody = 3.000000e-05", "rbody = 0.000000e+00")
    with pytest.raises(SpiceError, match="r.xin.xrupp.rbody"):
        noise.term_noise("buffer", spice.values(text), True)


def test_term_noise_needs_the_summary():
    with pytest.raises(SpiceError, match="device summary"):
        noise.term_noise("buffer", spice.values("onoise_total = 1e-4\n"), False)
    text = SUMMARY.replace("onoise_total = 2.000000e-04\n", "")
    with pytest.raises(SpiceError, match="onoise_total"):
        noise.term_noise("buffer", spice.values(text), False)


# ------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------

NETLIST = """\
.subckt pair a b
+ c vdd vss
XM1 a b n1 vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends pair
"""


def test_instance_orders_nodes_by_port_name():
    cells = spice.subcircuits(NETLIST)
    assert cells["pair"][0] == ["a", "b", "c", "vdd", "vss"]
    assert "n1" in spice.nodes_of(cells["pair"][1])
    line = spice.instance("x1", "pair", {"vss": "0", "c": "z", "a": "x",
                                         "vdd": "s", "b": "y"}, cells)
    assert line == "x1 x y z s 0 pair"


def test_instance_refuses_unknown_or_open_ports():
    cells = spice.subcircuits(NETLIST)
    with pytest.raises(SpiceError, match="not connected"):
        spice.instance("x1", "pair", {"a": "x", "b": "y", "c": "z", "vdd": "s"},
                       cells)
    with pytest.raises(SpiceError, match="unknown"):
        spice.instance("x1", "pair", {"a": "x", "b": "y", "c": "z", "vdd": "s",
                                      "vss": "0", "d": "w"}, cells)
    with pytest.raises(SpiceError, match="no subcircuit"):
        spice.instance("x1", "other", {}, cells)


# ------------------------------------------------------------------
# Whole bench on canned ngspice logs
# ------------------------------------------------------------------

HEAD = ("Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n"
        "Using SPARSE 1.3 as Direct Linear Solver\n")


def canned_logs():
    """Logs of each deck, with node noise and gains of a known answer."""
    poly = noise.kt_c(TEMP, noise.CAP_CHECK)
    summary = SUMMARY.replace("onoise_total = 2.000000e-04\n", "")
    return {
        "noise_resistors": f"poly_high = {poly:.6e}\npoly_generic = {poly:.6e}\n",
        "noise_buffer": ("level_hold_p = 0.88\nlevel_hold_n = 0.88\n"
                         "level_buffer_p = 0.88\nlevel_buffer_n = 0.88\n"
                         "level_vm = 0.9\nlevel_vcm = 0.55\n"
                         "onoise_total = 2.0e-04\n" + summary
                         + "gain_f0 = 2.0\n"),
        "noise_transfer2": ("level_cap_p = 0.82\nlevel_cap_n = 0.82\n"
                            "level_stage1_p = 0.82\nlevel_stage1_n = 0.82\n"
                            "onoise_total = 3.0e-04\n" + summary
                            + "gain_f0 = 0.4\ngain_settled = 0.5\n"),
        "noise_transfer3": ("level_read_p = 1.0\nlevel_read_n = 1.0\n"
                            "onoise_total = 1.0e-04\n" + summary
                            + "gain_f0 = 0.9\ngain_settled = 1.0\n"),
        "noise_stage3": ("level_out_p = 0.9\nlevel_out_n = 0.9\n"
                         "onoise_total = 5.0e-05\n" + summary
                         + "gain_f0 = 2.0\ngain_coupling = 0.8\n"),
        "noise_reset": ("level_gate_p = 0.8\nlevel_gate_n = 0.8\n"
                        "onoise_total = 1.6e-04\n" + summary),
    }


@pytest.fixture
def bench(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text()
                                 for cell in noise.CELLS))
    header = tmp_path / "header.spice"
    header.write_text(f".temp {TEMP}\n")
    for name, value in (("DIR", tmp_path), ("HEADER", header),
                        ("NETLIST", netlist), ("TEMP", TEMP), ("VDD", VDD)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    logs = canned_logs()
    monkeypatch.setattr(spice, "run",
                        lambda deck, timeout: HEAD + logs[Path(deck).stem])
    return logs


def run_main(capsys):
    status = noise.main()
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, err


def test_bench_combines_the_terms(bench, capsys, tmp_path):
    status, figures, err = run_main(capsys)
    assert status == 0, err

    # referred: 200/2, 300/(2 0.5), 100/(2 0.5 1), 50/(2 0.5 1 2 zoh) uV
    stage3 = 25 / noise.zoh_gain()
    assert figures["noise_buffer_uv"] == pytest.approx(100, abs=1e-3)
    assert figures["noise_transfer2_uv"] == pytest.approx(300, abs=1e-3)
    assert figures["noise_transfer3_uv"] == pytest.approx(100, abs=1e-3)
    assert figures["noise_stage3_uv"] == pytest.approx(stage3, abs=1e-3)
    assert figures["noise_stage3_node_uv"] == pytest.approx(50, abs=1e-3)
    assert figures["gain_stage1_db"] == pytest.approx(noise.db(0.5), abs=1e-4)
    # coupling reset: 160 uV at the gate through 2 0.5 1 0.8
    coupling = 200
    assert figures["noise_coupling_uv"] == pytest.approx(coupling, abs=1e-3)
    assert figures["noise_coupling_node_uv"] == pytest.approx(160, abs=1e-3)
    assert figures["gain_coupling_db"] == pytest.approx(noise.db(0.8), abs=1e-4)
    expected = math.sqrt(100**2 + 300**2 + 100**2 + stage3**2
                         + coupling**2) / 1e3
    assert figures["noise_mv"] == pytest.approx(expected, abs=1e-4)

    # every deck holds the header and the netlist
    for deck in tmp_path.glob("noise_*.sp"):
        text = deck.read_text()
        assert str(tmp_path / "header.spice") in text
        assert "set num_threads=1" in text
        assert "klu" not in text.lower()


@pytest.mark.parametrize("deck, old, new, message", [
    ("noise_transfer2", "gain_settled = 0.5\n", "", "gain_settled"),
    ("noise_transfer3", "gain_settled = 1.0\n", "gain_settled = nan\n", "gain_settled"),
    ("noise_stage3", "onoise_total = 5.0e-05\n", "onoise_total = ****\n", "onoise_total"),
    ("noise_stage3", "gain_coupling = 0.8\n", "", "gain_coupling"),
    ("noise_reset", "onoise_total = 1.6e-04\n", "", "onoise_total"),
    ("noise_reset", "level_gate_n = 0.8\n", "level_gate_n = 0.05\n", "rail"),
    ("noise_buffer", "level_hold_p = 0.88\n", "level_hold_p = 1.79\n", "rail"),
    ("noise_resistors", "poly_high", "poly_hi", "poly_high"),
])
def test_bench_fails_on_a_missing_or_garbled_result(bench, capsys, deck, old,
                                                    new, message):
    bench[deck] = bench[deck].replace(old, new)
    status, figures, err = run_main(capsys)
    assert status == 1
    assert message in err
    assert not figures


def test_bench_fails_on_a_silent_poly_resistor(bench, capsys):
    poly = noise.kt_c(TEMP, noise.CAP_CHECK)
    bench["noise_resistors"] = (f"poly_high = {poly:.6e}\n"
                                f"poly_generic = {0.0:.6e}\n")
    status, _, err = run_main(capsys)
    assert status == 1
    assert "res_generic_po" in err


@pytest.mark.parametrize("head, message", [
    (HEAD.replace("105.000000", "27.000000"), "not 105 C"),
    (HEAD.replace("SPARSE 1.3", "KLU"), "SPARSE"),
    (HEAD + "Note: Transient op started\n", "transient fallback"),
    ("", "no analysis"),
])
def test_bench_fails_on_a_wrong_run(bench, capsys, monkeypatch, head, message):
    logs = canned_logs()
    monkeypatch.setattr(spice, "run",
                        lambda deck, timeout: head + logs[Path(deck).stem])
    status, _, err = run_main(capsys)
    assert status == 1
    assert message in err


def test_bench_fails_outside_signoff(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    status, _, err = run_main(capsys)
    assert status == 1
    assert "SIGNOFF_NETLIST" in err


def test_bench_fails_on_a_renamed_hold_node(bench, capsys, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist.read_text().replace(" hp ", " hq "))
    status, _, err = run_main(capsys)
    assert status == 1
    assert "sampler has no node hp" in err
