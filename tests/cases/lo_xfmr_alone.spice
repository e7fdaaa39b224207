* lo_xfmr alone, centre taps and substrate at AC ground
.include ../../spice/lo_xfmr.spice
x_xfmr p1 p2 0 s1 s2 0 0 lo_xfmr
