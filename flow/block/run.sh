#!/usr/bin/env bash
set -euo pipefail

python=${PYTHON:-build/venv/bin/python}
platform=$FLOW_HOME/platforms/ihp-sg13g2
out=${OUT:-build/block}
currents=${CURRENTS:-build/block/rail_currents.toml}
threads=${THREADS:-$(nproc)}
cells="mcml_bias mcml_buf_x1 mcml_and2_x1 mcml_xor2_x1 mcml_fill_1 mcml_fill_2 mcml_fill_4"
mkdir -p $out

lefs="lef/mcml_site.lef"
gds=""
for cell in $cells; do
    lefs="$lefs build/lef/$cell.lef"
    gds="$gds build/gds/$cell.gds"
done

# STRAP SPACING
$python -m best_tail.rails spacing --currents $currents --lef-dir lef \
    --tech-lef $platform/lef/sg13g2_tech.lef > $out/spacing.txt
pitch=$(sed -n 's/^strap_pitch_um = //p' $out/spacing.txt)
if [ -z "$pitch" ]; then
    echo "run.sh: no strap_pitch_um in $out/spacing.txt" >&2
    exit 1
fi

# PLACE AND ROUTE
start=$(date +%s)
if ! PLATFORM=$platform LEFS="$lefs" LIB=build/lib/mcml_tt.lib VERILOG=flow/block/mcml_block.v OUT=$out \
        THREADS=$threads STRAP_PITCH=$pitch \
        openroad -no_init -exit flow/block/block.tcl > $out/openroad.txt 2>&1; then
    tail -30 $out/openroad.txt >&2
    exit 1
fi
if [ -s $out/route_drc.rpt ]; then
    echo "run.sh: detailed_route left violations in $out/route_drc.rpt" >&2
    exit 1
fi

# MERGE
$python flow/block/merge_gds.py --def $out/mcml_block.def --top mcml_block --out $out/mcml_block.gds \
    --lef $platform/lef/sg13g2_tech.lef $lefs --gds $gds --map $platform/sg13g2.map \
    --png $out/mcml_block.png --layer-properties $platform/sg13g2.lyp
echo "block_flow_seconds = $(( $(date +%s) - start ))" >> $out/straps.txt
cat $out/straps.txt
