import pytest

from best_tail import supply_report
from best_tail.supply_report import BENCHES, FIGURES, ReportError, includes, report_text


def figures(**changes):
    values = {name: 1.0 for name in FIGURES}
    values.update(vectors=64, ripple_db=-36.5, i_mean_ua=11.38, kit_i_mean_ua=3.57, mean_step_pct=5.01, kit_mean_step_pct=258.0)
    values.update(changes)
    return values


def test_missing_extracted_netlist_fails(tmp_path):
    (tmp_path / "mcml_buf_x1.spice").write_text("")
    with pytest.raises(ReportError, match="mcml_bias.spice"):
        includes(tmp_path)


def test_short_sequence_fails(monkeypatch, tmp_path):
    class Session:
        def __init__(self, values):
            self.figures = [values]

    monkeypatch.setattr(supply_report, "includes", lambda extracted, cell: [])
    monkeypatch.setattr(supply_report, "run_corners", lambda *args: {"tt": Session(figures()), "ss": Session(figures(vectors=63))})
    with pytest.raises(ReportError, match="mcml_buf_x1 ss: 63 vectors, expected 64"):
        supply_report.measure(tmp_path, tmp_path, 1)


def test_report_names_its_command_and_both_cells():
    text = report_text({BENCHES[0]: {"tt": figures()}}, "python -m best_tail.supply_report")
    assert "Written by `python -m best_tail.supply_report`" in text
    assert "| tt | mcml_buf_x1 | 11.38 |" in text and "| tt | sg13g2_buf_1 | 3.57 |" in text
    assert "| tt | -36.5 |" in text
