* tt, as signoff writes the header, with the kit's folder filled in by the test
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @COMBINED@/continuous/parameters_fet_tt.spice
.include @COMBINED@/continuous/parameters_res_nom.spice
.include @COMBINED@/continuous/parameters_cap_nom.spice
.include @COMBINED@/continuous/models_global.spice
.include @COMBINED@/continuous/models_fet.spice
.include @COMBINED@/continuous/models_bjt.spice
.include @COMBINED@/continuous/models_diodes.spice
.include @COMBINED@/continuous/models_resistors.spice
.include @COMBINED@/continuous/models_capacitors.spice
.include @COMBINED@/corners/tt.spice
.include @COMBINED@/corners/tt/specialized_cells.spice
.include @COMBINED@/rescap/res_typical__cap_typical.spice
.include @COMBINED@/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param vdd=1.8
