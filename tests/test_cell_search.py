import pytest

from best_tail import cell_search
from best_tail.cell_search import CellSearch, CellSearchError, Pairs, check_counts, move, plan_counts, read_unit, sizing_text
from best_tail.search import LENGTHS_UM, WIDTHS_UM


class Quiet:
    def log(self, text):
        pass


def search_with(thresholds, lengths):
    # A point passes where its upper W reaches the threshold of its upper L and its lower W that of its lower L
    finder = CellSearch("mcml_and2_x1", Quiet(), None, None, (), (), lengths=lengths)

    def judge(candidates, stop_early=True):
        records = []
        for pairs in candidates:
            upper, lower = thresholds[pairs.upper[1]]
            reasons = [] if pairs.upper[0] >= upper and pairs.lower[0] >= lower else ["av of A 1.3 under 1.4 at sf"]
            records.append({"pairs": pairs, "dc": {}, "reasons": reasons})
        return records

    finder.judge_dc = judge
    return finder


@pytest.mark.parametrize("lengths", [(0.26, 0.52), (0.52, 0.26)])
def test_the_least_passing_upper_then_lower_w_is_kept_in_either_order(lengths):
    thresholds = {0.26: (1.34, 0.82), 0.52: (1.86, 1.015)}
    survivors, nearest = search_with(thresholds, lengths).dc_stage()
    assert not nearest
    found = sorted((record["pairs"].upper, record["pairs"].lower) for record in survivors)
    assert found == sorted((((thresholds[upper][0], upper), (thresholds[upper][1], lower))) for upper in lengths for lower in lengths)


def test_no_passing_pair_sends_the_widest_on_as_nearest_misses(monkeypatch):
    finder = search_with({0.26: (9.0, 9.0)}, (0.26,))
    monkeypatch.setattr(cell_search, "shortfall", lambda figures, rows: 0.0)
    records, nearest = finder.dc_stage()
    assert nearest and [record["pairs"] for record in records] == [Pairs((WIDTHS_UM[-1], 0.26), (WIDTHS_UM[-1], 0.26))]
    assert finder.rows[0]["stage"] == "dc" and "av of A" in finder.rows[0]["reason"]


def test_the_full_plan_fits_its_caps_and_one_point_past_stops():
    counts = plan_counts()
    assert counts == {"dc": 7 * 7 * 2 * 5, "transient": 49, "drawn": 8, "resize": 3}
    check_counts(counts)
    past = dict(counts, dc=cell_search.DC_CAP + 1)
    with pytest.raises(CellSearchError, match=f"the dc stage plans {cell_search.DC_CAP + 1} points, past its cap of {cell_search.DC_CAP}"):
        check_counts(past)
    with pytest.raises(CellSearchError, match="9 points, past its cap of 8"):
        check_counts(dict(counts, drawn=9))


def test_moves_widen_the_upper_then_the_lower_pair():
    pairs = Pairs((0.69, 0.26), (1.99, 0.26))
    assert move("upper W", pairs, WIDTHS_UM) == Pairs((0.755, 0.26), (1.99, 0.26))
    assert move("lower W", pairs, WIDTHS_UM) is None
    assert move("upper W", pairs, WIDTHS_UM, fits=lambda moved: moved.upper[0] > 0.8) == Pairs((0.82, 0.26), (1.99, 0.26))


def test_the_sizing_file_holds_both_pairs():
    text = sizing_text(Pairs((1.34, 0.26), (0.82, 0.39)), "python -m best_tail.cell_search mcml_and2_x1")
    assert text.startswith("drive = 1  # python -m best_tail.cell_search mcml_and2_x1\n")
    assert "[pair]\nw_um = 1.34\nl_um = 0.26\n" in text and "[lower]\nw_um = 0.82\nl_um = 0.39\n" in text


def test_the_committed_unit_is_a_grid_point(root):
    unit = read_unit(root)
    assert unit.current_ua == pytest.approx(11.3137, abs=1e-4) and unit.pair == (1.86, 0.26)


@pytest.mark.parametrize("text, message", [("current_ua = 11.0\n[tail]\nw_um = 0.3\nl_um = 0.52\n[load]\nw_um = 0.95\nl_um = 0.52\n", "no point of the grid"),
                                           ("current_ua = = 11\n", "cannot read")])
def test_a_unit_off_the_grid_or_garbled_fails(root, tmp_path, text, message):
    (tmp_path / "cells" / "mcml_bias").mkdir(parents=True)
    (tmp_path / "cells" / "unit.toml").write_text(text)
    (tmp_path / "cells" / "mcml_bias" / "sizing.toml").write_text((root / "cells" / "mcml_bias" / "sizing.toml").read_text())
    with pytest.raises(CellSearchError, match=message):
        read_unit(tmp_path)
