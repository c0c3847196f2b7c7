# The detailed router's own count of what it left unresolved, from the markers it stores in the block.
# A block that holds no DRC category was never through detailed_route, so that is an error, not a zero.
proc router_violations {block} {
    set category [$block findMarkerCategory DRC]
    if {$category eq "NULL"} {
        error "the block holds no DRC markers from detailed_route"
    }
    return [$category getMarkerCount]
}

# Every row edge, where the rails are centred, must lie midway between two li1 and two met1 tracks,
# and every site edge midway between two li1 columns; the pins then sit on the tracks in either flip.
proc row_tracks_check {block tracks} {
    set dbu [$block getDbUnitsPerMicron]
    set rows [$block getRows]
    if {$rows eq ""} {
        error "the floorplan holds no rows"
    }
    foreach entry $tracks {
        lassign $entry layer x_offset x_pitch y_offset y_pitch
        if {$layer ni {li1 met1}} {
            continue
        }
        foreach name {x_offset x_pitch y_offset y_pitch} {
            set $name [expr {round([set $name] * $dbu)}]
        }
        foreach row $rows {
            set box [$row getBBox]
            foreach y [list [$box yMin] [$box yMax]] {
                if {2 * (($y - $y_offset) % $y_pitch) != $y_pitch} {
                    error "row [$row getName] has an edge at y = [expr {$y / double($dbu)}] um, not midway between $layer tracks"
                }
            }
            if {$layer eq "li1" && 2 * (([$box xMin] - $x_offset) % $x_pitch) != $x_pitch} {
                error "row [$row getName] starts at x = [expr {[$box xMin] / double($dbu)}] um, not midway between li1 tracks"
            }
        }
    }
}

# The count of nets in a written SPEF, which must hold one *D_NET for each routed signal net of the block.
proc spef_nets_check {block path} {
    set routed 0
    foreach net [$block getNets] {
        if {[$net getSigType] eq "SIGNAL" && [$net getWire] ne "NULL"} {
            incr routed
        }
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {![string match "\\*SPEF *" $text]} {
        error "$path is not a SPEF file"
    }
    set found [regexp -all -line {^\*D_NET\s+\S+\s+[0-9.eE+-]+\s*$} $text]
    set ended [regexp -all -line {^\*END\s*$} $text]
    if {$found != $routed || $ended != $found} {
        error "$path holds $found nets with $ended ends for the block's $routed routed signal nets"
    }
    return $found
}
