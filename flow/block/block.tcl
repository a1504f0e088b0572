proc fail {message} {
    puts stderr "block: $message"
    exit 1
}

foreach name {PLATFORM LEFS LIB VERILOG OUT THREADS STRAP_PITCH} {
    if {![info exists ::env($name)] || $::env($name) == ""} {
        fail "$name is not set"
    }
}
set out $::env(OUT)
file mkdir $out

# FLOORPLAN SIZES
# Core of 300 sites by 4 rows; the margin keeps the pins and straps clear of the core edge
set site_width 0.48
set row_height 5.04
set core_sites 300
set core_rows 4
set margin_x 4.80
set margin_y 5.04
set core_width [expr {$core_sites * $site_width}]
set core_height [expr {$core_rows * $row_height}]

# STRAP_PITCH comes from best_tail.rails spacing, which derives it from the cells' currents
set strap_pitch $::env(STRAP_PITCH)
if {![string is double -strict $strap_pitch] || $strap_pitch <= 0 || $strap_pitch > 50} {
    fail "STRAP_PITCH $strap_pitch is not a spacing of 50 um or less"
}
set strap_width 1.20
set bias_strap_width 0.30
set bias_row 1

# READ
read_lef $::env(PLATFORM)/lef/sg13g2_tech.lef
foreach lef $::env(LEFS) {
    read_lef $lef
}
read_liberty $::env(LIB)
read_verilog $::env(VERILOG)
link_design mcml_block
set_thread_count $::env(THREADS)

set block [ord::get_db_block]
set tech [ord::get_db_tech]

initialize_floorplan -site McmlSite \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# TRACKS
# Horizontal tracks share the 0.42 um grid of the template's rails, and vertical tracks run through
# the middle of each site, where the cells put their signal pins
set vertical_offset [expr {fmod($margin_x, $site_width) + $site_width / 2}]
make_tracks Metal1 -x_offset $vertical_offset -x_pitch $site_width -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset $vertical_offset -x_pitch $site_width -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset $vertical_offset -x_pitch $site_width -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset $vertical_offset -x_pitch $site_width -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset $vertical_offset -x_pitch $site_width -y_offset 0 -y_pitch 0.42

# GLOBAL CONNECTIONS
# The bias nets are special nets: they join by abutment and by the straps below, and the router
# leaves them alone
proc connect_rails {} {
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    add_global_connection -net VRFN -pin_pattern {^VRFN$}
    add_global_connection -net VRFP -pin_pattern {^VRFP$}
    global_connect
    foreach name {VDD VSS VRFN VRFP} {
        [[ord::get_db_block] findNet $name] setSpecial
    }
}
connect_rails

# BIAS CELL
# mcml_bias goes to a fixed place in the middle of its row, ahead of global placement
set bias [$block findInst u_bias]
set bias_width [expr {[[$bias getMaster] getWidth] / double([$tech getDbUnitsPerMicron])}]
set bias_sites [expr {round($bias_width / $site_width)}]
set bias_x [expr {$margin_x + (($core_sites - $bias_sites) / 2) * $site_width}]
set bias_y [expr {$margin_y + $bias_row * $row_height}]
place_inst -name u_bias -location [list $bias_x $bias_y] -orientation [expr {$bias_row % 2 ? "MX" : "R0"}] -status FIRM

# SUPPLY GRID
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core_grid -voltage_domains CORE
add_pdn_stripe -grid core_grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core_grid -layer Metal4 -width $strap_width -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 4}] -spacing [expr {$strap_pitch / 2 - $strap_width}]
add_pdn_connect -grid core_grid -layers {Metal1 Metal4}
pdngen

# BIAS STRAPS
# Metal4 straps join the Metal3 rails of every row, with a Via3 where a strap crosses its own rail.
# A row in R0 has VRFN on track 3 and VRFP on track 9, and a flipped row the reverse.
proc micron {value} {
    return [ord::microns_to_dbu $value]
}
proc add_bias_strap {net_name x_center} {
    global margin_y core_rows row_height bias_strap_width
    set block [ord::get_db_block]
    set tech [ord::get_db_tech]
    set net [$block findNet $net_name]
    set wire [odb::dbSWire_create $net ROUTED]
    set metal4 [$tech findLayer Metal4]
    set via3 [$tech findVia Via3_XX]
    if {$via3 == "NULL" || $via3 == ""} {
        fail "the technology LEF has no Via3_XX"
    }
    set half [expr {$bias_strap_width / 2}]
    odb::dbSBox_create $wire $metal4 [micron [expr {$x_center - $half}]] [micron [expr {$margin_y + 0.42 * 3 - 0.15}]] \
        [micron [expr {$x_center + $half}]] [micron [expr {$margin_y + $core_rows * $row_height - 0.42 * 3 + 0.15}]] STRIPE
    for {set row 0} {$row < $core_rows} {incr row} {
        set base [expr {$margin_y + $row * $row_height}]
        set flipped [expr {$row % 2}]
        if {($net_name == "VRFN") != $flipped} {
            set rail_y [expr {$base + 0.42 * 3}]
        } else {
            set rail_y [expr {$base + 0.42 * 9}]
        }
        odb::dbSBox_create $wire $via3 [micron $x_center] [micron $rail_y] STRIPE
    }
}

# Each bias net gets a strap a quarter of the way between two supply straps, on a site's middle track
set strap_count [expr {int($core_width / $strap_pitch)}]
for {set index 0} {$index < $strap_count} {incr index} {
    set left [expr {$margin_x + $strap_pitch / 4 + $index * $strap_pitch}]
    foreach {net_name share} {VRFN 0.25 VRFP 0.75} {
        set x [expr {$left + $share * $strap_pitch / 2}]
        set x [expr {$margin_x + (floor(($x - $margin_x) / $site_width) + 0.5) * $site_width}]
        add_bias_strap $net_name $x
    }
}

# PINS
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2 -min_distance 2

# PLACEMENT
global_placement -density 0.5 -skip_initial_place
detailed_placement
check_placement -verbose

# FILL
# Every empty site gets an mcml_fill cell, so the bias rails run unbroken along each row
filler_placement {mcml_fill_4 mcml_fill_2 mcml_fill_1}
connect_rails
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 50
detailed_route -output_drc $out/route_drc.rpt -verbose 1

# WRITE
set report [open $out/straps.txt w]
puts $report "strap_pitch_um = $strap_pitch"
puts $report "bias_straps_per_net = $strap_count"
close $report
write_db $out/mcml_block.odb
write_def $out/mcml_block.def
write_verilog $out/mcml_block.v
