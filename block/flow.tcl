set design plaq_block
set out build/block
set masters {plaq_buf_x1 plaq_and2_x1 plaq_or2_x1 plaq_xor2_x1 plaq_mux2_x1 plaq_buf_x2 plaq_bitline_x2 plaq_rombit0 plaq_rombit1 plaq_tap plaq_end plaq_fill_1 plaq_fill_2}
set fillers {plaq_fill_1 plaq_fill_2}
set end plaq_end

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![file exists $out/values.tcl]} {
    fail "$out/values.tcl is missing (block/values.py writes it)"
}
source $out/values.tcl

set_thread_count $threads

# libraries
set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set lefs [list $tech_lef build/lef/plaq_site.lef]
foreach master $masters {
    lappend lefs build/lef/$master.lef
    if {![file exists build/gds/$master.gds]} {
        fail "build/gds/$master.gds is missing"
    }
}
foreach lef $lefs {
    if {![file exists $lef]} {
        fail "$lef is missing"
    }
    read_lef $lef
}

read_verilog block/$design.v
link_design $design

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$tech getDbUnitsPerMicron]

proc dbu {microns} {
    global dbu
    return [expr {round($microns * $dbu)}]
}

proc microns {units} {
    global dbu
    return [expr {double($units) / $dbu}]
}

# phase nets, kept from the router
foreach inst [$block getInsts] {
    set pc [$inst findITerm PC]
    if {$pc ne "NULL" && ([$pc getNet] eq "NULL" || [[$pc getNet] getName] ni $band_nets)} {
        fail "PC of [$inst getName] is on no phase net ($band_nets)"
    }
}
foreach name $band_nets {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        fail "the netlist has no net $name"
    }
    $net setSpecial
    $net setSigType CLOCK
    foreach iterm [$net getITerms] {
        $iterm setSpecial
    }
}

# floorplan
# The core's lower edge sits on a whole number of rows (IFP-0028).
set rows 4
set sites 48
set margin_rows 1
set margin_sites 10
set core_x [expr {$margin_sites * $site_width}]
set core_y [expr {$margin_rows * $site_height}]
set core_w [expr {$sites * $site_width}]
set core_h [expr {$rows * $site_height}]
set die_w [expr {$core_w + 2 * $core_x}]
set die_h [expr {$core_h + 2 * $core_y}]
initialize_floorplan -site $site_name \
    -die_area [list 0 0 $die_w $die_h] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]
make_tracks

# row ends and taps
tapcell -tapcell_master plaq_tap -endcap_master $end -distance $tap_reach

# power
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
# pdngen finds the core domain only by the name CORE (PDN-1032)
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer $rail_layer -width $rail_width -followpins
# one strap pair in each half of the core, leaving the middle to the phase spines
set strap_width 0.8
add_pdn_stripe -grid core -layer met4 -width $strap_width -spacing $strap_width -pitch [expr {$core_w / 2}] \
    -offset [expr {$core_w / 4 - $strap_width}]
add_pdn_connect -grid core -layers [list $rail_layer met4]
pdngen

# phase spines on met4 tracks in the middle of the core, each with a pin at the top edge
set met4 [$tech findLayer met4]
set spine_width [dbu 0.48]
set spine_pitch [expr {2 * [$met4 getPitch]}]
set core [$block getCoreArea]
set die [$block getDieArea]
set middle [expr {([$core xMin] + [$core xMax]) / 2 - ([llength $band_nets] - 1) * $spine_pitch / 2}]
set first [expr {round(double($middle - [$met4 getOffset]) / [$met4 getPitch])}]
set spines {}
foreach name $band_nets {
    set x [expr {[$met4 getOffset] + $first * [$met4 getPitch] + [llength $spines] * $spine_pitch}]
    lappend spines $x
    set pin [odb::dbBPin_create [$block findBTerm $name]]
    odb::dbBox_create $pin $met4 [expr {$x - $spine_width / 2}] [expr {[$die yMax] - $spine_width}] \
        [expr {$x + $spine_width / 2}] [$die yMax]
    $pin setPlacementStatus FIRM
}

# pins
place_pins -hor_layers met3 -ver_layers met4

# placement
global_placement -density 0.7
detailed_placement
check_placement -verbose
filler_placement $fillers
check_placement -verbose

