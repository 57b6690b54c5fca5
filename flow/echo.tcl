# Echo block of one lane, placed and routed from the repository root:
#   openroad -no_init -threads 1 -exit flow/echo.tcl

set here [file dirname [file normalize [info script]]]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set out build/block
set cells {ls_up iso_lo}
set tall {shifter clamp}
set fillers {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
set rail_width 0.44
set strap_width 1.0

proc fail {message} {
    utl::error FLW 1 $message
}

proc um {value} {
    return [expr {$value / double([[ord::get_db_block] getDbUnitsPerMicron])}]
}

# only our own files, since build/block holds the slice too
file mkdir $out
file delete -force {*}[glob -nocomplain $out/echo.* $out/echo_* $out/klayout.lyt]
set_thread_count 1

# libraries and netlist
read_lef $platform/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach cell $cells {
    read_lef build/lef/$cell.lef
}
read_verilog $here/echo.v
link_design echo
set block [ord::get_db_block]

set site NULL
foreach lib [[ord::get_db] getLibs] {
    if {[set found [$lib findSite CoreSite]] ne "NULL"} {
        set site $found
    }
}
if {$site eq "NULL"} {
    fail "no LEF defines CoreSite"
}
set site_width [um [$site getWidth]]
set row_height [um [$site getHeight]]

# tall cells and the height of their VDDH track
set tall_width 0.0
set vddh_centre ""
foreach name $tall {
    set master [[$block findInst $name] getMaster]
    set cell [$master getName]
    if {[$master getHeight] != 2 * [$site getHeight]} {
        fail "$cell is not two rows high"
    }
    set tall_width [expr {$tall_width + [um [$master getWidth]]}]
    set term [$master findMTerm VDDH]
    if {$term eq "NULL"} {
        fail "$cell has no VDDH pin"
    }
    set boxes {}
    foreach pin [$term getMPins] {
        foreach box [$pin getGeometry] {
            if {[[$box getTechLayer] getName] eq "Metal3"} {
                lappend boxes $box
            }
        }
    }
    if {[llength $boxes] != 1} {
        fail "$cell has [llength $boxes] Metal3 shapes on VDDH, not one track"
    }
    set box [lindex $boxes 0]
    if {[$box xMin] != 0 || [$box xMax] != [$master getWidth]} {
        fail [format "%s has VDDH on Metal3 from %g to %g um, not across its width" $cell [um [$box xMin]] [um [$box xMax]]]
    }
    set centre [um [expr {([$box yMin] + [$box yMax]) / 2}]]
    if {$vddh_centre ne "" && $centre != $vddh_centre} {
        fail [format "%s has VDDH at %g um, %s at %g um" $cell $centre [[[$block findInst [lindex $tall 0]] getMaster] getName] $vddh_centre]
    }
    set vddh_centre $centre
    set track_width [um [expr {[$box yMax] - [$box yMin]}]]
}

# floorplan: two row pairs, the tall cells abutted at the left of the lower pair
set margin_x [expr {6 * $site_width}]
set margin_y $row_height
set core_width [expr {ceil(($tall_width + 8 * $strap_width) / $site_width) * $site_width}]
set core_height [expr {4 * $row_height}]
initialize_floorplan -site CoreSite \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
source $platform/make_tracks.tcl

set x $margin_x
foreach name $tall {
    place_inst -name $name -origin [list $x $margin_y] -orientation R0 -status FIRM
    set x [expr {$x + [um [[[$block findInst $name] getMaster] getWidth]]}]
}
set tall_right $x

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
global_connect

# VDD and VSS: Metal1 rails and a pair of Metal4 straps
# The straps stay right of the tall cells. pdngen would drop a VDD via stack
# onto the middle rail through the cells' VDDH pin, and neither check_power_grid
# nor detailed_route reports that short.
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -spacing $strap_width \
    -pitch [expr {4 * $strap_width}] -number_of_straps 1 -starts_with GROUND \
    -offset [expr {$tall_right - $margin_x + 2 * $strap_width}] -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# VDDH: a Metal3 stripe on the tall cells' track, held by a Metal4 strap over them
# pdngen deletes a stripe that no via joins to its grid, and cell pins do not
# count, so the strap is needed. The stripe runs in from the left edge and stops
# short of the first VDD via stack. -skip_trim keeps it across every tall cell.
pdngen -reset
set_voltage_domain -power VDDH -ground VSS
define_pdn_grid -name high -pins Metal4
add_pdn_stripe -grid high -layer Metal3 -nets VDDH -width $track_width -number_of_straps 1 \
    -pitch $core_height -offset $vddh_centre -extend_to_boundary
add_pdn_stripe -grid high -layer Metal4 -nets VDDH -width $strap_width -number_of_straps 1 \
    -pitch $core_width -offset [expr {($tall_right - $margin_x) / 2}] -extend_to_boundary
add_pdn_connect -grid high -layers {Metal3 Metal4}
pdngen -skip_trim

# The stripe must cross every tall cell, since check_power_grid passes a net with no shapes.
set track_y [expr {$margin_y + $vddh_centre}]
set crossed 0
foreach swire [[$block findNet VDDH] getSWires] {
    foreach wire [$swire getWires] {
        if {![$wire isVia] && [[$wire getTechLayer] getName] eq "Metal3"
            && [um [$wire xMin]] <= $margin_x && [um [$wire xMax]] >= $tall_right
            && [um [$wire yMin]] < $track_y && [um [$wire yMax]] > $track_y} {
            set crossed 1
        }
    }
}
if {!$crossed} {
    fail "pdngen left no VDDH stripe across the tall cells at y = $track_y um"
}
foreach net {VDD VSS VDDH} {
    check_power_grid -net $net
}

# kit cells
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_io
detailed_placement
filler_placement $fillers
check_placement -verbose

# routing
set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal5
source $platform/fastroute.tcl
global_route
detailed_route -output_drc $out/echo_drc.rpt -verbose 1

if {![design_is_routed -verbose]} {
    fail "the block has unrouted nets"
}
set violations 0
set report [open $out/echo_drc.rpt]
foreach line [split [read $report] "\n"] {
    if {[string match "violation type:*" [string trim $line]]} {
        incr violations
    }
}
close $report
if {$violations} {
    fail "detailed_route left $violations violations, see $out/echo_drc.rpt"
}

write_db $out/echo.odb
write_def $out/echo.def

# GDS: the DEF with the kit's and our cells merged in by the flow's KLayout script
set lefs [list $platform/lef/sg13g2_tech.lef $kit/lef/sg13g2_stdcell.lef]
set layouts [list $kit/gds/sg13g2_stdcell.gds]
foreach cell $cells {
    lappend lefs build/lef/$cell.lef
    lappend layouts build/gds/$cell.gds
}
exec python3 $::env(FLOW_HOME)/util/generate_klayout_tech.py --template $platform/sg13g2.lyt \
    --output $out/klayout.lyt --lef-files {*}$lefs --reference-dir $out \
    --map-files $platform/sg13g2.map >@stdout 2>@stderr
set ::env(GDS_ALLOW_EMPTY) ""
exec klayout -zz -rd design_name=echo -rd in_def=$out/echo.def -rd in_files=[join $layouts] \
    -rd seal_file= -rd out_file=$out/echo.gds -rd tech_file=$out/klayout.lyt \
    -rd layer_map=$platform/sg13g2.map -r $::env(FLOW_HOME)/util/def2stream.py >@stdout 2>@stderr
