* ff temp=105
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.option seed=1 method=trap
.temp 105
.param vdd=1.89
