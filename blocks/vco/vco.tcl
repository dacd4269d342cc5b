# VCO primitives

# Output mirror, switch pair and their guard ring
leg::mirror m_out -dev hv_pmos -w 4 -l 1 -ratio {1 4} -dummies 1
leg::pair q_sw -dev npn13G2 -style abba
leg::ring g_vco -around {q_sw m_out} -kind psub

# Hysteresis divider and timing capacitor
leg::resarray r_hys -dev rppd -units {1 9} -dummies 2
leg::capbank c_tim -units 16 -centroid
