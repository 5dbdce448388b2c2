* two levels of hierarchy
.subckt load boost vdd vss mid
+ body
xswitch mid boost vss body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; inline comment
xpair vdd inner vss
+ pair
.ends load

.subckt pair supply node vss
xp node node supply supply sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xr node vss sky130_fd_pr__res_high_po_0p35 l=2
.ends pair
