# Stress measures that ngspice refused

The first stress measures wrote one `.meas ... par()` line for each sg13_lv device. ngspice stops with "More than 99 function calls to par()". Each device now has a behavioural source whose node carries its largest terminal voltage, and a plain `.meas max` of that node.

A later version of the lo bench measured the divider in a `.control` section. ngspice then evaluated the deck's `.meas` lines a second time after the section, where every `param` measure failed, and the sign-off tool rightly refused the run. The lo bench keeps all its measures in the netlist.
