* two devices for a stress test case
.subckt pair a b c vdd vss
xone a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtwo vdd a b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pair
.subckt other x y
xthree x y x y sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
