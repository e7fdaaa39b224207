* lo6g frequency from near the settled swing, for the steps bench
.include tank_drive.spice

* The tail node starts at about its running level, because the step that it takes as the
* swing grows pulls vbt through the tail devices' overlap, and vbt then takes about 10 ns to
* return. The larger kick puts the swing near its settled value in the first cycle.
.ic v(xcore.xpair.tail)={0.486*vdd}
ikick_settle dn dp pwl(0 0 0.1n 0 0.15n 14m 0.2n 0)
.end
