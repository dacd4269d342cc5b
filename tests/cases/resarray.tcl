# Resistor arrays of the tests

# Wide strips, groups of 2 and 3 so that chain ends fall on both sides
leg::resarray t_res -dev rppd -w 1 -l 10 -units {2 3} -dummies 1
