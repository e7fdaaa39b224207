* unequal coupled windings, 2 nH on a and 0.5 nH on c d, k 0.6
r_one a a_l 1
l_one a_l 0 2n
r_two c c_l 0.5
l_two c_l d 0.5n
r_float d 0 1meg
k_windings l_one l_two 0.6
