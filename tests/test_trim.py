# ----------------------------------------------------------------------------
# test_trim.py   Trim search on synthetic gain tables
# ----------------------------------------------------------------------------

import pytest

from piatik import trim


def table(untrimmed, step=0.03):
    return {code: untrimmed / (1 + step * (code - trim.RESET_CODE)) for code in trim.CODES}


def run(gains):
    tried = []

    def gain_at(code):
        tried.append(code)
        return gains[code]

    best, seen = trim.search(gain_at, gains[trim.RESET_CODE])
    return best, seen, tried


@pytest.mark.parametrize("untrimmed", [5.76, 6.4, 7.0, 7.6, 8.32])
def test_nearest_code_found(untrimmed):
    gains = table(untrimmed)
    best, _, _ = run(gains)
    nearest = min(trim.CODES, key=lambda code: abs(gains[code] - trim.TARGET))
    assert best == nearest


def test_prediction_off_walks_to_the_nearest():
    # a part whose step is half the assumed one needs a walk of several codes
    gains = table(8.0, step=0.015)
    best, _, tried = run(gains)
    nearest = min(trim.CODES, key=lambda code: abs(gains[code] - trim.TARGET))
    assert best == nearest
    assert len(tried) > 2


def test_walk_down_from_a_low_gain():
    gains = table(6.0, step=0.02)
    best, _, tried = run(gains)
    nearest = min(trim.CODES, key=lambda code: abs(gains[code] - trim.TARGET))
    assert best == nearest
    assert tried == sorted(tried, reverse=True)


def test_range_end_stops_the_walk():
    gains = table(12.0)
    best, _, _ = run(gains)
    assert best == trim.CODES[-1]
    gains = table(4.0)
    best, _, _ = run(gains)
    assert best == trim.CODES[0]


def test_only_neighbours_are_tried():
    gains = table(7.3)
    _, _, tried = run(gains)
    assert len(tried) <= 3


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(trim.ModelError):
        trim.header_at(header, tmp_path, 27, 1.8)
    with pytest.raises(trim.ModelError):
        trim.corner_conditions(header)


def test_header_conditions_replaced(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=3\n.temp 70\n.param vdd=1.98\n")
    assert trim.corner_conditions(header) == (70.0, 1.98)
    written = trim.header_at(header, tmp_path, 27, 1.8)
    assert trim.corner_conditions(written) == (27.0, 1.8)
    assert ".option seed=3" in written.read_text()


def write_runs(spec, search, macro):
    (spec / "trim" / "tt").mkdir(parents=True)
    (spec / "trim" / "tt" / "command.log").write_text(search)
    folder = spec / "convert" / f"tt_code_{trim.MACRO_CODE:.1f}_frame_1.0_isense_3e-09"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(macro)


def test_macro_within_two_percent_of_the_search(tmp_path):
    write_runs(tmp_path, "gain_code9_khz_per_na = 6.8676\n", "gain_khz_per_na = 6.95\n")
    assert trim.compare(tmp_path)
    write_runs(tmp_path / "far", "gain_code9_khz_per_na = 6.8676\n", "gain_khz_per_na = 7.1\n")
    assert not trim.compare(tmp_path / "far")


def test_compare_without_the_code_fails(tmp_path):
    write_runs(tmp_path, "gain_code8_khz_per_na = 7.04\n", "gain_khz_per_na = 6.95\n")
    with pytest.raises(trim.ModelError):
        trim.compare(tmp_path)
    assert trim.main(["trim", "compare", str(tmp_path / "missing")]) == 1
