power: converter power at 10 MS/s, then at 2 MS/s after a mode change

.param T = 8.333333n
.param edge = 100p
.param vcm = 0.9
.param level = {(88 - 127.5) * 6.25m / 2}

* converter supplies from a ramp, references through 10 Ohm
vsupply vdd 0 pwl(0 0 100n {vdd})
vrefpsource refpsource 0 pwl(0 0 100n 1.4)
rrefp refpsource vrefp 10
vrefnsource refnsource 0 pwl(0 0 100n 0.4)
rrefn refnsource vrefn 10
vcmsource cmsource 0 pwl(0 0 100n {vcm})
rcm cmsource vcm 10
ibias vdd ibias pwl(0 0 100n 10u)

* bench logic on its own supply, left out of the converter's power
vbench vddbench 0 pwl(0 0 100n {vdd})

* a code near the lower quarter through 50 Ohm
vinputp sourcep 0 pwl(0 0 100n {vcm + level})
vinputn sourcen 0 pwl(0 0 100n {vcm - level})
rsourcep sourcep vinp 50
rsourcen sourcen vinn 50

* Bench clock: 120 MHz, then 24 MHz from 130T. The select and the mode pin
* change at 129.75T, when both clocks are low, so the clock has no runt.
* Each clock runs only around its own mode, because the idle clock's edges
* at the mux would cost time steps and change nothing.
vfastclock fastsource 0 pulse(0 {vdd} 0 {edge} {edge} {T/2 - edge} {T} 130)
vslowclock slowsource 0 pulse(0 {vdd} {125*T} {edge} {edge} {2.5*T - edge} {5*T})
vselect selectsource 0 pwl(0 0 {129.75*T} 0 {129.75*T + edge} {vdd})
xclockmux fastsource slowsource selectsource 0 0 vddbench vddbench clocksource sky130_fd_sc_hd__mux2_1
xclockbuffer clocksource 0 0 vddbench vddbench clk sky130_fd_sc_hd__clkbuf_4
vreset resetsource 0 pwl(0 0 {18.5*T} 0 {18.5*T + edge} {vdd})
xresetbuffer resetsource 0 0 vddbench vddbench rst_n sky130_fd_sc_hd__buf_1
vmode modesource 0 pwl(0 0 100n {vdd} {129.75*T} {vdd} {129.75*T + edge} 0)
xmodebuffer modesource 0 0 vddbench vddbench mode sky130_fd_sc_hd__buf_1

* weight write port held idle, so the registers keep the nominal table
vweight weightsource 0 0
xweightbuffer weightsource 0 0 vddbench vddbench weightidle sky130_fd_sc_hd__buf_1

* converter
xcore vinp vinn vrefp vrefn vcm ibias mode clk cmpen sample rstl
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 dp dn vdd 0 adc_core

* controller and correction
* The delay covers the slowest clock-to-output of the routed logic's ports
* that drive the converter, 1.77 ns at ss_n40C_1v60 with the 5% derate (flow
* bench).
.model controller d_cosim simulation = "$ROOT/build/cosim/sar_logic.so" delay = 1.9n
xcontroller clk rst_n dp weightidle sample rstl cmpen b1 b2 b3 b4 b5 b6 b7 b8 b9
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 valid code7 code6 code5 code4 code3 code2 code1 code0 word_valid
+ vddbench controlled

.control
set num_threads=1
save v(valid) v(mode)
+ v(vdd) i(vsupply) v(vrefp) i(vrefpsource) v(vrefn) i(vrefnsource) v(vcm) i(vcmsource)
+ v(word_valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* Nine fast conversions, the one that the mode change cuts, then nine slow
* ones, and the last one's word in the next cycle 0. Between edges the 1 ns
* step limit gives the same powers and codes as 250 ps.
tran 20p 5470n 0 1n uic
wrdata power.txt v(valid) v(mode)
+ v(vdd) i(vsupply) v(vrefp) i(vrefpsource) v(vrefn) i(vrefnsource) v(vcm) i(vcmsource)
+ v(word_valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.include cells/adc_core.spice
.include benches/controller.spice
.end
