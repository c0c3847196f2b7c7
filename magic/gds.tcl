# with MAG_DIR, GDS_DIR and CELLS in the environment
drc off
locking disable
addpath $::env(MAG_DIR)
foreach cell $::env(CELLS) {
    load $cell
    select top cell
    expand
    gds write $::env(GDS_DIR)/$cell.gds
    puts "wrote $::env(GDS_DIR)/$cell.gds"
}
quit -noprompt
