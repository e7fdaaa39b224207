* LC across dp dn kicked below its limited swing, which it reaches within 1 % only after about 9 ns
l_ring dp dn 1n
c_ring dp dn 703.6f
b_limit dp dn i={-4e-4 * v(dp, dn) * (1 - v(dp, dn) * v(dp, dn) / 0.25) * (time > 0.3n)}
r_dp dp 0 1g
r_dn dn 0 1g
ikick dn dp pwl(0 0 0.1n 0 0.15n 6m 0.2n 0)
.end
