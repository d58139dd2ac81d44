* run at ss_cold, 1.08 V, -40 C
.option seed=1 method=gear reltol=1e-4
.temp -40
.param vdd=1.08
.param vddd=1.08
.param slow=1
.include cells.spice
.end
