# Primitive cells of the tests

# Tail mirror of the discharge path
leg::mirror t_tail -dev hv_nmos -w 4 -l 1 -ratio {1 8} -dummies 2

# Pair in the other order
leg::pair t_pair -dev npn13G2 -style abab
