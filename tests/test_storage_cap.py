from decimal import Decimal
from pathlib import Path

import pytest

from efmir.storage_cap import LIMIT_FF, NetlistError, measure_pair, node_capacitance, parse_netlist, parse_value, read_netlist

CASES = Path(__file__).parent / "cases" / "storage"


def latch(case):
    return read_netlist(CASES / f"{case}.spice").circuit("efmir_latch_x1")


def test_hand_sum():
    circuit = latch("hand_sum")
    # left: 0.1 fF + 200 aF + 3e-17 F = 0.1 + 0.2 + 0.03 = 0.33 fF
    assert node_capacitance(circuit, "left") == Decimal("0.33")
    # right: 3e-17 F + 0.25 fF + 40 aF = 0.03 + 0.25 + 0.04 = 0.32 fF
    assert node_capacitance(circuit, "right") == Decimal("0.32")
    measurement = measure_pair(circuit)
    assert measurement.difference_ff == Decimal("0.01")
    assert measurement.passed


def test_node_names_ignore_case():
    assert node_capacitance(latch("hand_sum"), "LEFT") == Decimal("0.33")


def test_node_on_devices_only_reads_zero():
    assert node_capacitance(latch("hand_sum"), "EN") == 0


@pytest.mark.parametrize("case, difference, passed", [
    ("under_limit", "0.0499", True),
    ("at_limit", "0.05", False),
    ("past_limit", "0.0501", False),
])
def test_limit(case, difference, passed):
    assert LIMIT_FF == Decimal("0.05")
    for nodes in (("left", "right"), ("right", "left")):
        measurement = measure_pair(latch(case), nodes)
        assert measurement.difference_ff == Decimal(difference)
        assert measurement.passed is passed


def test_limit_given_as_float():
    assert not measure_pair(latch("at_limit"), limit_ff=0.05).passed
    assert measure_pair(latch("at_limit"), limit_ff=0.0501).passed


def test_unequal_values_in_both_orders():
    heavy_left = measure_pair(latch("left_larger"))
    heavy_right = measure_pair(latch("right_larger"))
    assert heavy_left.capacitances_ff == (Decimal("0.37"), Decimal("0.3"))
    assert heavy_right.capacitances_ff == (Decimal("0.3"), Decimal("0.37"))
    assert heavy_left.difference_ff == heavy_right.difference_ff == Decimal("0.07")
    assert not heavy_left.passed and not heavy_right.passed


@pytest.mark.parametrize("case, line", [("garbled_value", 7), ("short_line", 7), ("same_node", 5)])
def test_bad_capacitor_line_names_its_line(case, line):
    with pytest.raises(NetlistError, match=f"line {line}:"):
        latch(case)


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_netlist(tmp_path / "efmir_latch_x1.spice")


def test_absent_node():
    circuit = latch("node_absent")
    assert node_capacitance(circuit, "x1_left") == Decimal("0.3")
    with pytest.raises(NetlistError, match="node left"):
        measure_pair(circuit)


def test_wrong_subcircuit():
    with pytest.raises(NetlistError, match="no .subckt efmir_nandsr_x1"):
        read_netlist(CASES / "hand_sum.spice").circuit("efmir_nandsr_x1")


@pytest.mark.parametrize("text, farads", [
    ("1.5f", "1.5e-15"), ("0.2fF", "2e-16"), ("3e-16", "3e-16"), ("12a", "1.2e-17"), ("1F", "1e-15"),
    (".5p", "5e-13"), ("4.7n", "4.7e-9"), ("2u", "2e-6"), ("3m", "3e-3"), ("1k", "1e3"), ("1MEG", "1e6"),
    ("1g", "1e9"), ("1t", "1e12"), ("+2.5E-1f", "2.5e-16"),
])
def test_values(text, farads):
    assert parse_value(text) == Decimal(farads)


@pytest.mark.parametrize("text", ["abc", "1x", "1.5fx", "f", "1e", "1..5f", "{cap}"])
def test_garbled_values(text):
    with pytest.raises(NetlistError):
        parse_value(text)


@pytest.mark.parametrize("text, problem", [
    ("+ left right 1f\n", "continuation"),
    ("C1 left right 1f 2f\n", "key=value"),
    ("C1 left right\n+ 1f m\n", "key=value"),
    (".subckt cell a b\nC1 a b 1f\n", "no .ends"),
    (".ends\n", "outside"),
    ("Y1 a b 1f\n", "unknown element"),
    ("M1 d g s\n", "needs 4 nodes"),
])
def test_malformed_netlists(text, problem):
    with pytest.raises(NetlistError, match=problem):
        parse_netlist(text)


def test_continued_capacitor_keeps_its_first_line():
    text = "* deck\nR1 a b 10\nC1 a\n+ b zz\n"
    with pytest.raises(NetlistError, match="line 3:"):
        parse_netlist(text)


def test_quoted_parameters_are_one_word():
    text = (".subckt cell a b\n"
            "XM1 a g b b sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad='int((nf+1)/2) * W/nf * 0.29'\n"
            "+ pd = {2 * (W + 0.29)} nrd=\"0.29 / W\"\n"
            "C1 a b 1f\n.ends\n")
    circuit = parse_netlist(text).circuit("cell")
    assert circuit.nodes == {"a", "g", "b"}
    device = circuit.devices[0]
    assert device.model == "sky130_fd_pr__nfet_01v8"
    assert dict(device.parameters)["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
    assert dict(device.parameters)["pd"] == "{2 * (W + 0.29)}"


@pytest.mark.parametrize("line", ["XM1 a g b b nfet ad='W * 0.29\n", "XM1 a g b b nfet ad={W * 0.29\n",
                                  "XM1 a g b b nfet ad=W}*0.29{\n"])
def test_unclosed_quotes_are_refused(line):
    with pytest.raises(NetlistError, match="line 1: a quote or brace"):
        parse_netlist(line)
