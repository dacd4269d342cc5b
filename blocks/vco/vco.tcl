# VCO primitives

# Output mirror and switch pair, as the architecture gives them
leg::mirror m_out -dev hv_pmos -w 4 -l 1 -ratio {1 4} -dummies 1
leg::pair q_sw -dev npn13G2 -style abba
