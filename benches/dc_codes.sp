dc_codes: 16 DC levels and two rail inputs at 10 MS/s through the whole converter

.param T = 8.333333n
.param edge = 100p
.param vcm = 0.9
.func lvl(c) {(c - 127.5) * 6.25m / 2}

* supplies from a ramp, references through 10 Ohm
vsupply vdd 0 pwl(0 0 100n {vdd})
vbench vddbench 0 pwl(0 0 100n {vdd})
vrefpsource refpsource 0 pwl(0 0 100n 1.4)
rrefp refpsource vrefp 10
vrefnsource refnsource 0 pwl(0 0 100n 0.4)
rrefn refnsource vrefn 10
vcmsource cmsource 0 pwl(0 0 100n {vcm})
rcm cmsource vcm 10
ibias vdd ibias pwl(0 0 100n 10u)

* input levels through 50 Ohm, alternating ends of the range
* Rail conversions, vinp at the supply and vinn at 0 V and then the reverse,
* come just before levels 24 and 232. These are the nearest the other end of
* the range that the order has left, so recovery asks the most there: the
* sampler makes the largest step of the bench (about 2.45 V differential) in one
* track phase, and the ladder nodes that the rail code pushed past the supply
* get one reset cycle.
vinputp sourcep 0 pwl(
+ 0 {vcm+lvl(8)}
+ {71*T} {vcm+lvl(8)} {71*T+edge} {vcm+lvl(248)}
+ {83*T} {vcm+lvl(248)} {83*T+edge} {vdd}
+ {95*T} {vdd} {95*T+edge} {vcm+lvl(24)}
+ {107*T} {vcm+lvl(24)} {107*T+edge} 0
+ {119*T} 0 {119*T+edge} {vcm+lvl(232)}
+ {131*T} {vcm+lvl(232)} {131*T+edge} {vcm+lvl(40)}
+ {143*T} {vcm+lvl(40)} {143*T+edge} {vcm+lvl(216)}
+ {155*T} {vcm+lvl(216)} {155*T+edge} {vcm+lvl(56)}
+ {167*T} {vcm+lvl(56)} {167*T+edge} {vcm+lvl(200)}
+ {179*T} {vcm+lvl(200)} {179*T+edge} {vcm+lvl(72)}
+ {191*T} {vcm+lvl(72)} {191*T+edge} {vcm+lvl(184)}
+ {203*T} {vcm+lvl(184)} {203*T+edge} {vcm+lvl(88)}
+ {215*T} {vcm+lvl(88)} {215*T+edge} {vcm+lvl(168)}
+ {227*T} {vcm+lvl(168)} {227*T+edge} {vcm+lvl(104)}
+ {239*T} {vcm+lvl(104)} {239*T+edge} {vcm+lvl(152)}
+ {251*T} {vcm+lvl(152)} {251*T+edge} {vcm+lvl(120)}
+ {263*T} {vcm+lvl(120)} {263*T+edge} {vcm+lvl(136)}
+ )
vinputn sourcen 0 pwl(
+ 0 {vcm-lvl(8)}
+ {71*T} {vcm-lvl(8)} {71*T+edge} {vcm-lvl(248)}
+ {83*T} {vcm-lvl(248)} {83*T+edge} 0
+ {95*T} 0 {95*T+edge} {vcm-lvl(24)}
+ {107*T} {vcm-lvl(24)} {107*T+edge} {vdd}
+ {119*T} {vdd} {119*T+edge} {vcm-lvl(232)}
+ {131*T} {vcm-lvl(232)} {131*T+edge} {vcm-lvl(40)}
+ {143*T} {vcm-lvl(40)} {143*T+edge} {vcm-lvl(216)}
+ {155*T} {vcm-lvl(216)} {155*T+edge} {vcm-lvl(56)}
+ {167*T} {vcm-lvl(56)} {167*T+edge} {vcm-lvl(200)}
+ {179*T} {vcm-lvl(200)} {179*T+edge} {vcm-lvl(72)}
+ {191*T} {vcm-lvl(72)} {191*T+edge} {vcm-lvl(184)}
+ {203*T} {vcm-lvl(184)} {203*T+edge} {vcm-lvl(88)}
+ {215*T} {vcm-lvl(88)} {215*T+edge} {vcm-lvl(168)}
+ {227*T} {vcm-lvl(168)} {227*T+edge} {vcm-lvl(104)}
+ {239*T} {vcm-lvl(104)} {239*T+edge} {vcm-lvl(152)}
+ {251*T} {vcm-lvl(152)} {251*T+edge} {vcm-lvl(120)}
+ {263*T} {vcm-lvl(120)} {263*T+edge} {vcm-lvl(136)}
+ )
rsourcep sourcep vinp 50
rsourcen sourcen vinn 50

