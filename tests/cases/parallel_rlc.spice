* parallel RLC on port a, resonant at 6.000 GHz, and a plain 50 ohm on port c
r_tank a 0 1k
l_tank a 0 1n
c_tank a 0 703.6f
r_plain c 0 50
