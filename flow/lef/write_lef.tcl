# Exit with status 1 on any error, since magic returns to its prompt after a script error and then exits 0.
proc fail {message} {
    puts stderr "write_lef: $message"
    exit 1
}

# SITE AND PORTS

set site McmlSite
set site_width 0.48
set row_height 5.04

# name, layer, class, use, shape
set supply_ports {
    {VDD  metal1 inout power  abutment}
    {VSS  metal1 inout ground abutment}
    {VRFN metal3 input analog abutment}
    {VRFP metal3 input analog abutment}
}

# SIGNAL_PORTS lists NAME:DIRECTION pairs, in the order of the schematic
set signal_ports {}
if {[info exists env(SIGNAL_PORTS)]} {
    foreach entry $env(SIGNAL_PORTS) {
        lassign [split $entry :] name direction
        if {$name == "" || [lsearch {input output inout} $direction] < 0} {
            puts stderr "write_lef: SIGNAL_PORTS entry '$entry' is not NAME:input, NAME:output or NAME:inout"
            exit 1
        }
        lappend signal_ports [list $name metal1 $direction signal {}]
    }
}

proc write_abstract {} {
    global env site site_width row_height supply_ports signal_ports

    foreach name {CELL GDS LEF} {
        if {![info exists env($name)] || $env($name) == ""} {
            fail "$name is not set"
        }
    }
    set cell $env(CELL)
    if {[tech name] != "ihp-sg13g2"} {
        fail "technology is [tech name], not ihp-sg13g2"
    }
    if {![file readable $env(GDS)]} {
        fail "cannot read $env(GDS)"
    }

    # FILL OR GATE

    if {[string match mcml_fill_* $cell]} {
        set class "CORE SPACER"
        set ports $supply_ports
    } else {
        set class CORE
        set ports [concat $signal_ports $supply_ports]
    }

    # READ LAYOUT

    gds read $env(GDS)
    if {[lsearch [cellname list allcells] $cell] < 0} {
        fail "$env(GDS) holds no cell $cell"
    }
    load $cell
    select top cell

    # BOUNDARY

    # The kit's GDS input turns the prBoundary layer into FIXED_BBOX. We take the boundary from there and
    # never from the bounding box, since the rails, NWell and pSD reach past the boundary.
    set boundary [property FIXED_BBOX]
    if {[llength $boundary] != 4} {
        fail "$cell has no prBoundary (189/4)"
    }
    lassign $boundary left bottom right top
    if {$left != 0 || $bottom != 0} {
        fail "$cell boundary starts at $left $bottom, not at the origin"
    }
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    set sites [expr {round($width / $site_width)}]
    if {abs($height - $row_height) > 1e-6 || $sites < 1 || abs($sites * $site_width - $width) > 1e-6} {
        fail "$cell boundary is $width by $height, not whole sites of $site_width by $row_height"
    }

    # PORTS

    # The GDS carries its labels on the text purpose only, so we do not rely on the kit's GDS input to
    # make them ports. Each label is set on its own layer and made a port here.
    set known {}
    set index 1
    foreach port $ports {
        lassign $port name layer direction use shape
        lappend known $name
        select clear
        if {[catch {findlabel $name} message] || [box values] == ""} {
            fail "$cell has no label $name"
        }
        select area label
        if {[lsort -unique [setlabel text]] != $name} {
            fail "$cell has no label $name"
        }
        setlabel layer $layer
        # A bare "port make" takes the label under the box, which is a rail's where a pin crosses one, so
        # every port command names its label
        if {[catch {port $name name}] || [port $name name] == ""} {
            port $name make $index
        }
        port $name index $index
        port $name class $direction
        port $name use $use
        if {$shape != ""} {
            port $name shape $shape
        }
        incr index
    }

    # Any further label would become a pin with no class or use.
    select top cell
    select area label
    foreach text [lsort -unique [setlabel text]] {
        if {[lsearch $known $text] < 0} {
            fail "$cell has a label $text that is not one of its ports"
        }
    }
    select clear

    # MACRO PROPERTIES

    property LEFclass $class
    property LEFsite $site
    property LEFsymmetry "X Y"

    # WRITE

    # Poly is left out so that pins and OBS hold metal only.
    lef write $env(LEF) -nomaster
    if {![file exists $env(LEF)]} {
        fail "magic wrote no $env(LEF)"
    }
}

if {[catch write_abstract message]} {
    fail $message
}
quit -noprompt
