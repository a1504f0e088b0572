import shutil

import pytest

from best_tail.sticks import BIAS_RAILS, HEIGHT_UM, SITE_UM, WELL_BOTTOM_UM, StickError, apply_sizes, build, load, parse

GARBLED = [
    ("sticks_unknown_keyword.stick", 3, "unknown keyword 'wire'"),
    ("sticks_gate_at_edge.stick", 4, "needs a diffusion contact on each side"),
    # the contact is on the gate's left and a gap on its right, inside the row
    ("sticks_gate_right_gap.stick", 4, "column 1: gate of MA needs a diffusion contact on each side"),
    ("sticks_strap_wrong_net.stick", 8, "strap Y ends on low.0, which is X"),
    ("sticks_kind_mismatch.stick", 4, "pmos device MP in nmos row low"),
    ("sticks_bar_crosses.stick", 7, "bar A crosses the gate of MB"),
    ("sticks_two_contacts.stick", 4, "two contacts with no gate between"),
    ("sticks_pin_wrong_net.stick", 5, "pin Y is placed on low.2, which is X"),
    ("sticks_bad_number.stick", 3, "row top 'one' is not a number"),
    ("sticks_bias_no_tie.stick", 5, "bar VRFN needs a tie column"),
    ("sticks_row_pads_wrong.stick", 3, "expected 'row NAME nmos|pmos BOTTOM TOP pads=above|below'"),
    ("sticks_row_field_missing.stick", 3, "expected 'row NAME nmos|pmos BOTTOM TOP pads=above|below'"),
    ("sticks_row_band_at_zero.stick", 3, "row band 0.0 to 1.5 um is not inside the cell"),
    ("sticks_row_band_at_height.stick", 3, "row band 3.7 to 5.04 um is not inside the cell"),
    ("sticks_bar_not_tie.stick", 5, "expected 'bar ROW NET [tie=COLUMN]'"),
    ("sticks_bar_four_fields.stick", 5, "expected 'bar ROW NET [tie=COLUMN]'"),
    ("sticks_tie_without_bar.stick", 7, "column 4: tie with no bar"),
    ("sticks_strap_diagonal.stick", 9, "a Metal1 strap must stay in one column or one row"),
    ("sticks_tap_not_rail.stick", 6, "tap X is not a rail"),
    ("sticks_tap_wrong_net.stick", 6, "tap VRFN is placed on low.0, which is VSS"),
    ("sticks_m3_column.stick", 8, "a Metal3 strap runs along a row at y=UM, not in one column"),
    ("sticks_res_strap_off_grid.stick", 6, "strap y=3.9025 is off the 0.005 um grid"),
]


@pytest.mark.parametrize("name,line,reason", GARBLED)
def test_garbled_stick_stops_with_file_line_and_reason(cases, name, line, reason):
    with pytest.raises(StickError) as caught:
        parse(cases / name)
    assert caught.value.line == line
    assert reason in caught.value.reason
    assert f"{name}:{line}:" in str(caught.value)


def sized(cases, name, sizing="sticks_sizing.toml"):
    return apply_sizes(parse(cases / name), cases / "sticks_unit.toml", cases / sizing)


def test_missing_size_names_the_device(cases):
    with pytest.raises(StickError, match="size nope of device MA is in no sizing file") as caught:
        sized(cases, "sticks_missing_size.stick")
    assert caught.value.line == 2


@pytest.mark.parametrize("sizing", ["sticks_sizing_zero_l.toml", "sticks_sizing_zero_w.toml"])
def test_size_with_a_zero_side_is_refused(cases, sizing):
    with pytest.raises(StickError) as caught:
        sized(cases, "sticks_good.stick", sizing)
    assert caught.value.line == 3
    assert caught.value.reason == f"size pair in {cases / sizing} is not positive"
    assert "sticks_good.stick:3:" in str(caught.value)


