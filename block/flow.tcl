# run by make block (mk/block.mk), which sets TEMPLATE, TECH_LEF, CELL_LEF, LIBERTY, NETLIST, DESIGN and OUT;
# TEMPLATE is the rule table's include that block/template.py writes

proc fail {message} {
    puts stderr "block/flow.tcl: $message"
    exit 1
}

foreach name {TEMPLATE TECH_LEF CELL_LEF LIBERTY NETLIST DESIGN OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {TEMPLATE TECH_LEF CELL_LEF LIBERTY NETLIST} {
    if {![file readable $::env($name)]} {
        fail "no file $::env($name) ($name)"
    }
}
set design $::env(DESIGN)
set out $::env(OUT)
file mkdir $out
source $::env(TEMPLATE)
source [file join [file dirname [info script]] routed.tcl]

# block settings
set utilisation 35
set core_margin 4
set tap_cell TAP
set fill_cell FILL
set power_net VPWR
set ground_net VGND
set strap_width 1.6
set seed 42

# the machine is shared with other jobs
set_thread_count 2

# design
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $design

set block [ord::get_db_block]
set missing {}
foreach master [list $tap_cell $fill_cell] {
    if {[[ord::get_db] findMaster $master] eq "NULL"} {
        lappend missing $master
    }
}
if {$missing ne ""} {
    fail "the cell LEF has no [join $missing { or }]"
}

# floorplan
initialize_floorplan -site $template(site) -utilization $utilisation -aspect_ratio 1 -core_space $core_margin
foreach entry $template(tracks) {
    lassign $entry layer x_offset x_pitch y_offset y_pitch
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}
place_pins -hor_layers met3 -ver_layers met2

# taps at both ends of every row, as signoff's drc lays each cell between taps
tapcell -distance $template(tap_distance) -tapcell_master $tap_cell -endcap_master $tap_cell

# power grid
add_global_connection -net $power_net -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net $power_net -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net $ground_net -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net $ground_net -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power $power_net -ground $ground_net

# the straps are spread over the core as sky130hd's are over a larger one: one pair a half core
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set core_width [expr {([$core xMax] - [$core xMin]) / double($dbu)}]
set core_height [expr {([$core yMax] - [$core yMin]) / double($dbu)}]
set strap_pitch_x [expr {floor($core_width / 2.0)}]
set strap_pitch_y [expr {floor($core_height / 2.0)}]
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width $template(rail_width) -followpins
add_pdn_stripe -grid grid -layer met4 -width $strap_width -pitch $strap_pitch_x -offset [expr {$strap_pitch_x / 4.0}]
add_pdn_stripe -grid grid -layer met5 -width $strap_width -pitch $strap_pitch_y -offset [expr {$strap_pitch_y / 4.0}]
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# placement
global_placement -density [expr {$utilisation / 100.0 + 0.1}]
detailed_placement
check_placement -verbose
filler_placement $fill_cell
check_placement -verbose

# routing
set_routing_layers -signal met1-met5
global_route -verbose
detailed_route -or_seed $seed \
    -output_drc [file join $out $design.drc.rpt] -verbose 1

set violations [router_violations $block]
puts "router violations: $violations"

if {$violations} {
    write_db [file join $out $design.unclean.odb]
    fail "the detailed router left $violations violations, listed in [file join $out $design.drc.rpt]"
}
write_db [file join $out $design.odb]
write_def [file join $out $design.def]
