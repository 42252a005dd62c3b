preamp_noise: preamp input noise from .noise, fast mode, loaded by the latch

.param vcm = 0.9

* supplies, vcm through 10 Ohm
vsupply vdd 0 {vdd}
vcmsource cmsource 0 {vcm}
rcm cmsource vcm 10
ibias vdd ibias 10u

* top plates at vcm through 50 Ohm, unit differential test signal
vinputp sourcep 0 dc {vcm} ac 0.5
vinputn sourcen 0 dc {vcm} ac 0.5 180
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xplatep inp 0 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xplaten inn 0 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* fast mode, pair connected, latch in reset between decisions
xmodebuffer vdd 0 0 vdd vdd mode sky130_fd_sc_hd__buf_1
xholdbuffer 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xcmpenbuffer 0 0 0 vdd vdd cmpen sky130_fd_sc_hd__buf_2
xclockbuffer vdd 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

xcomparator inp inn ibias mode hold vcm clk cmpen dp dn vdd 0 comparator

.control
set num_threads=1
op
let outputcm = (v(xcomparator.prep) + v(xcomparator.pren)) / 2
echo "preamp_cm_v = $&outputcm"

ac dec 20 1k 10G
let response = abs(v(xcomparator.prep) - v(xcomparator.pren))
let gain_lf = response[0]
let corner = gain_lf * 0.7071
meas ac bandwidth_hz when response = $&corner fall = 1
echo "gain_lf = $&gain_lf"
set gain = $&gain_lf
let bandwidth_ghz = bandwidth_hz / 1e9
echo "bandwidth_ghz = $&bandwidth_ghz"

* Output noise over the low-frequency gain: the clocked latch follows, so
* this is an estimate of what a decision sees.
noise v(xcomparator.prep, xcomparator.pren) vinputp dec 20 1k 10G
setplot noise2
let noise_fast_mv = onoise_total / $gain * 1e3
echo "noise_fast_mv = $&noise_fast_mv"
.endc

* The comparator level and its leaves. Where signoff supplies a leaf itself,
* it drops the deck's copy, so the leaf files matter only where a block is
* judged alone.
.include cells/comparator.spice
.include cells/preamp.spice
.include cells/latch.spice
.end
