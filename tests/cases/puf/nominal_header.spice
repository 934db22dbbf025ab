* tt_025C_1v80
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.option seed=1 
.temp 25
.param vdd=1.8
