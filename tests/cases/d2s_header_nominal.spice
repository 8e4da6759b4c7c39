* ss
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 
.temp 125
.param vdd=1.71
