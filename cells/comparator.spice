* comparator: preamp, double-tail latch and decision holder
.subckt comparator inp inn ibias mode hold vcm clk cmpen dp dn vdd vss

xpreamp inp inn prep pren ibias mode hold vcm vdd vss preamp
xlatch prep pren latchclk latchp latchn vdd vss latch

* decision holder
xsetp latchn dn vss vss vdd vdd dp sky130_fd_sc_hd__nor2_1
xsetn latchp dp vss vss vdd vdd dn sky130_fd_sc_hd__nor2_1

* latch clock, high while clk is low and cmpen is high
xclkgate clk cmpen vss vss vdd vdd latchclk sky130_fd_sc_hd__nor2b_1

* wire loads, estimated at about 0.1 fF/um
cprep prep vss 2f
cpren pren vss 2f
clatchp latchp vss 1f
clatchn latchn vss 1f
clatchclk latchclk vss 2f
cdp dp vss 2f
cdn dn vss 1f
.ends comparator
