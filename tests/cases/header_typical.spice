* typical conditions without device models
.temp 27
.param vdd=1.2
