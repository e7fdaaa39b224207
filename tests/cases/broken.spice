* an instance of a subcircuit that nobody defines
r_load a 0 50
x_missing a c no_such_cell
r_other c 0 50
