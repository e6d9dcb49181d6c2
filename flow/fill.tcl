# Fillers ahead of detailed routing

# Fill every empty site, then check the rows
filler_placement $::env(FILL_CELLS)
check_placement
