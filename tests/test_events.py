# ----------------------------------------------------------------------------
# test_events.py   Liberty functions to XSPICE lookup tables
# ----------------------------------------------------------------------------

import os

import pytest

from piatik import events

# a cut-down Liberty of one combinational cell and one flip-flop
LIBERTY = """\
library ("cut") {
    cell ("kit__a21oi_1") {
        area : 5.0;
        pin ("A1") { capacitance : 0.0023520000; direction : "input"; }
        pin ("A2") { capacitance : 0.0023210000; direction : "input"; }
        pin ("B1") { capacitance : 0.0023230000; direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () {
                related_pin : "A1";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.10, 0.20", \\
                           "0.30, 0.40");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.05, 0.05", "0.05, 0.05");
                }
            }
        }
    }
    cell ("kit__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") { capacitance : 0.0017880000; direction : "input"; }
        pin ("D") { capacitance : 0.0019770000; direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
        pin ("RESET_B") { capacitance : 0.0035960000; direction : "input"; }
    }
}
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LIBERTY)
    groups = events.read_cells(path, ["kit__a21oi_1", "kit__dfrtp_1"])
    return {name: events.Cell(group) for name, group in groups.items()}


@pytest.mark.parametrize("function, inputs, table", [
    ("(!A) | (!B)", ["A", "B"], "1110"),
    ("(!A&B_N)", ["A", "B_N"], "0010"),
    ("(A&!B) | (!A&B)", ["A", "B"], "0110"),
    ("A ^ B", ["A", "B"], "0110"),
    ("(A0&!S) | (A1&S)", ["A0", "A1", "S"], "01010011"),
    ("(!A1&!A2) | (B1_N)", ["A1", "A2", "B1_N"], "10001111"),
    ("(B1&B2) | (A1&A2)", ["A1", "A2", "B1", "B2"], "0001000100011111"),
    ("!A & B | C", ["A", "B", "C"], "00101111"),
    ("(!A)", ["A"], "10"),
])
def test_known_tables(function, inputs, table):
    assert events.truth_table(function, inputs) == table


def test_first_input_is_least_significant():
    # high only with A high and B low, at index 1
    assert events.truth_table("A&!B", ["A", "B"]) == "0100"


@pytest.mark.parametrize("function", [
    "A + B", "A * B", "A'", "A B", "A & ^ B", "(A & B", "A & C", "A ^ B & A", "A & 1",
])
def test_untranslated_functions_fail(function):
    with pytest.raises(ValueError):
        events.truth_table(function, ["A", "B"])


def test_cells_from_liberty(cells):
    gate = cells["kit__a21oi_1"]
    assert gate.inputs == ["A1", "A2", "B1"]
    assert gate.table == "11100000"
    assert gate.capacitance["B1"] == pytest.approx(2.323e-3)
    flop = cells["kit__dfrtp_1"]
    assert flop.table is None
    assert flop.flop == {"clock": "CLK", "data": "D", "clear": "RESET_B"}


def test_delay_interpolates_both_axes(cells):
    rise, fall = cells["kit__a21oi_1"].delay(0.006, slew=0.055)
    assert rise == pytest.approx(0.25)
    assert fall == pytest.approx(0.05)


def test_unknown_cell_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LIBERTY)
    with pytest.raises(ValueError, match="kit__nand2_1"):
        events.read_cells(path, ["kit__nand2_1"])


def test_latch_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LIBERTY.replace('ff ("IQ","IQ_N")', 'latch ("IQ","IQ_N")'))
    group = events.read_cells(path, ["kit__dfrtp_1"])["kit__dfrtp_1"]
    with pytest.raises(ValueError):
        events.Cell(group)


KIT = os.path.join(os.environ.get("PDK_ROOT", ""), events.LIBERTY)


@pytest.mark.skipif(not os.path.exists(KIT), reason="the kit's Liberty is not installed")
def test_kit_cells():
    names = ["sky130_fd_sc_hd__nand3b_1", "sky130_fd_sc_hd__nor4b_1", "sky130_fd_sc_hd__a2111oi_0",
             "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__dfrtp_1"]
    cells = {name: events.Cell(group) for name, group in events.read_cells(KIT, names).items()}
    # Y = A_N | !B | !C, low only with A_N low and B, C high
    assert cells["sky130_fd_sc_hd__nand3b_1"].inputs == ["A_N", "B", "C"]
    assert cells["sky130_fd_sc_hd__nand3b_1"].table == "11111101"
    assert cells["sky130_fd_sc_hd__xor2_1"].table == "0110"
    a2111oi = cells["sky130_fd_sc_hd__a2111oi_0"]
    assert a2111oi.table.count("1") == 3
    rise, fall = cells["sky130_fd_sc_hd__dfrtp_1"].delay(0.005, related="CLK")
    assert 0.2 < rise < 0.5 and 0.2 < fall < 0.5
