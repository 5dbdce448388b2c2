Gate stress test deck
.include cells.spice
* top level
xload vboost vdd 0 mid 0 load
xnot_mos node gate_a 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.end
