# Lane block, run by python -m ucslices slice from the repository root:
#   SLICE_CORE=build/block/slice_1_core.tcl SLICE_OUT=build/block openroad -no_init -threads 1 -exit flow/slice.tcl

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set out $::env(SLICE_OUT)
source $::env(SLICE_CORE)
set fillers {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
set rail_width 0.44
set strap_width 1.0
set strap_spacing 1.0

# Lane straps. The densest cell, ucml_buf2, draws 240 uA over 30.24 um, 8.6 uA/um
# at fast. A VDD and a VSS strap every 24 um keep what any span between two
# straps draws under 0.21 mA, so the 0.44 um Metal1 rail alone stays under the
# kit's 1 mA/um even where two flipped lanes share it.
set strap_pitch_max 24.0

# room for the VDD strap between the core and the tall cells, in sites
set gap_sites 6
# The MCML blocks' NWell starts higher than a kit cell's, whose NWell would come
# within 0.31 um of the last NMOS of the lane (NW.d), so no filler goes into the
# first site right of the core. Its row stays, so the rails still meet the lane's.
set keepout_sites 1

proc fail {message} {
    utl::error FLW 1 $message
}

proc um {value} {
    return [expr {$value / double([[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc dbu {value} {
    return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

set_thread_count 1

# libraries and netlist
read_lef $platform/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach cell $cells {
    read_lef $views/lef/$cell.lef
}
read_verilog $out/$design.v
link_design $design
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]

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
if {abs($core_height - $row_height) > 1e-6} {
    fail "the lane core is $core_height um high, CoreSite $row_height um"
}

# tall cells and the height of their VDDH track
set tall_width 0.0
set vddh_centre ""
foreach name $row {
    set master [[$block findInst $name] getMaster]
    set cell [$master getName]
    if {[$master getHeight] != 2 * [$site getHeight]} {
        fail "$cell is not two rows high"
    }
    set tall_width [expr {$tall_width + [um [$master getWidth]]}]
    set boxes {}
    set term [$master findMTerm VDDH]
    if {$term eq "NULL"} {
        fail "$cell has no VDDH pin"
    }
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
        fail [format "%s has VDDH at %g um, the other tall cell at %g um" $cell $centre $vddh_centre]
    }
    set vddh_centre $centre
    set track_width [um [expr {[$box yMax] - [$box yMin]}]]
}

# floorplan: the core in the lower row at the left edge, the tall cells at the right
# Rows lie only right of the core, so no kit rail or via stack lands in the lane.
set rows_left $core_width
set tall_left [expr {$core_width + $gap_sites * $site_width}]
set die_width [expr {$tall_left + $tall_width}]
set die_height [expr {2 * $row_height}]
initialize_floorplan -site CoreSite -die_area [list 0 0 $die_width $die_height] \
    -core_area [list 0 0 $die_width $die_height]
foreach existing [$block getRows] {
    odb::dbRow_destroy $existing
}
set row_sites [expr {round(($die_width - $rows_left) / $site_width)}]
odb::dbRow_create $block ROW_0 $site [dbu $rows_left] 0 R0 HORIZONTAL $row_sites [$site getWidth]
odb::dbRow_create $block ROW_1 $site [dbu $rows_left] [$site getHeight] MX HORIZONTAL $row_sites [$site getWidth]

# The template counts Metal3 tracks in 0.42 um steps from the row's edge, the
# layer's LEF pitch, where the platform's grid steps 0.48 um. The cells' pins
# are reached from the free Metal3 tracks between their own, which only the
# former grid has.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

foreach placed $core {
    lassign $placed name cell x
    set inst [$block findInst $name]
    if {[[$inst getMaster] getName] ne $cell} {
        fail "$name is a [[$inst getMaster] getName] in the netlist, $cell in the core"
    }
    place_inst -name $name -origin [list $x 0] -orientation R0 -status FIRM
}
set x $tall_left
foreach name $row {
    place_inst -name $name -origin [list $x 0] -orientation R0 -status FIRM
    set x [expr {$x + [um [[[$block findInst $name] getMaster] getWidth]]}]
}

# ports on the core's left edge sit on the first cell's own pins
foreach pin $edge_pins {
    lassign $pin net layer left bottom right top
    set bterm [$block findBTerm $net]
    if {$bterm eq "NULL"} {
        fail "the netlist has no port $net"
    }
    set bpin [odb::dbBPin_create $bterm]
    odb::dbBox_create $bpin [$tech findLayer $layer] [dbu $left] [dbu $bottom] [dbu $right] [dbu $top]
    $bpin setPlacementStatus FIRM
}

# The data, bias and edge nets are joined by abutment alone, so the router leaves them.
foreach name $abutted {
    [$block findNet $name] setSpecial
}

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
global_connect

# VDD and VSS: Metal1 rails in the rows, strap pairs on Metal4 over the lane
# that land on its Metal3 straps, one VDD strap in the gap and one VSS strap
# over the tall cells. No VDD strap crosses a tall cell, since pdngen would drop
# a via stack onto the middle rail through the cells' VDDH track.
set pairs [expr {int(ceil($core_width / $strap_pitch_max))}]
# on a 10 nm grid, so half of it stays on the kit's 5 nm grid
set pitch [expr {floor($core_width / $pairs / 0.01) * 0.01}]
set pair_width [expr {2 * $strap_width + $strap_spacing}]
set gap_centre [expr {($rows_left + $tall_left) / 2}]
set shifter_width [um [[[$block findInst [lindex $row 0]] getMaster] getWidth]]

set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -spacing $strap_spacing \
    -pitch $pitch -number_of_straps $pairs -starts_with GROUND \
    -offset [expr {$pitch / 2 - $pair_width / 2}] -extend_to_boundary
add_pdn_stripe -grid core -layer Metal4 -nets VDD -width $strap_width -number_of_straps 1 \
    -pitch $die_width -offset [expr {$gap_centre - $strap_width / 2}] -extend_to_boundary
add_pdn_stripe -grid core -layer Metal4 -nets VSS -width $strap_width -number_of_straps 1 \
    -pitch $die_width -offset [expr {$tall_left + $shifter_width / 2 - $strap_width / 2}] -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
define_pdn_grid -macro -name lane -instances [lmap placed $core {lindex $placed 0}]
add_pdn_connect -grid lane -layers {Metal3 Metal4}
pdngen

# VDDH: a Metal3 stripe on the tall cells' track, in from the right edge, held
# by a Metal4 strap over iso_lo. pdngen deletes a stripe that no via joins to
# its grid, and cell pins do not count, so the strap is needed.
pdngen -reset
set_voltage_domain -power VDDH -ground VSS
define_pdn_grid -name high -pins Metal4
add_pdn_stripe -grid high -layer Metal3 -nets VDDH -width $track_width -number_of_straps 1 \
    -pitch $die_height -offset $vddh_centre -extend_to_boundary
add_pdn_stripe -grid high -layer Metal4 -nets VDDH -width $strap_width -number_of_straps 1 \
    -pitch $die_width -offset [expr {($tall_left + $shifter_width + $die_width) / 2 - $strap_width / 2}] \
    -extend_to_boundary
add_pdn_connect -grid high -layers {Metal3 Metal4}
pdngen -skip_trim

# The stripe must cross every tall cell, since check_power_grid passes a net with no shapes.
set crossed 0
foreach swire [[$block findNet VDDH] getSWires] {
    foreach wire [$swire getWires] {
        if {![$wire isVia] && [[$wire getTechLayer] getName] eq "Metal3"
            && [um [$wire xMin]] <= $tall_left && [um [$wire xMax]] >= $die_width
            && [um [$wire yMin]] < $vddh_centre && [um [$wire yMax]] > $vddh_centre} {
            set crossed 1
        }
    }
}
if {!$crossed} {
    fail "pdngen left no VDDH stripe across the tall cells at y = $vddh_centre um"
}
foreach net {VDD VSS VDDH} {
    check_power_grid -net $net
}

# signal ports on the top edge over the lane, clear of the via stacks right of it
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude left:* -exclude right:* -exclude bottom:* \
    -exclude top:[format %g $rows_left]-[format %g $die_width]
create_blockage -region [list $rows_left 0 [expr {$rows_left + $keepout_sites * $site_width}] $die_height]
filler_placement $fillers
check_placement -verbose

# routing
set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal5
source $platform/fastroute.tcl
global_route

# With the default access points the router takes a planar access from
# ucml_xor2's B and BN into the block's own obstruction and never tries the
# via above them. Asking for six makes it find that via.
detailed_route -output_drc $out/${design}_drc.rpt -verbose 1 -min_access_points 6

if {![design_is_routed -verbose]} {
    fail "the block has unrouted nets"
}
set violations 0
set report [open $out/${design}_drc.rpt]
foreach line [split [read $report] "\n"] {
    if {[string match "violation type:*" [string trim $line]]} {
        incr violations
    }
}
close $report
if {$violations} {
    fail "detailed_route left $violations violations, see $out/${design}_drc.rpt"
}

write_db $out/$design.odb
write_def $out/$design.def
write_abstract_lef -bloat_occupied_layers $out/$design.lef

# GDS: the DEF with the kit's and our cells merged in by the flow's KLayout script
set lefs [list $platform/lef/sg13g2_tech.lef $kit/lef/sg13g2_stdcell.lef]
set layouts [list $kit/gds/sg13g2_stdcell.gds]
foreach cell $cells {
    lappend lefs $views/lef/$cell.lef
    lappend layouts $views/gds/$cell.gds
}
exec python3 $::env(FLOW_HOME)/util/generate_klayout_tech.py --template $platform/sg13g2.lyt \
    --output $out/$design.lyt --lef-files {*}$lefs --reference-dir $out \
    --map-files $platform/sg13g2.map >@stdout 2>@stderr
set ::env(GDS_ALLOW_EMPTY) ""
exec klayout -zz -rd design_name=$design -rd in_def=$out/$design.def -rd in_files=[join $layouts] \
    -rd seal_file= -rd out_file=$out/$design.gds -rd tech_file=$out/$design.lyt \
    -rd layer_map=$platform/sg13g2.map -r $::env(FLOW_HOME)/util/def2stream.py >@stdout 2>@stderr
