import pytest

from duffel_trip import nodecap

CORE = """* extracted
.subckt dt_core VDD VSS INP INM PD HYS0 HYS1 READY IBIAS OUT
X0 VDD a b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5
X1 VDD b a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5
.ends
"""


def test_nodes_become_ports():
    text = nodecap.expose_nodes(CORE)
    assert ".subckt dt_core VDD VSS INP INM PD HYS0 HYS1 READY IBIAS OUT a b\n" in text
    assert text.count("X0 VDD a b") == 1


def test_core_without_nodes_or_subcircuit_fails():
    with pytest.raises(nodecap.MeasureError):
        nodecap.expose_nodes(CORE.replace(" a ", " n1 ").replace(" b ", " n2 "))
    with pytest.raises(nodecap.MeasureError):
        nodecap.expose_nodes(CORE.replace("dt_core", "dt_bias"))


def test_reads_the_printed_capacitance():
    assert nodecap.read_capacitance("op_ok = 1.000000e+00\nc_ff = 6.470000e+01\n") == pytest.approx(64.7)


@pytest.mark.parametrize("output", [
    "c_ff = 6.47e+01\n",
    "op_ok = 0.000000e+00\nc_ff = 6.47e+01\n",
    "op_ok = 1\n",
    "op_ok = 1\nc_ff = nan\n",
    "op_ok = 1\nc_ff = -3.1e+01\n",
    "op_ok = 1\nc_ff = 6.4x\n",
])
def test_missing_or_garbled_results_fail(output):
    with pytest.raises(nodecap.MeasureError):
        nodecap.read_capacitance(output)


@pytest.mark.parametrize("farads, expected", [("47f", 47.0), ("94f", 94.0)])
def test_known_capacitor_is_recovered(tmp_path, farads, expected):
    deck = f"known capacitor\nc1 a 0 {farads}\nr1 a 0 10meg\niac 0 a dc 0 ac 1\n{nodecap.measure_control('a')}.end\n"
    output = nodecap.run_ngspice(deck, tmp_path, "known")
    assert nodecap.read_capacitance(output, need_op=False) == pytest.approx(expected, rel=0.01)


def test_tail_becomes_a_port_when_asked():
    core = CORE.replace("X1 VDD b a VDD", "X1 VDD b a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5\nX2 tail INP a VSS")
    text = nodecap.expose_nodes(core, ("a", "b", "tail"))
    assert ".subckt dt_core VDD VSS INP INM PD HYS0 HYS1 READY IBIAS OUT a b tail\n" in text
    with pytest.raises(nodecap.MeasureError, match="TAIL"):
        nodecap.expose_nodes(CORE, ("a", "b", "tail"))


def test_vds_deck_sits_past_the_threshold(tmp_path):
    deck = nodecap.pair_vds_deck("* header", tmp_path / "cells.spice", 1.1, 21.3)
    assert "vinp inp_src 0 1.1215" in deck
    assert "print vds_mv" in deck


@pytest.mark.parametrize("log", ["width_mv = 44.7\n", "vh_mv = 0\n", "vh_mv = nan\n", "vh_mv = 2x\n"])
def test_missing_or_broken_threshold_fails(log):
    with pytest.raises(nodecap.MeasureError):
        nodecap.read_vh(log)


def test_reads_the_threshold():
    assert nodecap.read_vh("width_mv = 44.7\nvh_mv = 22.316\n") == pytest.approx(22.316)
