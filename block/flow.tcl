# Place and route of aon_ctrl on gestep cells, run from the project root
# (make block): openroad -exit -threads 1 -no_init block/flow.tcl
# Needs PDK_ROOT and the netlist from block/synth.ys in build/block.

set design   aon_ctrl
set out_dir  build/block
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set lib_file lib/typ_3p30V_25C/gestep_typ_3p30V_25C.lib

# Floorplan numbers, um
set row_height    5.04
set core_x   5.76
set core_y   5.04
set core_w   67.20
set rows   6
set margin_x  5.76
set margin_y  5.04

# Shifter columns, row 0 then row 1, columns left to right
set shifters {u_ls_sleep_req u_ls_ret_req u_ls_wake_ack u_ls_dbg_force}
set shifter_columns 2
set tap_width    1.92


# Read
read_lef $tech_lef
read_lef lef/gestep_site.lef
foreach cell {fill_1 inv_1 nand2_1 tie tap ls_wilson_1 ls_xlatch_1} {
    read_lef lef/gestep_$cell.lef
}
read_liberty $lib_file
read_verilog $out_dir/$design.nl.v
link_design $design


# Floorplan
set core_top [expr {$core_y + $rows * $row_height}]
set core_right  [expr {$core_x + $core_w}]
initialize_floorplan -site gestep_hv \
    -die_area  [list 0 0 [expr {$core_right + $margin_x}] [expr {$core_top + $margin_y}]] \
    -core_area [list $core_x $core_y $core_right $core_top]


# Tracks
# Metal1 tracks are y = k x 0.42 and Metal2 tracks x = 0.24 + k x 0.48 in
# every cell (doc/template.rst).  Offsets count from the die origin, so the
# core origin must sit on a multiple of 0.48 in x and of 0.42 in y.  The
# floorplan also snaps it to a multiple of the row height, 5.04.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42


# Shifters
# FIRM is the database name of DEF FIXED.
# Row 0 is R0 and row 1 is MX, so the VDDL pins meet end to end.  Each
# column starts where the one to its left ends, after the row's end tap.
# Both rows of a column must hold the same cell: the kit's DRC flags NBL.b
# when the shifters of a flipped pair are offset by 15 to 19 sites, and the
# VDDL pins of a column must line up.
set block [ord::get_db_block]
set dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
set column_x [list [expr {$core_x + $tap_width}]]
set column_masters {}
for {set column 0} {$column < $shifter_columns} {incr column} {
    set names {}
    for {set i $column} {$i < [llength $shifters]} {incr i $shifter_columns} {
        lappend names [[[$block findInst [lindex $shifters $i]] getMaster] getName]
    }
    if {[llength [lsort -unique $names]] != 1} {
        error "shifter column $column mixes [lsort -unique $names], which offsets the rows"
    }
    set master [[$block findInst [lindex $shifters $column]] getMaster]
    lappend column_masters $master
    lappend column_x [expr {[lindex $column_x end] + double([$master getWidth]) / $dbu}]
}

set i 0
foreach inst $shifters {
    set row    [expr {$i / $shifter_columns}]
    set column [expr {$i % $shifter_columns}]
    set x [lindex $column_x $column]
    set y [expr {$core_y + $row * $row_height}]
    set orient [expr {$row % 2 ? "MX" : "R0"}]
    place_inst -name $inst -location [list $x $y] -orientation $orient -status FIRM
    incr i
}


# Taps and end caps
# tapcell leaves the FIRM shifters alone and drops every tap that would
# fall on them.  The row end caps abut them on the left, and in rows 0 and 1
# the right end caps are the only taps right of them.
tapcell -distance 14 -tapcell_master gestep_tap -endcap_master gestep_tap


# Supply nets
add_global_connection -net VDD  -pin_pattern {^VDD$}  -power
add_global_connection -net VSS  -pin_pattern {^VSS$}  -ground
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
global_connect


# Metal1 rails and core ring
# A ring of Metal2 (sides) and Metal3 (top and bottom) in the margin joins
# every VDD rail and every VSS rail at both ends, with Via1 only in the
# margin and nothing over the cells.
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins {Metal2 Metal3}
add_pdn_ring -grid core -layers {Metal3 Metal2} -widths {1.0 1.0} -spacings {0.6 0.6} -core_offsets {1.2 1.2}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal2}
add_pdn_connect -grid core -layers {Metal2 Metal3}
pdngen


# VDDL straps
# The shifter VDDL pins run the full cell height and join end to end, so
# each column is one Metal2 line already.  A leg under each column's pin
# carries it across the bottom margin to a block pin on the die edge, and a
# bar in the margin joins the legs.  A special wire over the shifters
# themselves fails check_placement (DPL-0010, blocked layers), because the
# shifters use Metal2.
set metal2 [[ord::get_db_tech] findLayer Metal2]
set vddl   [$block findNet VDDL]
$vddl setSpecial
$vddl setSigType POWER
set swire [odb::dbSWire_create $vddl ROUTED]
set bterm [odb::dbBTerm_create $vddl VDDL]
$bterm setIoType INOUT
$bterm setSigType POWER
set y_top [expr {round($core_y * $dbu)}]
set legs {}
foreach x [lrange $column_x 0 end-1] master $column_masters {
    set pin [lindex [[lindex [[$master findMTerm VDDL] getMPins] 0] getGeometry] 0]
    set left  [expr {round($x * $dbu) + [$pin xMin]}]
    set right [expr {round($x * $dbu) + [$pin xMax]}]
    lappend legs [list $left $right]
    odb::dbSBox_create $swire $metal2 $left 0 $right $y_top STRIPE
    set bpin [odb::dbBPin_create $bterm]
    $bpin setPlacementStatus FIRM
    odb::dbBox_create $bpin $metal2 $left 0 $right $y_top
}

# Bar between the core and the ring
set y_bar [expr {round(($core_y - 0.6) * $dbu)}]
set half  [expr {([lindex $legs 0 1] - [lindex $legs 0 0]) / 2}]
odb::dbSBox_create $swire $metal2 \
    [lindex $legs 0 0] [expr {$y_bar - $half}] \
    [lindex $legs end 1] [expr {$y_bar + $half}] STRIPE


# Signal pins
# Core requests on the left beside the shifters, nothing on the bottom edge
# where the VDDL pins are.
set_io_pin_constraint -pin_names {sleep_req_lv ret_req_lv wake_ack_lv dbg_force_lv} -region left:*
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude bottom:*


# Placement
set_routing_layers -signal Metal2-Metal4
global_placement -density 0.6
detailed_placement
filler_placement gestep_fill_1


# Routing
# No repair_design: it stops with "no buffers found" until the library has
# a buffer.
global_route -verbose
detailed_route -droute_end_iter 64 -output_drc $out_dir/$design.route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    error "detailed routing left $violations violations, see $out_dir/$design.route_drc.rpt"
}


# Checks
check_placement -verbose
check_power_grid -net VDDL
check_power_grid -net VDD
check_power_grid -net VSS
report_cell_usage
report_design_area


# Results
write_db  $out_dir/$design.odb
write_def $out_dir/$design.def
