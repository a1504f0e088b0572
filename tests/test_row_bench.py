import tomllib
from pathlib import Path

import pytest

from best_tail.bench import Corner, run_session

FIGURES = ["far_swing", "near_swing", "supply_drop", "row_current_ma"]
CELL_SQUARES = 5.28 / 0.44  # one buffer's length of Metal1 rail, in squares
M1_OHM_PER_SQUARE = 0.135
BUFFERS = 32


@pytest.fixture(scope="module")
def row(tmp_path_factory):
    root = Path(__file__).resolve().parent.parent
    with open(root / "signoff" / "mcml.limits.toml", "rb") as handle:
        table = tomllib.load(handle)
    corner = Corner.from_table(next(entry for entry in table["corner"] if entry["name"] == "tt"))
    netlists = [root / "cells" / cell / f"{cell}.spice" for cell in ("mcml_buf_x1", "mcml_bias")]
    folder = tmp_path_factory.mktemp("row")
    return run_session(root / "benches" / "mcml_row.sp", corner, [{}], netlists, FIGURES, folder).figures[0]


def test_supply_drop_is_the_row_current_over_half_the_rail(row):
    # A uniform load along a rail fed from one end drops I x R / 2, on VDD and on VSS alike
    rail_ohm = 2 * M1_OHM_PER_SQUARE * CELL_SQUARES * BUFFERS
    hand = 2 * row["row_current_ma"] * 1e-3 * rail_ohm / 2
    assert row["supply_drop"] == pytest.approx(hand, rel=0.15)


def test_far_gate_swings_less_than_the_near_one(row):
    assert row["far_swing"] < row["near_swing"]
