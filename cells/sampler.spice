* Bootstrapped NMOS sampling switch, tracks while sample is high
* Junction areas of a single finger of width W: ad = as = 0.29*W, pd = ps = 2*W + 0.58

.subckt sampler in out sample vdd vss

* clock inverters
* 1.5/0.15 and 3/0.15: a third of the track stage
xholdn hold sample vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xholdp hold sample vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 4/0.15: this NMOS sinks the whole gate discharge through guard, so it sets the turn-off delay
xtrackn track hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: lifts the guard source to vdd before the gate is boosted
xtrackp track hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum stage, drives only the base device
xresetn reset track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetp reset track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* main switch
* 6/0.15: Ron under 300 Ohm at 1.3 V input with Vgs of 1.45 V
xswitch in gate out vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* boost capacitor and its charging
* 14 x 14 um, about 400 fF: ten times the load on the boosted nodes, so Vgs stays near 0.9 vdd
xboost boost base sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 1/0.15: tops up the boost capacitor within a few ns of each hold phase
xcharge vdd gate boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: pulls base to vss within 0.1 ns
xbase base reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boosted gate drive
* The n-wells of connect, disable and charge sit on boost, which reaches vin + vdd. They need a
* well of their own, and its capacitance to substrate adds to the boost node.
* 1/0.15: kept narrow so that the pull-down overcomes it at turn-off without draining the
* boost capacitor. The gate still rises within 0.3 ns.
xconnect gate enable boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: lifts enable to boost as soon as the gate starts to fall
xdisable enable gate boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15: holds enable at base while tracking, carries no current
xenable enable gate base vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1/0.15: must overcome disable to pull enable low at turn-on
xstart enable track base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/0.15: keep-on device, charges the capacitor bottom to the input as the gate rises
xkeep base gate in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate pull-down
* The cascode source goes to the track clock rather than to vss. It then sits at vdd while the
* gate is boosted, so the cascode's drain to source stays near the input voltage.
* 4/0.15: same width as the track NMOS in series with it
xguard gate vdd track vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sampler