def test_missing_sizing_file_fails(cases, tmp_path):
    with pytest.raises(StickError, match="cannot read sizing file"):
        apply_sizes(parse(cases / "sticks_good.stick"), cases / "sticks_unit.toml", tmp_path / "absent.toml")


def test_split_net_is_refused(cases):
    with pytest.raises(StickError, match="net X is in 2 pieces"):
        sized(cases, "sticks_split_net.stick")


def test_narrow_device_is_not_folded(cases):
    stick = sized(cases, "sticks_good.stick")
    assert stick.fold == 1
    assert stick.devices["MA"].ng == 1
    assert stick.devices["MA"].w_um == pytest.approx(0.82)


def test_wide_device_is_folded_into_fingers(cases):
    stick = sized(cases, "sticks_fold.stick", "sticks_sizing_wide.toml")
    assert stick.fold == 2
    assert stick.devices["MA"].ng == 2
    assert stick.rows["low"].tokens == ["VSS", "MA", "VSS", "MA", "VSS"]


def test_device_just_inside_its_band_is_not_folded(cases, tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("drive = 1\n[pair]\nw_um = 1.02\nl_um = 0.26\n")
    stick = apply_sizes(parse(cases / "sticks_fold.stick"), cases / "sticks_unit.toml", sizing)
    assert stick.fold == 1
    sizing.write_text("drive = 1\n[pair]\nw_um = 1.03\nl_um = 0.26\n")
    stick = apply_sizes(parse(cases / "sticks_fold.stick"), cases / "sticks_unit.toml", sizing)
    assert stick.fold == 2


def test_folding_that_splits_a_net_is_refused(cases):
    with pytest.raises(StickError, match="is in 2 pieces after folding by 2"):
        sized(cases, "sticks_good.stick", "sticks_sizing_wide.toml")


def test_buffer_devices_follow_the_sizing_files(root):
    stick = load(root, "mcml_buf_x1")
    assert {name: device.ng for name, device in stick.devices.items()} == {"MT": 1, "M1": 2, "M2": 2, "MP1": 2, "MP2": 2}


def test_failed_build_leaves_nothing_behind(root, cases, tmp_path):
    project = tmp_path / "project"
    (project / "cells" / "bad").mkdir(parents=True)
    shutil.copy(cases / "sticks_unit.toml", project / "cells" / "unit.toml")
    shutil.copy(cases / "sticks_unknown_keyword.stick", project / "cells" / "bad" / "bad.stick")
    out = tmp_path / "gds"
    out.mkdir()
    (out / "bad.gds").write_text("stale")
    with pytest.raises(StickError):
        build(project, "bad", out)
    assert list(out.iterdir()) == []


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    import klayout.db as db
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    out = tmp_path_factory.mktemp("gds")
    path, sites = build(root, "mcml_buf_x1", out)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell(), sites


def region(layout, cell, layer, datatype):
    import klayout.db as db

    return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()


def test_buffer_is_whole_sites_on_the_template(buffer):
    layout, cell, sites = buffer
    box = region(layout, cell, 189, 4).bbox()
    assert box.left == 0 and box.bottom == 0
    assert box.width() == round(sites * SITE_UM * 1000)
    assert box.height() == round(HEIGHT_UM * 1000)


def test_wells_and_rails_run_the_whole_width(buffer):
    layout, cell, sites = buffer
    width = round(sites * SITE_UM * 1000)
    well = region(layout, cell, 31, 0).bbox()
    assert well.left <= 0 and well.right >= width
    assert well.bottom == round(WELL_BOTTOM_UM * 1000) and well.top > round(HEIGHT_UM * 1000)
    rails = region(layout, cell, 30, 0)
    for y in BIAS_RAILS.values():
        centre = round(y * 1000)
        hits = [p.bbox() for p in rails.each() if p.bbox().bottom < centre < p.bbox().top]
        assert len(hits) == 1 and hits[0].left == 0 and hits[0].right == width


def test_signal_pins_sit_on_site_centres(buffer):
    layout, cell, _ = buffer
    pins = {}
    for shape in cell.shapes(layout.layer(8, 25)).each():
        if shape.is_text():
            pins[shape.text_string] = shape.text_pos.x
    assert set(pins) >= {"A", "A_N", "Y", "Y_N"}
    for name in ("A", "A_N", "Y", "Y_N"):
        assert (pins[name] - 240) % 480 == 0, name


@pytest.mark.parametrize("name", ["stick_fold_tie_inside.stick", "stick_fold_tie_beside.stick"])
def test_folding_a_cell_with_a_tie_is_refused(cases, name):
    with pytest.raises(StickError) as caught:
        sized(cases, name)
    assert caught.value.line == 0
    assert "needs folding by 2, but a tie column would land inside the row" in caught.value.reason


@pytest.mark.parametrize("name", ["stick_fold_tie_inside.stick", "stick_fold_tie_beside.stick"])
def test_cell_with_a_tie_inside_is_taken_while_it_needs_no_fold(cases, name):
    stick = apply_sizes(parse(cases / name), cases / "stick_fold_unit_inside.toml", cases / "sticks_sizing.toml")
    assert stick.fold == 1


# FOLDING WITH A TIE COLUMN

def terminals(stick):
    nets = {}
    for row in stick.rows.values():
        for column, token in enumerate(row.tokens):
            if token in stick.devices:
                nets.setdefault(token, {stick.devices[token].gate}).update({row.tokens[column - 1], row.tokens[column + 1]})
    return nets


def assert_one_tie_at_the_end(stick):
    for (row_name, net), (tie, _) in stick.bars.items():
        tokens = stick.rows[row_name].tokens
        if net in BIAS_RAILS:
            assert tie == len(tokens) - 1, net
            assert tokens.count("tie") == 1, net


# Listed in signoff/pending as plan:test:buffer_fold
@pytest.mark.xfail(strict=True, reason="the buffer's stick puts A's gates on both sides of A_N's once mirrored, so bar A would cross M2")
def test_buffer_folds_with_its_tie_column_at_the_end(root, cases):
    path = root / "cells" / "mcml_buf_x1" / "mcml_buf_x1.stick"
    stick = apply_sizes(parse(path), cases / "stick_fold_buffer_unit.toml", root / "cells" / "mcml_buf_x1" / "sizing.toml")
    assert stick.fold == 2
    assert_one_tie_at_the_end(stick)
    assert terminals(stick) == terminals(parse(path))
    assert {net: point for net, (point, _) in stick.pins.items()} == {net: point for net, (point, _) in parse(path).pins.items()}


def test_tie_column_stays_once_after_the_last_copy(cases):
    stick = apply_sizes(parse(cases / "stick_fold_tie_end.stick"), cases / "stick_fold_unit.toml", cases / "stick_fold_sizing.toml")
    assert stick.fold == 2
    assert {name: row.tokens for name, row in stick.rows.items()} == {
        "load": ["VDD", "MP", "Y", "MP", "VDD", "tie"],
        "pair": ["VSS", "MN", "Y", "MN", "VSS", "."],
        "tail": ["VSS", "MT", "Y", "MT", "VSS", "tie"],
    }
    assert_one_tie_at_the_end(stick)
    assert terminals(stick) == terminals(parse(cases / "stick_fold_tie_end.stick"))
    assert {net: point for net, (point, _) in stick.pins.items()} == {"A": ("pair", 1), "Y": ("pair", 2)}
    assert [strap.ends for strap in stick.straps] == [(("tail", 2), ("pair", 2)), (("pair", 2), ("load", 2))]
    assert {device.name: device.ng for device in stick.devices.values()} == {"MT": 2, "MN": 2, "MP": 2}


def test_folded_ties_reach_their_rails_right_of_every_gate(cases, tmp_path):
    import klayout.db as db
    from best_tail.sticks import draw

    stick = apply_sizes(parse(cases / "stick_fold_tie_end.stick"), cases / "stick_fold_unit.toml", cases / "stick_fold_sizing.toml")
    drawing, _ = draw(stick)
    path = tmp_path / "fold.gds"
    drawing.write("fold_tie_end", path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    via2 = [box.bbox() for box in region(layout, cell, 29, 0).each()]
    assert sorted(box.center().y for box in via2) == [round(BIAS_RAILS["VRFN"] * 1000), round(BIAS_RAILS["VRFP"] * 1000)]
    assert via2[0].center().x == via2[1].center().x
    gates = region(layout, cell, 5, 0) & region(layout, cell, 1, 0)
    assert gates.count() == 6
    assert gates.bbox().right < via2[0].left


@pytest.mark.parametrize("unit,fold", [
    ("stick_fold_unit_inside.toml", 1),
    ("stick_fold_unit_tail_past.toml", 2),
    ("stick_fold_unit_load_past.toml", 2),
])
def test_tie_cell_folds_only_past_its_band(cases, unit, fold):
    stick = apply_sizes(parse(cases / "stick_fold_tie_end.stick"), cases / unit, cases / "stick_fold_sizing.toml")
    assert stick.fold == fold
    assert len(stick.rows["tail"].tokens) == 2 * fold + 2
    assert_one_tie_at_the_end(stick)


def test_bar_that_folding_runs_across_another_gate_is_refused(cases):
    with pytest.raises(StickError) as caught:
        sized(cases, "stick_fold_bar_crosses.stick", "sticks_sizing_wide.toml")
    assert caught.value.line == 10
    assert caught.value.reason == "bar A crosses the gate of MB at column 3 after folding by 2"
    assert sized(cases, "stick_fold_bar_crosses.stick").fold == 1


def test_strap_to_the_shared_column_is_kept_in_every_copy(cases):
    stick = sized(cases, "stick_fold_strap_end.stick", "stick_fold_sizing_wide.toml")
    assert stick.fold == 2
    assert [strap.ends for strap in stick.straps] == [(("low", 0), ("low", 4)), (("low", 8), ("low", 4))]


def test_bias_gate_with_only_a_pad_is_refused(cases):
    with pytest.raises(StickError, match=r"net VRFN is in 2 pieces \(low.1, rail\)"):
        sized(cases, "sticks_bias_pad.stick")


# RESISTOR SEGMENTS

RESISTOR_GARBLED = [
    ("sticks_res_in_nmos_row.stick", 4, "column 1: rppd device R1 in nmos row low"),
    ("sticks_res_nmos_in_res_row.stick", 4, "column 0: nmos device MA in rppd row res"),
    ("sticks_res_contact_in_row.stick", 4, "column 1: rppd row res takes resistor names and '.', not 'X'"),
    ("sticks_res_device_fields.stick", 2, "expected 'device NAME rppd SIZE plus=NET minus=NET'"),
    ("sticks_res_same_heads.stick", 2, "resistor R1 has both heads on A"),
    ("sticks_res_row_pads.stick", 3, "expected 'row NAME rppd BOTTOM TOP'"),
    ("sticks_res_shared_column.stick", 7, "column 2: resistor R1 shares its column with low.2"),
    ("sticks_res_two_columns.stick", 4, "resistor R1 is in 2 columns"),
    ("sticks_res_strap_wrong_head.stick", 7, "strap A ends on res.1, whose heads are B and X"),
    ("sticks_res_pin_wrong_head.stick", 7, "pin C is placed on res.0, whose heads are A and X"),
    ("sticks_res_strap_across_sides.stick", 6, "a strap along a row needs y=UM, unless it joins two heads on one side"),
    ("sticks_res_strap_no_y.stick", 8, "a strap between two rows and two columns needs y=UM"),
    ("sticks_res_bar_crosses.stick", 9, "bar G crosses resistor R1 at column 3"),
    ("sticks_res_bad_number.stick", 3, "row top 'four' is not a number"),
]


@pytest.mark.parametrize("name,line,reason", RESISTOR_GARBLED)
def test_garbled_resistor_stick_stops_with_file_line_and_reason(cases, name, line, reason):
    with pytest.raises(StickError) as caught:
        parse(cases / name)
    assert caught.value.line == line
    assert reason in caught.value.reason
    assert f"{name}:{line}:" in str(caught.value)


def resistors(cases, name):
    return sized(cases, name, "sticks_res_sizing.toml")


@pytest.mark.parametrize("name,line,reason", [
    ("sticks_res_missing_size.stick", 2, "size nope of device R1 is in no sizing file"),
    ("sticks_res_narrow.stick", 2, "resistor R1 is 0.495 um wide, under the 0.5 um of Rppd_a"),
    ("sticks_res_stub.stick", 2, "resistor R1 is 0.495 um long, under the 0.5 um of Rppd_e"),
    ("sticks_res_band_short.stick", 3, "segment R1 needs 3.86 um for its body and heads, row res is 3.855 um"),
    ("sticks_res_band_low.stick", 3, "rppd row band 0.665 to 4.6 um must lie within 0.67 to 4.66 um"),
    ("sticks_res_band_high.stick", 3, "rppd row band 0.7 to 4.665 um must lie within 0.67 to 4.66 um"),
    ("sticks_res_mixed_lengths.stick", 5, "strip at columns 0 to 1 mixes segment lengths [2.5, 3.0]"),
    ("sticks_res_mixed_lengths_swapped.stick", 5, "strip at columns 0 to 1 mixes segment lengths [2.5, 3.0]"),
    ("sticks_res_fold.stick", 0, "needs folding by 2, but resistor row res cannot fold"),
])
def test_resistor_that_does_not_fit_is_refused(cases, name, line, reason):
    with pytest.raises(StickError) as caught:
        resistors(cases, name)
    assert caught.value.line == line
    assert reason in caught.value.reason


def test_segment_that_just_fits_its_band_is_taken(cases):
    stick = resistors(cases, "sticks_res_band_fits.stick")
    assert stick.devices["R1"].l_um == pytest.approx(3.0)


def test_least_segment_is_taken(cases):
    stick = resistors(cases, "sticks_res_least.stick")
    assert (stick.devices["R1"].w_um, stick.devices["R1"].l_um) == (0.5, 0.5)


def test_series_chain_is_one_net_per_joint(cases):
    stick = resistors(cases, "sticks_res_good.stick")
    assert {name: (device.plus, device.minus) for name, device in stick.devices.items() if device.resistor} == {
        "R1": ("n1", "A"), "R2": ("n1", "n2"), "R3": ("n3", "n2"), "R4": ("n3", "B")}
    assert stick.devices["R1"].ng == 1


def test_chain_with_a_missing_head_strap_is_refused(cases):
    with pytest.raises(StickError, match=r"net n2 is in 2 pieces \(res.4 minus, res.5 minus\)"):
        resistors(cases, "sticks_res_open_chain.stick")


@pytest.mark.parametrize("name,line,reason", [
    ("sticks_res_strap_into_head.stick", 6, "strap A at y=1 runs from the plus head of R1 into its other head"),
    ("sticks_res_strap_passes_head.stick", 8, "strap A at y=4.4 passes the plus head of R2, which is B"),
    # one grid step inside M1_b of the cases that sit exactly at it below
    ("sticks_res_strap_up_into_head.stick", 6, "strap A at y=3.905 runs from the minus head of R1 into its other head"),
    ("sticks_res_strap_past_head_inside.stick", 8, "strap A at y=3.97 passes the plus head of R2, which is B"),
])
def test_strap_that_would_short_a_head_is_refused(cases, name, line, reason):
    from best_tail.sticks import draw

    stick = resistors(cases, name)
    with pytest.raises(StickError) as caught:
        draw(stick)
    assert caught.value.line == line
    assert reason in caught.value.reason


@pytest.mark.parametrize("name, top", [
    # the minus heads' run up to y=3.9 tops out at 3.98 um, M1_b under the plus head of R1 at 4.16 um
    ("sticks_res_strap_up_at_space.stick", 3.98),
    # the run at y=3.965 between the plus heads of R1 and R3 tops out at 4.045 um, M1_b under the head of R2 at 4.225 um
    ("sticks_res_strap_past_head_at_space.stick", 4.045),
    # these two were refused by rounding before the check took a tolerance
    ("sticks_res_strap_down_at_space.stick", None),
    ("sticks_res_strap_up_short_at_space.stick", None),
])
def test_strap_exactly_at_the_metal1_space_from_a_head_is_drawn(cases, name, top):
    from best_tail.sticks import draw

    drawing, _ = draw(resistors(cases, name))
    if top is None:
        return
    metal1 = [box for box in drawing.boxes if box[0] == ("Metal1", "drawing")]
    assert any(box[4] == pytest.approx(top) for box in metal1)
    assert min(box[2] for box in metal1 if box[2] > top) - top == pytest.approx(0.18)


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    import klayout.db as db
    from pathlib import Path

    cases = Path(__file__).resolve().parent / "cases"
    project = tmp_path_factory.mktemp("project")
    (project / "cells" / "res_good").mkdir(parents=True)
    shutil.copy(cases / "sticks_unit.toml", project / "cells" / "unit.toml")
    shutil.copy(cases / "sticks_res_good.stick", project / "cells" / "res_good" / "res_good.stick")
    shutil.copy(cases / "sticks_res_sizing.toml", project / "cells" / "res_good" / "sizing.toml")
    path, sites = build(project, "res_good", tmp_path_factory.mktemp("gds"))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell(), load(project, "res_good")


def test_each_segment_is_its_own_body(chain):
    layout, cell, _ = chain
    bodies = sorted((p.bbox().left, p.bbox().width(), p.bbox().height()) for p in region(layout, cell, 128, 0).each())
    assert [(width, height) for _, width, height in bodies] == [(500, 3000)] * 4
    salblock = region(layout, cell, 28, 0)
    psd = region(layout, cell, 14, 0)
    extblock = region(layout, cell, 111, 0)
    for body in region(layout, cell, 128, 0).each():
        assert salblock.covering(type(salblock)(body)).count() == 1
        assert psd.covering(type(psd)(body)).count() == 1
        assert extblock.covering(type(extblock)(body)).count() == 1


def test_head_contacts_keep_exactly_rppd_c_from_salblock(chain):
    from best_tail.rules import read_rules

    layout, cell, _ = chain
    space = round(read_rules()["Rppd_c"] * 1000)
    sal = region(layout, cell, 28, 0).bbox()
    heads = [p.bbox() for p in (region(layout, cell, 6, 0) & region(layout, cell, 111, 0)).each()]
    assert len(heads) == 8
    for box in heads:
        assert box.bottom - sal.top == space or sal.bottom - box.top == space


def test_bodies_sit_in_the_substrate(chain):
    layout, cell, _ = chain
    assert (region(layout, cell, 31, 0) & region(layout, cell, 128, 0)).is_empty()


def test_segments_in_a_strip_sit_at_the_resistor_pitch(chain):
    from best_tail.rules import read_rules
    from best_tail.sticks import Geometry, column_positions

    _, _, stick = chain
    geometry = Geometry(read_rules())
    x, _ = column_positions(stick, geometry)
    assert x[4] - x[3] == pytest.approx(geometry.resistor_pitch(0.5, 0.5))
    assert x[5] - x[4] == pytest.approx(geometry.resistor_pitch(0.5, 0.5))
    assert x[3] - x[2] >= geometry.resistor_clearance("contact", "nmos", 0.5) - 1e-9


def test_resistor_clears_a_pmos_contact_farther_than_an_nmos_one():
    from best_tail.rules import read_rules
    from best_tail.sticks import Geometry

    geometry = Geometry(read_rules())
    assert geometry.resistor_clearance("contact", "pmos", 0.5) > geometry.resistor_clearance("contact", "nmos", 0.5)


def test_head_pins_sit_on_site_centres(chain):
    layout, cell, _ = chain
    pins = {shape.text_string: shape.text_pos.x for shape in cell.shapes(layout.layer(8, 25)).each() if shape.is_text()}
    assert set(pins) >= {"A", "B", "G"}
    for name in ("A", "B", "G"):
        assert (pins[name] - 240) % 480 == 0, name


def test_tap_takes_a_contact_to_its_rail(cases, tmp_path):
    import klayout.db as db
    from best_tail.sticks import draw

    stick = sized(cases, "sticks_tap_good.stick")
    drawing, _ = draw(stick)
    path = tmp_path / "tap.gds"
    drawing.write("good", path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    via2 = [box.bbox() for box in region(layout, cell, 29, 0).each()]
    assert len(via2) == 1 and via2[0].center().y == round(BIAS_RAILS["VRFP"] * 1000)


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    import klayout.db as db
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    out = tmp_path_factory.mktemp("gds")
    path, _ = build(root, "mcml_bias", out)
    layout = db.Layout()
    layout.read(str(path))
    return root, layout, layout.top_cell()


def test_columns_never_step_back(bias):
    from best_tail.rules import read_rules
    from best_tail.sticks import Geometry, column_positions

    root, _, _ = bias
    x, _ = column_positions(load(root, "mcml_bias"), Geometry(read_rules()))
    assert all(right >= left for left, right in zip(x, x[1:]))


def test_neighbouring_psd_leaves_no_notch(bias):
    from best_tail.rules import read_rules

    _, layout, cell = bias
    space = round(read_rules()["pSD_b"] * 1000)
    assert region(layout, cell, 14, 0).space_check(space).is_empty()


def test_finger_off_the_drawing_grid_is_refused(cases, tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("drive = 1\n[pair]\nw_um = 1.025\nl_um = 0.26\n")
    with pytest.raises(StickError, match="2 fingers of 0.5125 um, off the 0.005 um grid"):
        apply_sizes(parse(cases / "sticks_fold.stick"), cases / "sticks_unit.toml", sizing)
    sizing.write_text("drive = 1\n[pair]\nw_um = 1.03\nl_um = 0.26\n")
    assert apply_sizes(parse(cases / "sticks_fold.stick"), cases / "sticks_unit.toml", sizing).devices["MA"].ng == 2


def test_finger_too_narrow_for_its_contact_is_refused(cases, tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("drive = 1\n[pair]\nw_um = 0.295\nl_um = 0.26\n")
    with pytest.raises(StickError, match="1 fingers of 0.295 um, narrower than the 0.3 um that a contact and its Activ enclosure need"):
        apply_sizes(parse(cases / "sticks_fold.stick"), cases / "sticks_unit.toml", sizing)
    sizing.write_text("drive = 1\n[pair]\nw_um = 0.3\nl_um = 0.26\n")
    assert apply_sizes(parse(cases / "sticks_fold.stick"), cases / "sticks_unit.toml", sizing).devices["MA"].ng == 1


@pytest.mark.parametrize("sizing, length", [("sticks_sizing.toml", 0.26), ("sticks_sizing_l_325.toml", 0.325), ("sticks_sizing_l_455.toml", 0.455)])
def test_every_gate_is_drawn_at_exactly_its_length(cases, sizing, length):
    from best_tail.sticks import draw

    # An odd number of 5 nm steps once came out a step short or long where both edges were snapped apart
    drawing, _ = draw(sized(cases, "sticks_good.stick", sizing))
    active = [box for box in drawing.boxes if box[0] == ("Activ", "drawing")]
    gates = [box for box in drawing.boxes if box[0] == ("GatPoly", "drawing") and any(box[2] <= a[2] and box[4] >= a[4] for a in active)]
    assert len(gates) == 2
    assert all(abs((box[3] - box[1]) - length) < 1e-9 for box in gates)


def test_strap_on_a_gate_without_its_bar_contact_is_refused(cases):
    from best_tail.sticks import draw

    with pytest.raises(StickError, match="strap A ends on low.3, a gate on a bar whose contact is at another column"):
        draw(sized(cases, "sticks_strap_gate_no_pad.stick"))


# BIAS CELL AT THE LOWEST KEPT UNIT

def test_bias_draws_at_the_lowest_unit_the_trees_keep(root, cases):
    from best_tail.sticks import draw

    # 4.76 uA needs segments of 2.33 um (IREF across a string of 48), the longest that the search
    # sends to layout: 24 in Rsw, three in RZ and RF
    stick = apply_sizes(parse(root / "cells" / "mcml_bias" / "mcml_bias.stick"), cases / "bias_4u76_unit.toml", cases / "bias_4u76_sizing.toml")
    assert stick.devices["R24"].l_um == stick.devices["RZ3"].l_um == stick.devices["RF"].l_um == 2.33
    assert "R25" not in stick.devices
    drawing, sites = draw(stick)
    bodies = [box for box in drawing.boxes if box[0] == ("PolyRes", "drawing")]
    assert len(bodies) == 28 and all(abs((box[4] - box[2]) - 2.33) < 1e-9 for box in bodies)
    assert sites > 0


@pytest.mark.parametrize("centre", [3.355, 3.375, 3.395, 3.405, 3.41])
def test_short_riser_keeps_the_least_metal2_area(centre):
    from best_tail.rules import read_rules
    from best_tail.stick_check import _snap
    from best_tail.stick_draw import Drawing, _riser
    from best_tail.sticks import Geometry

    # A riser stretched to the least area once lost a 5 nm step to rounding at both ends, for Via1
    # centres on the grid such as those of a head's Metal1 under the VRFP rail
    geometry = Geometry(read_rules())
    drawing = Drawing(layers=None)
    _riser(drawing, geometry, 10.0, _snap(centre), BIAS_RAILS["VRFP"])
    metal2 = [box for box in drawing.boxes if box[0] == ("Metal2", "drawing")]
    assert len(metal2) == 1
    _, x0, y0, x1, y1 = metal2[0]
    assert (x1 - x0) * (y1 - y0) >= geometry.m2_area - 1e-12


@pytest.mark.parametrize("name", ["sticks_bar_below.stick", "sticks_bar_above.stick"])
def test_every_gate_on_a_bar_joins_it_in_poly(cases, name):
    import klayout.db as db

    from best_tail.sticks import draw

    # Three gates, two on the bar: the drawn GatPoly is the bar with its two gates, and the lone gate with its pad
    drawing, _ = draw(sized(cases, name))
    poly = db.Region()
    for (layer, purpose), x0, y0, x1, y1 in drawing.boxes:
        if (layer, purpose) == ("GatPoly", "drawing"):
            poly.insert(db.DBox(x0, y0, x1, y1).to_itype(0.001))
    assert poly.merged().count() == 2


def test_a_gate_with_a_tap_keeps_its_via_pad_clear_of_the_contacts(cases):
    from best_tail.rules import read_rules
    from best_tail.sticks import Geometry, column_positions, draw

    # At L = 0.26 um a gate sits 0.34 um from its contacts, but the tap's Via1 pad over the gate is
    # wider than its Metal1 and needs 0.365 um to keep M1.b to both of them
    geometry = Geometry(read_rules())
    stick = sized(cases, "sticks_tap_on_gate.stick")
    x, _ = column_positions(stick, geometry)
    clear = geometry.via_pad_w / 2 + geometry.m1_space + geometry.m1_width / 2
    assert x[1] - x[0] >= clear - 1e-9 and x[2] - x[1] >= clear - 1e-9
    assert x[4] - x[3] == pytest.approx(geometry.contact_to_gate(0.26)) and x[4] - x[3] < clear
    drawing, _ = draw(stick)
    via1 = [box for box in drawing.boxes if box[0] == ("Via1", "drawing")]
    assert len(via1) == 1
