* ss_n55C_1v62 sample 2
.param MC_PR_SWITCH=0
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=2 
.temp -55
.param vdd=1.62