# every site of every row must hold a cell, or the nwell breaks, and every row starts and ends with an end
foreach row [$block getRows] {
    set box [$row getBBox]
    set spans {}
    foreach inst [$block getInsts] {
        set cell [$inst getBBox]
        if {[$cell yMin] == [$box yMin] && [$cell xMax] > [$box xMin] && [$cell xMin] < [$box xMax]} {
            lappend spans [list [$cell xMin] [$cell xMax] [[$inst getMaster] getName]]
        }
    }
    set spans [lsort -integer -index 0 $spans]
    set edge [$box xMin]
    foreach span $spans {
        lassign $span left right
        if {$left > $edge} {
            fail "row [$row getName] has an unfilled gap from [microns $edge] to [microns $left] um"
        }
        set edge [expr {max($edge, $right)}]
    }
    if {$edge < [$box xMax]} {
        fail "row [$row getName] has an unfilled gap from [microns $edge] to [microns [$box xMax]] um"
    }
    set ends [list [lindex $spans 0] [lindex [lsort -integer -index 1 $spans] end]]
    foreach span $ends side {0 1} x [list [$box xMin] [$box xMax]] {
        if {[lindex $span 2] ne $end || [lindex $span $side] != $x} {
            fail "row [$row getName] has no $end at its edge x = [microns $x] um"
        }
    }
}

# phase band
set stripe_layer [$tech findLayer $band_layer]
set strap_via [$tech findVia M1M2_PR_R]
set up_via [$tech findVia M2M3_PR_R]
set top_via [$tech findVia M3M4_PR]
set met3 [$tech findLayer met3]
set half_band [dbu [expr {$band_width / 2}]]

# band track centres of every row, measured from the top edge in a flipped row
set centres {}
foreach row [$block getRows] {
    set box [$row getBBox]
    set flipped [expr {[$row getOrient] eq "MX"}]
    foreach name $band_nets centre $band_centres {
        if {$flipped} {
            dict lappend centres $name [expr {[$box yMax] - [dbu $centre]}]
        } else {
            dict lappend centres $name [expr {[$box yMin] + [dbu $centre]}]
        }
    }
}

set wires {}
foreach name $band_nets {
    set net [$block findNet $name]
    set wire [odb::dbSWire_create $net ROUTED]
    dict set wires $name $wire
    foreach y [dict get $centres $name] {
        odb::dbSBox_create $wire $stripe_layer [$core xMin] [expr {$y - $half_band}] [$core xMax] [expr {$y + $half_band}] STRIPE
    }
}

# one via1 a slice, where its PC stub crosses its own track
foreach name $band_nets {
    set net [$block findNet $name]
    set wire [dict get $wires $name]
    foreach iterm [$net getITerms] {
        set stub [$iterm getBBox]
        set x [expr {([$stub xMin] + [$stub xMax]) / 2}]
        set inst_y [[[$iterm getInst] getBBox] yMin]
        foreach centre [dict get $centres $name] {
            if {$centre > $inst_y && $centre < $inst_y + [dbu $site_height]} {
                odb::dbSBox_create $wire $strap_via $x $centre STRIPE
            }
        }
    }
}

# spines: via2 and via3 on every track of the phase, with a met3 patch for the minimum area (m3.6)
set patch_x [dbu 0.4]
set patch_y [dbu 0.165]
foreach name $band_nets x $spines {
    set wire [dict get $wires $name]
    set ys [lsort -integer [dict get $centres $name]]
    odb::dbSBox_create $wire $met4 [expr {$x - $spine_width / 2}] [expr {[lindex $ys 0] - $spine_width / 2}] \
        [expr {$x + $spine_width / 2}] [$die yMax] STRIPE
    foreach y $ys {
        odb::dbSBox_create $wire $met3 [expr {$x - $patch_x}] [expr {$y - $patch_y}] [expr {$x + $patch_x}] [expr {$y + $patch_y}] STRIPE
        odb::dbSBox_create $wire $up_via $x $y STRIPE
        odb::dbSBox_create $wire $top_via $x $y STRIPE
    }
}

# routing
set_routing_layers -signal met1-met4
global_route
# With the default count the router also takes half-track points inside a pin, so it is asked for
# one access point a pin, which it finds on a track crossing. block/access.py judges the result.
detailed_route -min_access_points 1 -output_drc $out/drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    fail "detailed routing left $violations violations (see $out/drc.rpt)"
}

write_db $out/$design.odb
write_def $out/$design.def
