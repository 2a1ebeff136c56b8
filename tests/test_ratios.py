"""Capacitor ratios read from a netlist."""

import pytest

from measure import ratios

UNIT = (12860, 12860)
SMALL = (8110, 8110)
FARADS = {UNIT: 250e-15, SMALL: 100e-15}


def netlist(extra_int1="", extra_int2=""):
    int1 = ["XCs_p{0} topp botp cap_cmim w=12.86u l=12.86u", "XCs_n{0} topn botn cap_cmim w=12.86u l=12.86u"]
    lines = [".subckt int1_sc VDD VSS INP INN VREFP VREFN VCM OUTP OUTN SUMP SUMN CMC P1 P1B P1D P1DB",
             "+ P2 P2B P2D P2DB R1 R1B R0 R0B VBN"]
    lines += [line.format(index) for index in range(4) for line in int1]
    lines += [f"XCi_{side}{index} SUM{side.upper()} OUT{side.upper()} cap_cmim w=12.86u l=12.86u"
              for index in range(12) for side in "pn"]
    lines += [extra_int1, ".ends", ".subckt int1_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC",
              ".ends"]
    lines += [".subckt int2_sc VDD VSS INP INN VREFP VREFN VCM OUTP OUTN SUMP SUMN CMC P1 P1B P1D P1DB",
              "+ P2 P2B P2D P2DB R1 R1B R0 R0B VBN"]
    lines += [f"XCs_{side}{index} top{side} bot{side} cap_cmim w=8.11u l=8.11u" for index in range(6) for side in "pn"]
    lines += [f"XCd_{side}{index} top{side} dac{side} cap_cmim w=8.11u l=8.11u" for index in range(4) for side in "pn"]
    lines += [f"XCi_{side}{index} SUM{side.upper()} OUT{side.upper()} cap_cmim w=8.11u l=8.11u"
              for index in range(15) for side in "pn"]
    lines += [extra_int2, ".ends", ".subckt int2_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC",
              ".ends"]
    return "\n".join(lines) + "\n"


def test_unit_arrays_give_the_plan_ratios():
    print("ratios: four units on twelve, six and four on fifteen")
    found = ratios.ratios(netlist(), FARADS)
    assert found["a1"] == pytest.approx(1 / 3, rel=1e-12)
    assert found["c2"] == pytest.approx(0.4, rel=1e-12)
    assert found["a2"] == pytest.approx(0.4 / 1.5, rel=1e-12)


def test_wiring_to_the_summing_node_adds_to_the_sampled_charge():
    print("ratios: 5 fF from each bottom plate to its summing node")
    extra = "Cw1 botp SUMP 5f\nCw2 botn SUMN 5f"
    found = ratios.ratios(netlist(extra_int1=extra), FARADS)
    assert found["a1"] == pytest.approx((1e-12 + 5e-15) / 3e-12, rel=1e-9)


def test_coupling_from_the_opposite_output_takes_from_the_integrating_capacitor():
    print("ratios: 10 fF from each output to the opposite summing node")
    extra = "Cw1 OUTN SUMP 10f\nCw2 OUTP SUMN 10f"
    found = ratios.ratios(netlist(extra_int1=extra), FARADS)
    assert found["a1"] == pytest.approx(1e-12 / (3e-12 - 10e-15), rel=1e-9)


def test_load_on_the_summing_node_does_not_change_the_ratio():
    print("ratios: 50 fF from the summing nodes to ground")
    extra = "Cw1 SUMP VSS 50f\nCw2 SUMN VSS 50f\nCw3 topp VSS 20f"
    found = ratios.ratios(netlist(extra_int2=extra), FARADS)
    assert found["c2"] == pytest.approx(0.4, rel=1e-12)


def test_unreadable_value_fails():
    print("ratios: a capacitor value that is not a number")
    with pytest.raises(ratios.RatioError):
        ratios.ratios(netlist(extra_int1="Cw1 botp SUMP {cpar}"), FARADS)
