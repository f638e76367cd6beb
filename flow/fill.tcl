# Filler before detailed routing

# Placed here, the fillers are routed around and the router's check covers them
filler_placement $::env(FILL_CELLS)
check_placement
