* ideal bank stand-in, 100 fF and 4 fF a code across gp gn
.param code=0
c_bank gp gn {100f + 4f*code}
r_gp gp 0 1g
r_gn gn 0 1g
itest gn gp dc 0 ac 1
.end
