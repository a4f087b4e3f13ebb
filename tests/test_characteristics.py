# ----------------------------------------------------------------------------
# test_characteristics.py   Datasheet table from a run's figures
# ----------------------------------------------------------------------------

import pytest

from piatik import characteristics

CONFIGURATION = """
[[spec]]
name   = "gain"
figure = "convert.gain_khz_per_na"
min    = 5.25
max    = 8.75
unit   = "kHz/nA"

[[spec]]
name   = "agreement"
figure = "model.gain_error_pct"
max    = 3
"""


def run(tmp_path, values):
    (tmp_path / "config.toml").write_text(CONFIGURATION)
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return characteristics.table(tmp_path / "config.toml", spec).splitlines()


@pytest.mark.parametrize("order", [(6.1, 7.2), (7.2, 6.1)])
def test_range_over_cases_in_either_order(tmp_path, order):
    values = "".join(f"gain,ss vdd={index},{value},kHz/nA,schematic\n" for index, value in enumerate(order))
    lines = run(tmp_path, values)
    assert "| 6.1 to 7.2 |" in lines[2]
    assert lines[2].startswith("| gain | 5.25 to 8.75 | kHz/nA |  | 6.1 to 7.2 |  |")


def test_model_row_and_unmeasured_row(tmp_path):
    lines = run(tmp_path, "agreement,tt,0.62,%,schematic\nagreement,ff,0.37,%,schematic\n")
    assert lines[2].endswith("| not measured |  |  | schematic, core, ring and modulator extracted |")
    assert lines[3] == "| agreement | at most 3 |  | 0.62 |  | 0.37 | model |"


def test_missing_figures_fail(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIGURATION)
    with pytest.raises(FileNotFoundError):
        characteristics.table(tmp_path / "config.toml", tmp_path / "nowhere")


def test_document_needs_its_markers(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("# Sheet\n")
    with pytest.raises(ValueError):
        characteristics.insert(document, "| table |")
    document.write_text(f"# Sheet\n{characteristics.BEGIN}\nold\n{characteristics.END}\nafter\n")
    characteristics.insert(document, "new")
    assert document.read_text() == f"# Sheet\n{characteristics.BEGIN}\nnew\n{characteristics.END}\nafter\n"
