# ----------------------------------------------------------------------------
# test_model.py   Model parameters and the real-number model's period
# ----------------------------------------------------------------------------

import pytest

from piatik import model


def levels(values, rst=0.0, vbn=0.55):
    return [{"level_v": level, "c_ff": value, "rst_v": rst, "vbn_v": vbn} for level, value in values]


# ----------------------------------------------------------------------------
# Capacitance over the ramp
# ----------------------------------------------------------------------------

def test_constant_capacitance():
    points = levels([(0.0, 200.0), (0.3, 200.0), (0.6, 200.0)])
    assert model.ramp_capacitance(points, 0.0, 0.6) == pytest.approx(200e-15, rel=1e-9)


def test_linear_capacitance_is_its_mean():
    # C = 300 fF - 200 fF/V * v, mean over 0.1 to 0.5 V is C(0.3 V) = 240 fF
    points = levels([(0.0, 300.0), (0.6, 180.0)])
    assert model.ramp_capacitance(points, 0.1, 0.5) == pytest.approx(240e-15, rel=1e-6)


def test_capacitance_held_beyond_the_last_level():
    points = levels([(0.0, 250.0), (0.5, 200.0)])
    assert model.ramp_capacitance(points, 0.5, 0.6) == pytest.approx(200e-15, rel=1e-9)


@pytest.mark.parametrize("rst, vbn", [(1.8, 0.55), (0.0, 0.0)])
def test_capacitance_refused_with_reset_on_or_bias_off(rst, vbn):
    points = levels([(0.0, 200.0), (0.6, 200.0)], rst=rst, vbn=vbn)
    with pytest.raises(model.ModelError):
        model.ramp_capacitance(points, 0.0, 0.6)


# ----------------------------------------------------------------------------
# Model period against its own equation
# ----------------------------------------------------------------------------

PARAMETERS = {
    "CAPACITANCE": 229e-15, "TRIM_STEP": 6.0e-15, "START_LEVEL": -4.4e-3, "TRIP_LEVEL": 0.5975, "HYSTERESIS": 12.2e-3,
    "SLOPE_SLOW": 4.36e3, "SLOPE_FAST": 2.18e4, "DELAY_SLOW": 1.23e-6, "DELAY_FAST": 0.80e-6,
    "FALL_DELAY": 135e-9, "ONESHOT_DELAY": 0.5e-9, "EXTENSION": 386e-9, "LEAKAGE": 0.63e-12,
    "PERIOD": 1.05e-6, "FIRST_EDGE": 0.47e-6,
}


def expected_period(current, p, code=8):
    capacitance = p["CAPACITANCE"] + (code - 8) * p["TRIM_STEP"]
    slope = (current - p["LEAKAGE"]) / capacitance
    b = (p["DELAY_SLOW"] - p["DELAY_FAST"]) / (1 / p["SLOPE_SLOW"] - 1 / p["SLOPE_FAST"])
    a = p["DELAY_FAST"] - b / p["SLOPE_FAST"]
    return ((p["TRIP_LEVEL"] - p["START_LEVEL"]) / slope + a + b / slope
            + p["ONESHOT_DELAY"] + p["FALL_DELAY"] + p["EXTENSION"])


def test_model_period_follows_its_equation(tmp_path):
    model.write_parameters(PARAMETERS, tmp_path / "model_parameters.svh")
    currents = [1e-9, 3e-9, 5e-9]
    points = model.run_model(tmp_path, currents)
    for current, (_, period_us, _) in zip(currents, points):
        assert period_us * 1e-6 == pytest.approx(expected_period(current, PARAMETERS), rel=1e-6)


@pytest.mark.parametrize("code", [0, 4, 12, 15])
def test_trimmed_period_follows_its_equation(tmp_path, code):
    model.write_parameters(PARAMETERS, tmp_path / "model_parameters.svh")
    (_, period_us, _), = model.run_model(tmp_path, [3e-9], code)
    assert period_us * 1e-6 == pytest.approx(expected_period(3e-9, PARAMETERS, code), rel=1e-6)


def test_code_outside_the_trim_range_fails(tmp_path):
    model.write_parameters(PARAMETERS, tmp_path / "model_parameters.svh")
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, [3e-9], 16)


def test_model_without_parameters_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, [3e-9])


def test_given_parameter_replaces_the_deck_default():
    assert model.given_default(".param code = 8", {"code": 4})
    assert model.given_default(".PARAM Code=8", {"code": 4})
    assert not model.given_default(".param bit3 = {floor(code / 8)}", {"code": 4})
    assert not model.given_default(".param code = 8", {})


def test_composed_deck_keeps_the_given_code_only(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "decks" / "trimmed.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.param code = 8\n.param bit0 = {code - 2 * floor(code / 2)}\n.end\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* empty\n")
    lines = model.compose(deck, tmp_path, tmp_path / "header.spice", netlist, {"code": 4}).read_text()
    assert ".param code = 4" in lines.splitlines()
    assert ".param code = 8" not in lines
    assert ".param bit0 = {code - 2 * floor(code / 2)}" in lines


def test_probe_named_as_the_flat_netlist_names_it():
    netlist = "X3 isense xtrim_bottom1 sky130_fd_pr__cap_mim_m3_1 l=1.75 w=1.75\n"
    text = "Ecopy drain 0 xdut.xtrim.bottom1 0 1\n.save v(xdut.xtrim.bottom1)\n"
    assert model.flat_probes(text, netlist) == "Ecopy drain 0 xdut.xtrim_bottom1 0 1\n.save v(xdut.xtrim_bottom1)\n"


def test_probe_kept_where_the_netlist_is_hierarchical():
    netlist = ".subckt trim vint trim3 trim2 trim1 trim0 vss\nXU1 vint bottom1 sky130_fd_pr__cap_mim_m3_1\n"
    text = "meas tran low min v(xdut.xtrim.bottom1)\n"
    assert model.flat_probes(text, netlist) == text
