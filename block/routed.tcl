# The detailed router's own count of what it left unresolved, from the markers it stores in the block.
# A block that holds no DRC category was never through detailed_route, so that is an error, not a zero.
proc router_violations {block} {
    set category [$block findMarkerCategory DRC]
    if {$category eq "NULL"} {
        error "the block holds no DRC markers from detailed_route"
    }
    return [$category getMarkerCount]
}
