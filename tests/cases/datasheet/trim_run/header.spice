* ss_hot, a test case of tools/plot_trim_band.py in the form that signoff writes
.param MC_MM_SWITCH=0
.option seed=1
.temp 85
.param vdd=1.71
