# OpenROAD in batch (make block, through python -m epsilon_rail.block): the block of every row
# cell placed and routed on er_slice rows. Its inputs come through the environment; it writes
# $BLOCK_OUT/$BLOCK.def and .odb and prints its figures as `BLOCK name = value` lines.
foreach name {BLOCK BLOCK_OUT BLOCK_NETLIST TECH_LEF SITE_LEF CELL_LEFS SITE LIBERTY FILLERS} {
    if {![info exists ::env($name)]} {
        error "block.tcl: $name is not set"
    }
}
set out $::env(BLOCK_OUT)
set_thread_count 2

# READ
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
read_liberty $::env(LIBERTY)
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK)

# FLOORPLAN
# initialize_floorplan flips every second row about x (FS), so VSS meets VSS and VDD meets VDD
initialize_floorplan -site $::env(SITE) -utilization 50 -aspect_ratio 1.0 -core_space 5.44
make_tracks

# POWER
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins met4
# the slices' rails are 0.30 inside each edge, so two rows share a 0.60 rail
add_pdn_stripe -grid core -layer met1 -width 0.60 -followpins -extend_to_core_ring
add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch 13.60 -offset 3.40
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# PLACEMENT
place_pins -hor_layers met3 -ver_layers met2
# two free sites east of every cell: the pins are met2 bars on the 0.34 um tracks that end on
# the east edge, and a via onto a bar between two others breaks met2.2, so the router leaves
# them along the bar into the gap (architecture section 3, pins)
set_placement_padding -global -right 2
global_placement -density 0.6
detailed_placement
check_placement
filler_placement $::env(FILLERS)
check_placement

# ROUTING
set_routing_layers -signal met2-met5
global_route
detailed_route -output_drc $out/drc.rpt -droute_end_iter 64
check_placement

# FIGURES
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set cells_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE_SPACER"} {
        set cells_area [expr {$cells_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
puts "BLOCK core_area_um2 = [format %.3f $core_area]"
puts "BLOCK utilisation_pct = [format %.2f [expr {100.0 * $cells_area / $core_area}]]"
puts "BLOCK rows = [llength [$block getRows]]"

write_def $out/$::env(BLOCK).def
write_db $out/$::env(BLOCK).odb
