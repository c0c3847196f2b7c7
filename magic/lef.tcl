# with MAG_DIR, LEF_DIR and CELLS in the environment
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
    lef write $::env(LEF_DIR)/$cell.lef
    puts "wrote $::env(LEF_DIR)/$cell.lef"
}
quit -noprompt