* clock, reset and mode through kit buffers
vclock clocksource 0 pulse(0 {vdd} 0 {edge} {edge} {T/2 - edge} {T})
xclockbuffer clocksource 0 0 vddbench vddbench clk sky130_fd_sc_hd__clkbuf_4
vreset resetsource 0 pwl(0 0 {36.5*T} 0 {36.5*T + edge} {vdd})
xresetbuffer resetsource 0 0 vddbench vddbench rst_n sky130_fd_sc_hd__buf_1
vmode modesource 0 pwl(0 0 100n {vdd})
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
save v(valid) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(vdd)
+ v(vinp) v(xcore.topp) v(xcore.xsamplep.gate) v(xcore.xsamplep.boost) v(xcore.xsamplep.base)
+ v(xcore.xsamplep.enable) v(xcore.xsamplep.track) v(xcore.xsamplep.reset) v(xcore.xsamplep.hold)
+ v(vinn) v(xcore.topn) v(xcore.xsamplen.gate) v(xcore.xsamplen.boost) v(xcore.xsamplen.base)
+ v(xcore.xsamplen.enable) v(xcore.xsamplen.track) v(xcore.xsamplen.reset) v(xcore.xsamplen.hold)
+ v(sample) v(xcore.hold)
+ v(xcore.xladder.nodep2) v(xcore.xladder.nodep3) v(xcore.xladder.nodep4) v(xcore.xladder.nodep5)
+ v(xcore.xladder.nodep6) v(xcore.xladder.nodep7) v(xcore.xladder.nodep8) v(xcore.xladder.nodep9)
+ v(xcore.xladder.noden2) v(xcore.xladder.noden3) v(xcore.xladder.noden4) v(xcore.xladder.noden5)
+ v(xcore.xladder.noden6) v(xcore.xladder.noden7) v(xcore.xladder.noden8) v(xcore.xladder.noden9)
+ v(word_valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* 277 clock periods, then the last word_valid pulse to its end
tran 20p 2311n 0 250p uic
let half = vecmax(v(vdd)) / 2
meas tran samplefall when v(sample) = $&half fall = 1
meas tran holdfall when v(xcore.hold) = $&half fall = 1
let holddelay = (holdfall - samplefall) * 1e9
echo "hold_delay_ns = $&holddelay"
wrdata dc_codes.txt v(valid) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(vdd) v(sample)
+ v(vinp) v(xcore.topp) v(xcore.xsamplep.gate) v(xcore.xsamplep.boost) v(xcore.xsamplep.base)
+ v(xcore.xsamplep.enable) v(xcore.xsamplep.track) v(xcore.xsamplep.reset) v(xcore.xsamplep.hold)
+ v(vinn) v(xcore.topn) v(xcore.xsamplen.gate) v(xcore.xsamplen.boost) v(xcore.xsamplen.base)
+ v(xcore.xsamplen.enable) v(xcore.xsamplen.track) v(xcore.xsamplen.reset) v(xcore.xsamplen.hold)
+ v(xcore.xladder.nodep2) v(xcore.xladder.nodep3) v(xcore.xladder.nodep4) v(xcore.xladder.nodep5)
+ v(xcore.xladder.nodep6) v(xcore.xladder.nodep7) v(xcore.xladder.nodep8) v(xcore.xladder.nodep9)
+ v(xcore.xladder.noden2) v(xcore.xladder.noden3) v(xcore.xladder.noden4) v(xcore.xladder.noden5)
+ v(xcore.xladder.noden6) v(xcore.xladder.noden7) v(xcore.xladder.noden8) v(xcore.xladder.noden9)
+ v(word_valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.include cells/adc_core.spice
.include benches/controller.spice
.end
