* LC across dp dn with a Q of about 26, so the swing decays through the reading
l_ring dp dn 1n
c_ring dp dn 703.6f
r_loss dp dn 1k
r_dp dp 0 1g
r_dn dn 0 1g
ikick dn dp pwl(0 0 0.1n 0 0.15n 10m 0.2n 0)
.end
