Deck with an instance short of ports
.subckt pair supply node vss
xp node node supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.35
.ends pair
xpair vdd mid pair
.end
