# fillers go in ahead of detailed routing, which then routes around their rails
filler_placement $::env(FILL_CELLS)
check_placement
