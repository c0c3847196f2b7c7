# with MAG_DIR and CELLS in the environment; writes CELL.lef into the current folder
# Magic reports a Tcl error in a script and still exits 0, so every error is caught here and ends the run with 1
if {[catch {
    drc off
    locking disable
    addpath $::env(MAG_DIR)
    foreach cell $::env(CELLS) {
        load $cell
        select top cell
        # a well tap joins each well to its rail, and Magic would write the rails under the well's pin,
        # so its LEF gives the rails alone, as the kit's tapvpwrvgnd_1 does
        if {[string match "*WELLTAP*" [property LEFclass]]} {
            foreach well {VPB VNB} {
                port $well remove
            }
        }
        lef write $cell.lef
        if {![file exists $cell.lef]} {
            error "lef write wrote no $cell.lef"
        }
        puts "wrote $cell.lef"
    }
} message]} {
    puts "magic/lef.tcl: $message"
    exit 1
}
quit -noprompt
