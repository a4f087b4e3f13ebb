# ----------------------------------------------------------------------------
# test_convergence.py   Edge matching, deck rewriting and Liberty reading
# ----------------------------------------------------------------------------

import numpy
import pytest

from piatik import convergence

RAIL = 1.8


def square(times, rises, width):
    level = numpy.zeros(times.size)
    for rise in rises:
        level[(times >= rise) & (times < rise + width)] = RAIL
    return level


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_edges_on_a_ramp_cross_half_the_rail():
    times = numpy.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    signal = numpy.array([0.0, 0.0, 1.8, 1.8, 0.0])
    found = convergence.edges(times, signal, numpy.full(5, RAIL))
    assert found[0] == (pytest.approx(1.5e-9), 1)
    assert found[1] == (pytest.approx(3.5e-9), -1)


def test_edges_follow_a_sagging_rail():
    times = numpy.array([0.0, 1e-9])
    found = convergence.edges(times, numpy.array([0.0, 1.0]), numpy.array([1.8, 1.6]))
    assert found[0][0] == pytest.approx(0.9 / 1.1 * 1e-9)
    assert found[0][1] == 1


def test_compare_gives_the_worst_offset_in_either_order():
    reference = {"v(clk)": [(1e-6, 1), (2e-6, -1)], "v(data)": [(3e-6, 1)]}
    candidate = {"v(clk)": [(1e-6 + 20e-12, 1), (2e-6 - 40e-12, -1)], "v(data)": [(3e-6 + 10e-12, 1)]}
    same, worst = convergence.compare(reference, candidate)
    assert same and worst == pytest.approx(40e-12)
    same, worst = convergence.compare(candidate, reference)
    assert same and worst == pytest.approx(40e-12)


def test_compare_rejects_a_lost_or_inverted_edge():
    reference = {"v(clk)": [(1e-6, 1), (2e-6, -1)]}
    assert not convergence.compare(reference, {"v(clk)": [(1e-6, 1)]})[0]
    assert not convergence.compare(reference, {"v(clk)": [(1e-6, -1), (2e-6, 1)]})[0]


def test_frame_timing_of_a_known_register():
    times = numpy.linspace(0.0, 10e-6, 100001)
    clock = square(times, [2e-6, 4e-6, 6e-6], 1e-6)
    data = square(times, [2.5e-6], 2.7e-6)
    record = {"time": times, "v(vdd)": numpy.full(times.size, RAIL), "v(clk)": clock, "v(xpkt.n1)": data}
    flops = [{"clock": "clk", "d": "v(xpkt.n1)", "q": "v(data)", "name": "data"}]
    timing = convergence.frame_timing(record, flops)
    assert timing["rises"] == 3
    assert timing["setup"][0] == pytest.approx(0.8e-6, abs=1e-9)
    assert timing["hold"][0] == pytest.approx(0.5e-6, abs=1e-9)
    assert timing["high"] == pytest.approx(1e-6, abs=1e-9)
    assert timing["low"] == pytest.approx(1e-6, abs=1e-9)


# ----------------------------------------------------------------------------
# Decks and Liberty
# ----------------------------------------------------------------------------

DECK = """* run at tt
.option seed=1 method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16
.subckt packetizer clk d q vdd vss
X1 clk d vdd vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
X2 clk q vdd vss vss vdd vdd inner sky130_fd_sc_hd__dfrtp_1
.ends
Xpkt clk din data vdd 0 packetizer
.save v(clk)
.control
wrdata packet_path.txt v(clk)
rusage
.endc
"""


def test_rewrite_swaps_options_and_probes():
    flops = convergence.packetizer_probes(DECK)
    assert [flop["q"] for flop in flops] == ["v(data)", "v(xpkt.inner)"]
    assert [flop["d"] for flop in flops] == ["v(din)", "v(data)"]
    text = convergence.rewrite(DECK, "method=trap reltol=1e-3", ["v(clk)", "v(xpkt.inner)"])
    assert ".option seed=1 method=trap reltol=1e-3\n" in text
    assert ".save v(clk) v(xpkt.inner)\n" in text
    assert "wrdata packet_path.txt v(clk) v(xpkt.inner)\n" in text
    assert "rusage all\n" in text


def test_rewrite_takes_a_deck_that_prints_full_rusage():
    text = convergence.rewrite(DECK.replace("rusage\n", "rusage all\n"), "reltol=1e-3", ["v(clk)"])
    assert text.count("rusage all\n") == 1


def test_rewrite_refuses_a_deck_without_its_lines():
    with pytest.raises(convergence.StudyError):
        convergence.rewrite(DECK.replace("rusage\n", ""), "reltol=1e-3", ["v(clk)"])
    with pytest.raises(convergence.StudyError):
        convergence.rewrite(DECK.replace(".option seed=1", ".option"), "reltol=1e-3", ["v(clk)"])


def test_garbled_liberty_fails(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text('cell ("sky130_fd_sc_hd__dfrtp_1") { pin ("D") { } }\ncell ("other") { }\n')
    with pytest.raises(convergence.StudyError):
        convergence.liberty_constraints(library)
    library.write_text('cell ("sky130_fd_sc_hd__dfrtp_2") { }\n')
    with pytest.raises(convergence.StudyError):
        convergence.liberty_constraints(library)


def test_chgtol_default_is_ngspice_own():
    assert convergence.chgtol("method=gear reltol=1e-4") == 1e-14
    assert convergence.chgtol("chgtol=1e-17 reltol=1e-5") == 1e-17


def test_clock_relative_takes_out_the_ring_phase():
    reference = {"v(clk)": [(1e-6, 1), (1.5e-6, -1), (2e-6, 1)], "v(data)": [(1e-6 + 300e-12, 1), (2e-6 + 300e-12, -1)]}
    candidate = {"v(clk)": [(1e-6, 1), (1.5e-6, -1), (2e-6 - 1e-9, 1)],
                 "v(data)": [(1e-6 + 310e-12, 1), (2e-6 - 1e-9 + 280e-12, -1)]}
    logic, period = convergence.clock_relative(reference, candidate)
    assert logic == pytest.approx(20e-12)
    assert period == pytest.approx(1e-9 / 1e-6)
    assert convergence.compare(reference, candidate)[1] == pytest.approx(1e-9 - 280e-12 + 300e-12)
