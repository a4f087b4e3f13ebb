# ----------------------------------------------------------------------------
# test_extraction.py   MIM plate coupling taken out of the extracted core
# ----------------------------------------------------------------------------

import pytest

from piatik.extraction import correct, plate_coupling

NETLIST = """\
* core, extracted by Magic
.subckt core isense rst vss
X0 isense vss sky130_fd_pr__cap_mim_m3_1 l=9 w=9
X1 xone_x vss sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X2 vss rst isense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7
Cw0 isense rst 8.89e-17
Cw1 isense vss 1.778e-14
Cw2 vss xone_x 4.19383e-15
.ends
"""


def test_lone_mim_extractions():
    # Magic's top to bottom plate coupling of lone MIMs, less the 0.12 fF lead
    for size, magic in [(3.5, 1.25222e-15), (9, 7.23619e-15), (13, 1.47852e-14)]:
        assert plate_coupling(size, size) == pytest.approx(magic - 0.122e-15, abs=1e-18)


def test_plate_coupling_taken_out():
    text, removed = correct(NETLIST)
    values = {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw")}
    assert values["Cw0"] == 8.89e-17
    assert values["Cw1"] == pytest.approx(1.778e-14 - plate_coupling(9, 9), rel=1e-5)
    assert values["Cw2"] == pytest.approx(4.19383e-15 - plate_coupling(3.5, 3.5), rel=1e-5)
    assert removed == pytest.approx(plate_coupling(9, 9) + plate_coupling(3.5, 3.5))
    assert "X2 vss rst isense vss" in text


def test_missing_wiring_capacitor_refused():
    with pytest.raises(ValueError, match="no wiring capacitor"):
        correct(NETLIST.replace("Cw1 isense vss 1.778e-14\n", ""))
