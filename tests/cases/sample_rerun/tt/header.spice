* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param mismatch_factor=1
.include models/continuous/parameters_fet_tt.spice
.include models/corners/tt.spice
.option seed=1 
.temp 27
.param vdd=1.8
