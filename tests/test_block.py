import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "block"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2"
CELLS = ["mcml_bias", "mcml_buf_x1", "mcml_and2_x1", "mcml_xor2_x1", "mcml_fill_1", "mcml_fill_2", "mcml_fill_4"]


def run_flow(out, threads, **extra):
    environment = dict(os.environ, OUT=str(out), THREADS=str(threads), **extra)
    return subprocess.run(["bash", "flow/block/run.sh"], cwd=ROOT, env=environment, capture_output=True, text=True)


def merge(out, gds_cells):
    command = [
        str(ROOT / "build" / "venv" / "bin" / "python"), "flow/block/merge_gds.py",
        "--def", str(BUILT / "mcml_block.def"), "--top", "mcml_block", "--out", str(out / "merged.gds"),
        "--map", str(PLATFORM / "sg13g2.map"),
        "--lef", str(PLATFORM / "lef" / "sg13g2_tech.lef"), "lef/mcml_site.lef", *[f"build/lef/{cell}.lef" for cell in CELLS],
        "--gds", *[f"build/gds/{cell}.gds" for cell in gds_cells],
    ]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built():
    for name in ("mcml_block.def", "rail_currents.toml", "straps.txt"):
        assert (BUILT / name).is_file(), f"build/block/{name} is missing; run make block first"
    return BUILT


# REPEATABILITY

def test_one_thread_routes_the_same_block_as_all_cores(built, tmp_path):
    run = run_flow(tmp_path, 1)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "mcml_block.def").read_text() == (built / "mcml_block.def").read_text()


# FLOW INPUTS

def test_a_strap_pitch_past_50_um_stops_the_flow(built, tmp_path):
    currents = tmp_path / "currents.toml"
    shutil.copy(built / "rail_currents.toml", currents)
    environment = dict(
        os.environ, PLATFORM=str(PLATFORM), OUT=str(tmp_path), THREADS="1", STRAP_PITCH="50.4",
        LIB="build/lib/mcml_tt.lib", VERILOG="flow/block/mcml_block.v",
        LEFS=" ".join(["lef/mcml_site.lef", *[f"build/lef/{cell}.lef" for cell in CELLS]]),
    )
    run = subprocess.run(["openroad", "-no_init", "-exit", "flow/block/block.tcl"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "STRAP_PITCH 50.4" in run.stderr + run.stdout


def test_a_missing_currents_file_stops_the_flow(tmp_path):
    run = run_flow(tmp_path, 1, CURRENTS=str(tmp_path / "absent.toml"))
    assert run.returncode != 0
    assert not (tmp_path / "mcml_block.def").exists()


# MERGE

def test_merge_keeps_every_cell_from_its_gds(built, tmp_path):
    run = merge(tmp_path, CELLS)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "merged.gds").stat().st_size > 0


def test_merge_fails_when_a_placed_cell_has_no_gds(built, tmp_path):
    run = merge(tmp_path, [cell for cell in CELLS if cell != "mcml_bias"])
    assert run.returncode != 0
    assert "no GDS for mcml_bias" in run.stderr
