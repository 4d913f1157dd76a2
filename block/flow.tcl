# attune.block sets tech_lef, site_lef, cell_lefs, netlist, top, tracks_tcl, out, utilisation,
# core_margin, tap_distance, layers and rcx_rules, and reads the lines that start with attune-block
read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
  read_lef $lef
}
read_verilog $netlist
link_design $top

# rows of attune_site, with the tracks of the cells' pin test
initialize_floorplan -utilization $utilisation -aspect_ratio 1 -core_space $core_margin -site attune_site
source $tracks_tcl

# a tap at each row end and at most tap_distance apart, so that no well or substrate point is
# farther from a tie than LU.a allows
tapcell -distance $tap_distance -tapcell_master attune_tap

# rails on Metal1 joined at their ends to a ring, so that no supply via lands on a cell
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_ring -grid grid -layers {Metal5 Metal4} -widths 1.0 -spacings 0.6 -core_offsets 0.8
add_pdn_stripe -grid grid -layer Metal1 -width 0.31 -followpins -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# ports on the die edges, then cells
place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -skip_io -density [expr {$utilisation / 100.0 + 0.1}]
place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -density [expr {$utilisation / 100.0 + 0.1}]
detailed_placement
filler_placement attune_tap
check_placement -verbose

# routing
set_routing_layers -signal $layers
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
puts "attune-block violations $violations"

write_db $out/$top.odb
write_def $out/$top.def
write_verilog $out/$top.routed.v

# parasitics of the routed wires, for block timing and the path bench
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules
write_spef $out/$top.spef

# figures for the report; the wire length is the router's own line
set block [ord::get_db_block]
set units [$block getDefUnits]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "attune-block die [expr {double([$die dx]) / $units}] [expr {double([$die dy]) / $units}]"
puts "attune-block core [expr {double([$core dx]) / $units}] [expr {double([$core dy]) / $units}]"
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr {double([$master getWidth]) * [$master getHeight] / $units / $units}]
  puts "attune-block instance [$inst getName] [$master getName] $area"
}
puts "attune-block done"
