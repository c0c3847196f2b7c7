# run by python3 -m merta.timing sta (make timing), which sets DESIGN, ODB, LIBERTY, SPEF, LOAD_PF,
# INPUT_SLEW_NS, DENSITY, CONSTANTS and REPORT; merta.timing.sta reads the report that this script writes

proc fail {message} {
    puts stderr "block/sta.tcl: $message"
    exit 1
}

foreach name {DESIGN ODB LIBERTY SPEF LOAD_PF INPUT_SLEW_NS DENSITY CONSTANTS REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {ODB LIBERTY SPEF} {
    if {![file readable $::env($name)]} {
        fail "no file $::env($name) ($name)"
    }
}
set report $::env(REPORT)
file delete -force $report

# The block is combinational, so every input to every output gets one bound. It lies far above any
# path, and the slack then orders the paths by their delay alone.
set bound_ns 100

set_thread_count 2

# design
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
set block [ord::get_db_block]
if {[$block getName] ne $::env(DESIGN)} {
    fail "$::env(ODB) holds [$block getName], not $::env(DESIGN)"
}
read_spef $::env(SPEF)

# constraints
set_max_delay $bound_ns -from [all_inputs] -to [all_outputs]
set_input_transition $::env(INPUT_SLEW_NS) [all_inputs]
set_load $::env(LOAD_PF) [all_outputs]
set_power_activity -input -density $::env(DENSITY) -duty 0.5

# OpenSTA gives a tie cell's outputs the default activity, as if they toggled, so they are held here
foreach {pin level} $::env(CONSTANTS) {
    set found [get_pins -quiet $pin]
    if {[llength $found] != 1} {
        fail "no pin $pin to hold at $level"
    }
    set_power_activity -pins $found -density 0 -duty $level
}

# area
set dbu [$block getDbUnitsPerMicron]
proc microns {value} {
    return [format %.4f [expr {$value / double($::dbu)}]]
}
set counts [dict create logic 0 tap 0 fill 0]
set areas [dict create logic 0 tap 0 fill 0]
set logic {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    switch [$master getType] {
        CORE_WELLTAP {set kind tap}
        CORE_SPACER {set kind fill}
        default {
            set kind logic
            lappend logic [$inst getName]
        }
    }
    dict incr counts $kind
    dict set areas $kind [expr {[dict get $areas $kind] + [$master getWidth] * double([$master getHeight])}]
}
set rows [$block getRows]
set site [[lindex $rows 0] getSite]
set core [$block getCoreArea]
set die [$block getDieArea]

proc section {name} {
    set channel [open $::report a]
    puts $channel "== $name"
    close $channel
}

set channel [open $report w]
puts $channel "# written by block/sta.tcl for $::env(DESIGN) with [file tail $::env(LIBERTY)] in OpenROAD [ord::openroad_version]"
puts $channel "== setup"
foreach name {DESIGN ODB LIBERTY SPEF LOAD_PF INPUT_SLEW_NS DENSITY CONSTANTS} {
    puts $channel "[string tolower $name] $::env($name)"
}
puts $channel "bound_ns $bound_ns"
puts $channel "== area"
puts $channel "site [$site getName] [microns [$site getWidth]] [microns [$site getHeight]]"
set sites 0
foreach row $rows {
    incr sites [$row getSiteCount]
}
puts $channel "rows [llength $rows] $sites"
puts $channel "core [microns [$core xMin]] [microns [$core yMin]] [microns [$core xMax]] [microns [$core yMax]]"
puts $channel "die [microns [$die xMin]] [microns [$die yMin]] [microns [$die xMax]] [microns [$die yMax]]"
foreach kind {logic tap fill} {
    set area [format %.4f [expr {[dict get $areas $kind] / double($dbu) / $dbu}]]
    puts $channel "cells $kind [dict get $counts $kind] $area"
}
close $channel

# reports
section annotation
report_parasitic_annotation -report_unannotated >> $report
section fanout
set channel [open $report a]
foreach net [$block getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    set loads 0
    foreach iterm [$net getITerms] {
        if {[$iterm isInputSignal]} {
            incr loads
        }
    }
    foreach bterm [$net getBTerms] {
        if {[$bterm getIoType] eq "OUTPUT"} {
            incr loads
        }
    }
    set timed [sta::find_net [$net getName]]
    if {$timed eq "NULL"} {
        fail "OpenSTA has no net [$net getName]"
    }
    set farads [$timed capacitance [sta::cmd_scene] max]
    puts $channel "[$net getName] $loads [format %.5f [expr {$farads * 1e12}]]"
}
close $channel
section paths
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -unique_paths_to_endpoint \
    -fields {slew cap input_pin fanout} -digits 4 >> $report
section power
report_power -digits 4 >> $report
report_power -instances [get_cells $logic] -digits 4 >> $report
section end
