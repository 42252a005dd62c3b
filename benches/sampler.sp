sampler: SFDR of the sampled top plates, 4.9 MHz full-scale input at 10 MS/s

.param T = 8.333333n
.param frame = {12*T}
.param edge = 100p
.param vcm = 0.9

* supplies from a ramp, references through 10 Ohm
vsupply vdd 0 pwl(0 0 20n {vdd})
vbench vddbench 0 pwl(0 0 20n {vdd})
vrefpsource refpsource 0 pwl(0 0 20n 1.4)
rrefp refpsource vrefp 10
vrefnsource refnsource 0 pwl(0 0 20n 0.4)
rrefn refnsource vrefn 10
vcmsource cmsource 0 pwl(0 0 20n {vcm})
rcm cmsource vcm 10
ibias vdd ibias pwl(0 0 20n 10u)

* full-scale differential sine through 50 Ohm, 49 periods in 100 samples
vinputp sourcep 0 sin({vcm} 0.4 4.9meg)
vinputn sourcen 0 sin({vcm} -0.4 4.9meg)
rsourcep sourcep vinp 50
rsourcen sourcen vinn 50

* samplers with their real load, the ladder in the sample state and the preamp
* held, itself loaded by the latch
xsamplep vinp topp sample vdd 0 sampler
xsamplen vinn topn sample vdd 0 sampler
xladder topp topn high 0 0 0 0 0 0 0 0 rstl vrefp vrefn vcm vdd 0 ladder
xpreamp topp topn prep pren ibias high high vcm vdd 0 preamp
xlatch prep pren 0 latchp latchn vdd 0 latch

* sampling in cycles 11, 0 and 1 of each conversion, reset in cycle 0
vsample samplesource 0 pulse(0 {vdd} {11*T} {edge} {edge} {3*T - edge} {frame})
vrstl rstlsource 0 pulse(0 {vdd} {12*T} {edge} {edge} {T - edge} {frame})
xsamplebuffer samplesource 0 0 vddbench vddbench sample sky130_fd_sc_hd__buf_2
xrstlbuffer rstlsource 0 0 vddbench vddbench rstl sky130_fd_sc_hd__buf_2
* b1, mode and hold stay high throughout and share one buffer
xhighbuffer vddbench 0 0 vddbench vddbench high sky130_fd_sc_hd__buf_2
csample sample 0 6f
crstl rstl 0 6f

* KLU gives the same held samples to 1e-11 V and saves a tenth of the run here.
.option klu

.control
set num_threads=1
save v(topp) v(topn) v(sample) v(vdd)
* two settling conversions, then 100 samples
* Above about 85 dB the figure is the integrator's, not the sampler's. With
* every block extracted, SFDR at tt reads 96.6 dB at this step limit, 86.7 dB
* at 125 ps and 92.4 dB at 1 ns, but 108.5 dB at both 250 ps and 1 ns with
* reltol = 1e-4 and chgtol = 1e-17 (ss_hot 107.0 dB against 89.6 dB here).
* The model bench finds the next two lines by their text and sets a coarser
* limit and a shorter record.
set maxstep = 250p
tran 20p 10260n 0 $maxstep uic
wrdata sampler.txt v(topp) v(topn) v(sample) v(vdd)
.endc

* Neighbours from their schematics. Where signoff supplies a cell itself, it
* drops the deck's copy, so these lines matter only where the sampler is
* judged alone.
.include cells/ladder.spice
.include cells/preamp.spice
.include cells/latch.spice

.end
