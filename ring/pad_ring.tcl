set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref
set out $::env(RING_OUT)
set slice_lef $::env(RING_SLICE_LEF)

# LIBRARIES
read_lef $kit/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell/lef/sg13g2_stdcell.lef
read_lef $kit/sg13g2_io/lef/sg13g2_io.lef
foreach lef $slice_lef { read_lef $lef }
read_liberty $kit/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $kit/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib
foreach lib $::env(RING_SLICE_LIB) { read_liberty $lib }
read_verilog $::env(RING_VERILOG)
link_design pad_ring

# FLOORPLAN
initialize_floorplan -die_area {0 0 1040 240} -core_area {20.16 204.12 1019.52 219.24} -site CoreSite
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

# PADS AND SLICES
# Each slice sits on its output pad's origin. The inverters meet in every neighbour pair of R0
# and MY, and the buffer sits in both.
for {set number 0} {$number < 13} {incr number} {
  place_inst -name pad$number -location [list [expr {80 * $number}] 0] -orientation R0 -status FIRM
}
foreach {number turn} {1 R0 2 MY 3 MY 4 R0 5 R0 6 MY} {
  place_inst -name slice$number -location [list [expr {80 * $number}] 180] -orientation $turn -status FIRM
}

# CORE CELLS
# The drivers sit in the first row over the input pad that they read, so that their nets run
# along the core edge to the slices and pads.
foreach {number x} {1 20.16 2 30.24 3 40.32 4 50.4 5 60.48 6 70.56} {
  place_inst -name driver$number -location [list $x 204.12] -orientation R0 -status PLACED
}
detailed_placement
filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}

# POWER
add_global_connection -net vdd -pin_pattern {^vdd$} -power
add_global_connection -net vdd -pin_pattern {^VDD$} -power
add_global_connection -net vss -pin_pattern {^vss$} -ground
add_global_connection -net vss -pin_pattern {^VSS$} -ground
add_global_connection -net iovdd -pin_pattern {^iovdd$} -power
add_global_connection -net iovss -pin_pattern {^iovss$} -ground
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
global_connect
set_voltage_domain -name CORE -power vdd -ground vss
define_pdn_grid -name core -voltage_domains CORE
add_pdn_ring -grid core -layers {TopMetal1 TopMetal2} -widths 5.0 -spacings 2.0 -core_offsets 2.0
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_stripe -grid core -layer TopMetal1 -width 2.2 -pitch 75.6 -offset 13.6 -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {TopMetal1 TopMetal2}
pdngen

# PAD DROPS
# pdngen finds no pad pin that faces the ring, because the pads' vdd and vss run along the row.
# They lie on TopMetal1 with vss nearer the core, so vdd comes down on TopMetal2 over vss and
# lands on vdd through TopVia2, and vss comes down on TopMetal1 under the vdd ring's TopMetal2
# side. The vss drop also takes the slices' VSS rail (Metal3) through a via stack, since the
# slices join it by abutment. The vias are those that pdngen made for the ring, so their names
# are checked first.
proc um {value} { return [expr {round($value * 1000)}] }
proc block_via {name} {
  set via [[ord::get_db_block] findVia $name]
  if {$via eq "NULL"} { error "pdngen made no via $name" }
  return $via
}
proc drop {net layer x y1 y2 vias} {
  set wire [odb::dbSWire_create [[ord::get_db_block] findNet $net] ROUTED]
  odb::dbSBox_create $wire [[ord::get_db_tech] findLayer $layer] [um [expr {$x - 2.5}]] [um $y1] [um [expr {$x + 2.5}]] [um $y2] STRIPE
  foreach {name y} $vias { odb::dbSBox_create $wire [block_via $name] [um $x] [um $y] STRIPE }
}
set top_via via6_7_5000_5000_2_2_1960_1960
set rail_vias {}
foreach y {181.5 182.5} {
  foreach name {via3_4_5000_440_1_12_410_410 via4_5_5000_440_1_12_410_410 via5_6_5000_440_1_5_840_840} {
    lappend rail_vias $name $y
  }
}
drop vdd TopMetal2 600.0 141.0 195.12 [list $top_via 149.0]
drop vss TopMetal1 87.5 162.0 202.12 [concat [list $top_via 199.62] $rail_vias]

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -droute_end_iter 64 -or_seed 1 -output_drc $out/route_drc.rpt -verbose 1
write_def $out/pad_ring.def
write_db $out/pad_ring.odb
