* deck that aborts its transient, whose log is tests/cases/abort_timestep.log (ngspice 45, ngspice -b abort_timestep.sp)
v1 in 0 pulse(0 1 1n 1p 1p 1n 2n)
b1 out 0 i = v(in) > 0.5 ? 1e6*(v(out)-0.3)^3 + 1e-3 : -1e-3
c1 out 0 1f
.options method=trap
.control
tran 1p 5n
wrdata abort_timestep.dat v(out)
.endc
.end
