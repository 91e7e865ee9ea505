# Fill ahead of detailed routing

# Place the fill cells before the router runs, so that it routes around their Metal1 and the
# stock fill step after it finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
