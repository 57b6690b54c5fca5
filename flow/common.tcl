# Procedures shared by the echo and slice flows

proc fail {message} {
    utl::error FLW 1 $message
}

proc um {value} {
    return [expr {$value / double([[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc dbu {value} {
    return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc core_site {} {
    set site NULL
    foreach lib [[ord::get_db] getLibs] {
        if {[set found [$lib findSite CoreSite]] ne "NULL"} {
            set site $found
        }
    }
    if {$site eq "NULL"} {
        fail "no LEF defines CoreSite"
    }
    return $site
}

# Width of the tall cells together, and the centre and width of the VDDH
# Metal3 track that all of them must carry across their whole width.
proc tall_cells {block site names} {
    set tall_width 0.0
    set vddh_centre ""
    foreach name $names {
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
            fail [format "%s has VDDH at %g um, the other tall cell at %g um" $cell $centre $vddh_centre]
        }
        set vddh_centre $centre
        set track_width [um [expr {[$box yMax] - [$box yMin]}]]
    }
    return [list $tall_width $vddh_centre $track_width]
}

# fails unless every net is routed and the router's report holds no violation
proc check_routed {report_path} {
    if {![design_is_routed -verbose]} {
        fail "the block has unrouted nets"
    }
    set violations 0
    set report [open $report_path]
    foreach line [split [read $report] "\n"] {
        if {[string match "violation type:*" [string trim $line]]} {
            incr violations
        }
    }
    close $report
    if {$violations} {
        fail "detailed_route left $violations violations, see $report_path"
    }
}

# GDS: the DEF with the kit's and our cells merged in by the flow's KLayout script
proc stream_gds {platform kit design out tech_file cells views} {
    set lefs [list $platform/lef/sg13g2_tech.lef $kit/lef/sg13g2_stdcell.lef]
    set layouts [list $kit/gds/sg13g2_stdcell.gds]
    foreach cell $cells {
        lappend lefs $views/lef/$cell.lef
        lappend layouts $views/gds/$cell.gds
    }
    exec python3 $::env(FLOW_HOME)/util/generate_klayout_tech.py --template $platform/sg13g2.lyt \
        --output $tech_file --lef-files {*}$lefs --reference-dir $out \
        --map-files $platform/sg13g2.map >@stdout 2>@stderr
    set ::env(GDS_ALLOW_EMPTY) ""
    exec klayout -zz -rd design_name=$design -rd in_def=$out/$design.def -rd in_files=[join $layouts] \
        -rd seal_file= -rd out_file=$out/$design.gds -rd tech_file=$tech_file \
        -rd layer_map=$platform/sg13g2.map -r $::env(FLOW_HOME)/util/def2stream.py >@stdout 2>@stderr
}
