# run by make block (mk/block.mk), which sets every name of the environment below;
# TEMPLATE is the rule table's include that block/template.py writes

proc fail {message} {
    puts stderr "block/flow.tcl: $message"
    exit 1
}

set inputs {TEMPLATE TECH_LEF CELL_LEF LIBERTY NETLIST RCX_RULES}
foreach name [concat $inputs {DESIGN OUT TAP_CELL FILL_CELLS POWER_PINS GROUND_PINS}] {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        fail "$name is not set"
    }
}
foreach name $inputs {
    if {![file readable $::env($name)]} {
        fail "no file $::env($name) ($name)"
    }
}
set design $::env(DESIGN)
set out $::env(OUT)
file mkdir $out
source $::env(TEMPLATE)
source [file join [file dirname [info script]] routed.tcl]

# library settings
set tap_cell $::env(TAP_CELL)
set fill_cells $::env(FILL_CELLS)
set power_pins $::env(POWER_PINS)
set ground_pins $::env(GROUND_PINS)

# block settings, the same for every library
set utilisation 35
set core_margin 4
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
foreach master [concat [list $tap_cell] $fill_cells] {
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
row_tracks_check $block $template(tracks)
place_pins -hor_layers met3 -ver_layers met2

# taps at both ends of every row, as signoff's drc lays each cell between taps
tapcell -distance $template(tap_distance) -tapcell_master $tap_cell -endcap_master $tap_cell

# power grid
foreach pin $power_pins {
    add_global_connection -net $power_net -inst_pattern {.*} -pin_pattern "^$pin\$" -power
}
foreach pin $ground_pins {
    add_global_connection -net $ground_net -inst_pattern {.*} -pin_pattern "^$pin\$" -ground
}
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
filler_placement $fill_cells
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
# results are written under other names first and renamed together, so a failed run leaves none of them
set out [file normalize $out]
set results [lmap suffix {odb def spef} {file join $out $design.$suffix}]
lassign $results odb def spef
# extract_parasitics orders the wires anew, so the database and DEF are written before it
write_db $odb.partial
write_def $def.partial

# parasitics
# extract_parasitics leaves DESIGN.totCap in the working folder, so it runs in the block's own
set rules [file normalize $::env(RCX_RULES)]
set here [pwd]
cd $out
define_process_corner -ext_model_index 0 nom
extract_parasitics -ext_model_file $rules
file delete $design.totCap
cd $here
write_spef $spef.partial
puts "parasitics: [spef_nets_check $block $spef.partial] nets"

foreach path $results {
    file rename -force $path.partial $path
}
