* latch: double-tail comparator latch, evaluates while clk is high
* Junction areas of a single finger of width W: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt latch inp inn clk outp outn vdd vss

* clock inverter
* The 0.42 um PMOS slows the rising clkbar edge on purpose, because a fast edge
* coupled through the head's gate and pushed head and the high output about
* 0.1 V above vdd at each reset.
Xclockn clkbar clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclockp clkbar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input stage
* 1 um foot limits the current, so the input stage integrates a little longer
* at the preamp's high output common mode
Xfoot foot clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6/0.2 inputs: four times the gate area of 2/0.15, which halves their
* threshold mismatch
Xinputp firstp inp foot vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinputn firstn inn foot vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.5 um precharge: resets in well under the 4 ns low phase
Xprechargep firstp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xprechargen firstn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output stage
* 4 um head: at 2 um the drawn latch missed 0.75 ns at ss_cold. The losing
* output still peaks near 0.57 V at tt and 0.65 V at ff_hot, as it did at 2 um.
Xhead head clkbar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6/0.2 cross-coupled PMOS: their threshold mismatch was the largest part of
* the offset at 2/0.15. L = 0.3 halved the regeneration speed, 0.2 does not.
Xcrossp outp outn head vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcrossn outn outp head vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xkeepp outp outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkeepn outn outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release switches
* The side whose input stage node falls first is released first, so firstp
* (pulled down by inp) holds outp. 2/0.3 holds both outputs low in reset, with
* half the threshold mismatch of 1/0.15.
Xreleasep outp firstp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreleasen outn firstn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends latch
