* two coupled windings with series loss and no DC path to ground, 1.5 nH on a b and 0.8 nH on c d, k 0.5
r_one a a_l 2
l_one a_l b 1.5n
r_two c c_l 1
l_two c_l d 0.8n
k_windings l_one l_two 0.5
