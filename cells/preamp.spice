* preamp: resistor-loaded LVT pair with a mode-switched tail and input hold gates
* Junction areas of a single finger of width W: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt preamp inp inn outp outn ibias mode hold vcm vdd vss

* hold delay
* Switch gates are break before make: connect rises only once hold and holdlate
* are both low, and park rises only once both are high.
* 0.84/0.15 and 1.68/0.15: the drawn chain carries about 5 fF of wiring a stage,
* and these put holdlate 0.31 ns after hold at ss_cold, leaving 150 to 250 ps
* from park falling to connect rising across corners (extracted)
Xdelay1n delay1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdelay1p delay1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xdelay2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdelay2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xdelay3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdelay3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xdelay4n holdlate delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdelay4p holdlate delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* connect = nor(hold, holdlate)
* 2.52 um stacked PMOS: connect carries two 4 um switch gates, the connectbar
* inverter and about 16 fF of wiring up to the switches, and must be at half
* supply 0.5 ns after hold falls at ss_cold. The NMOS only pull connect down
* at the start of hold, where the chain gives them 0.3 ns or more.
Xconnectn1 connect hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xconnectn2 connect holdlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xconnectp1 connectstack hold vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
Xconnectp2 connect holdlate connectstack vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* 0.84 NMOS: connectbar carries the two 4/0.35 PMOS switch gates and about
* 17 fF of wiring, and follows connect by about 0.2 ns at ss_cold
Xconnectbarn connectbar connect vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xconnectbarp connectbar connect vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* park = and(hold, holdlate)
* Only parkbarp1 and parkn act when hold falls: 1.26 um against about 15 and
* 10 fF of wiring has park down 0.26 ns after hold at ss_cold, well ahead of
* connect. parkbarp2 stays small to keep holdlate light.
Xparkbarn1 parkbar hold parkstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xparkbarn2 parkstack holdlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xparkbarp1 parkbar hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xparkbarp2 parkbar holdlate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xparkn park parkbar vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xparkp park parkbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* input gates
* LVT transmission gates, because a 1.71 V supply leaves little overdrive at
* mid-rail at ss_cold. 4 um keeps the gate pole above the output pole at
* ss_cold with the 18/0.36 pair, at about 4 fF on each top plate while held.
Xgatepn inp connect gatep vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgatepp inp connectbar gatep vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgatenn inn connect gaten vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgatenp inn connectbar gaten vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park switches to vcm
* smallest LVT gates, with the whole sampling phase to settle
Xparkpn vcm park gatep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xparkpp vcm parkbar gatep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xparknn vcm park gaten vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xparknp vcm parkbar gaten vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
* 18/0.36: 6.5 um2 a device for 2.1 mV of threshold sigma, gm 1.4 mS at 80 uA
* a side and tail node 0.2 V at ss_cold
Xpairp outn gatep tail vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.36 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xpairn outp gaten tail vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.36 ad=5.22 as=5.22 pd=36.58 ps=36.58

* loads
* 1.41/16.2: about 4 kOhm, output common mode 1.32 V at its lowest (ff with
* high passives, 1.71 V, 105 C)
Xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=16.2
Xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=16.2

* output bandwidth
* 2x2 um MIM (about 10 fF) with the latch input and the pair's own drain puts
* the bandwidth at 1.4 GHz at ff_hot, which bounds the noise bandwidth.
Xbandp outp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xbandn outn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bias reference, 10 uA
* The replica holds the reference unit's drain at the tail voltage, so the
* mirror units all see the same Vds and the tail is 16 times ibias at every
* corner. It runs at the pair's current density. A 1 um replica sat 50 mV low
* from its narrow-width threshold.
Xreplica ibias vcm mirror vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.36 ad=0.65 as=0.65 pd=5.08 ps=5.08
* 4/0.5 units: Vdsat 0.08 V at ss_cold, small gate area for a fast mode change
Xreference mirror ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, four groups of 40 uA
Xtail1a tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail1b tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail1c tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail1d tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail2a tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail2b tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail2c tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail2d tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail3a tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail3b tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail3c tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail3d tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail4a tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail4b tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail4c tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail4d tail biasfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mode switch on the fast groups' gates
* In slow mode the three fast groups' gates are grounded rather than their
* drains opened, so the tail keeps its headroom.
Xmodebarn modebar mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmodebarp modebar mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 1/0.15 pass: the tail is back within 1% about 25 ns after a change to fast mode
Xmodepass ibias mode biasfast vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmodeoff biasfast modebar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends preamp
