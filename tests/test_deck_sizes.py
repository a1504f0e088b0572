import re
import tomllib

import pytest

from best_tail.netlist import REFERENCE_SEGMENTS, SWING_COPY
from best_tail.sticks import load

DECKS = ["mcml_buf_x1_dc.sp", "mcml_buf_x1_tran.sp", "mcml_buf_x1_supply.sp"]
PARAM = re.compile(r"\b(\w+)=([0-9.]+)u?\b")


def read(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def deck_params(path):
    params = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param "):
            params.update((name, float(value)) for name, value in PARAM.findall(line))
    return params


@pytest.fixture
def committed(root):
    pair = read(root / "cells" / "mcml_buf_x1" / "sizing.toml")["pair"]
    segment = read(root / "cells" / "mcml_bias" / "sizing.toml")["segment"]
    fingers = load(root, "mcml_buf_x1").devices["M1"].ng
    return {"w_pair": pair["w_um"], "l_pair": pair["l_um"], "ng_pair": fingers, "w_segment": segment["w_um"], "l_segment": segment["l_um"]}


@pytest.mark.parametrize("deck", DECKS)
def test_deck_defaults_follow_the_committed_sizing(root, committed, deck):
    params = deck_params(root / "benches" / deck)
    for name, value in committed.items():
        if name in params:
            assert params[name] == pytest.approx(value), f"{deck}: {name}"
    assert "l_segment" in params


def test_logic_fixture_string_follows_the_swing_resistor(root, committed):
    fixture = read(root / "signoff" / "mcml.toml")["library"]["fixture"]
    sizes = re.findall(r"rppd w=([0-9.]+)u l=([0-9.]+)u", fixture)
    segments = sum(1 for name in re.findall(r"^device (R\d+)", (root / "cells" / "mcml_bias" / "mcml_bias.stick").read_text(), re.M))
    assert len(sizes) == segments * SWING_COPY == REFERENCE_SEGMENTS
    assert {(float(width), float(length)) for width, length in sizes} == {(committed["w_segment"], committed["l_segment"])}
