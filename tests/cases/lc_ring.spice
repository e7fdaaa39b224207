* lossless LC across dp dn, 1 nH with 703.6 fF and 100 fF more a code, kicked at 0.1 ns
l_ring dp dn 1n
c_ring dp dn {703.6f + 100f*code}
r_dp dp 0 1g
r_dn dn 0 1g
ikick dn dp pwl(0 0 0.1n 0 0.15n 10m 0.2n 0)
.end
