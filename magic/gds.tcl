# with MAG_DIR and CELLS in the environment; writes CELL.gds into the current folder
# Magic reports a Tcl error in a script and still exits 0, so every error is caught here and ends the run with 1
if {[catch {
    drc off
    locking disable
    addpath $::env(MAG_DIR)
    foreach cell $::env(CELLS) {
        load $cell
        select top cell
        expand
        gds write $cell.gds
        if {![file exists $cell.gds]} {
            error "gds write wrote no $cell.gds"
        }
        puts "wrote $cell.gds"
    }
} message]} {
    puts "magic/gds.tcl: $message"
    exit 1
}
quit -noprompt
