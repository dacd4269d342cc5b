# Capacitor banks of the tests

# Small units, row by row, with a short last row
leg::capbank t_cap -units 5 -unit 4

# Small units in centroid order, with an empty corner pair
leg::capbank t_cap_cc -units 10 -unit 4 -centroid
