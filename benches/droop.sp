droop: top-plate droop over one slow-mode conversion at full-scale input

.param T = 41.666667n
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

* full scale, 0.8 V differential, through 50 Ohm
vinputp sourcep 0 pwl(0 0 20n 1.3)
vinputn sourcen 0 pwl(0 0 20n 0.5)
rsourcep sourcep vinp 50
rsourcen sourcen vinn 50

xsamplep vinp topp sample vdd 0 sampler
xsamplen vinn topn sample vdd 0 sampler
xladder topp topn b1 b2 b3 b4 b5 b6 b7 b8 b9 rstl vrefp vrefn vcm vdd 0 ladder
xpreamp topp topn prep pren ibias mode hold vcm vdd 0 preamp
xlatch prep pren 0 latchp latchn vdd 0 latch

* The boost capacitors charge in a hold phase first, and sampling ends at
* 5T. The code this input converts to, 1 1110 0001, goes on at the start of
* cycle 3 and stays, so the plates sit near balance while the inputs stay at
* full scale, as at the end of a real conversion.
vsample samplesource 0 pwl(0 0 {2*T} 0 {2*T + edge} {vdd} {5*T} {vdd} {5*T + edge} 0)
vhold holdsource 0 pwl(0 0 20n {vdd} {5*T + 1n} {vdd} {5*T + 1n + edge} 0)
vrstl rstlsource 0 pwl(0 0 {3*T} 0 {3*T + edge} {vdd} {4*T} {vdd} {4*T + edge} 0)
vcode codesource 0 pwl(0 0 {6*T} 0 {6*T + edge} {vdd})
xsamplebuffer samplesource 0 0 vddbench vddbench sample sky130_fd_sc_hd__buf_2
xholdbuffer holdsource 0 0 vddbench vddbench hold sky130_fd_sc_hd__buf_2
xrstlbuffer rstlsource 0 0 vddbench vddbench rstl sky130_fd_sc_hd__buf_2
xb1buffer vddbench 0 0 vddbench vddbench b1 sky130_fd_sc_hd__buf_2
xb2buffer codesource 0 0 vddbench vddbench b2 sky130_fd_sc_hd__buf_2
xb3buffer codesource 0 0 vddbench vddbench b3 sky130_fd_sc_hd__buf_2
xb4buffer codesource 0 0 vddbench vddbench b4 sky130_fd_sc_hd__buf_2
xb5buffer 0 0 0 vddbench vddbench b5 sky130_fd_sc_hd__buf_2
xb6buffer 0 0 0 vddbench vddbench b6 sky130_fd_sc_hd__buf_2
xb7buffer 0 0 0 vddbench vddbench b7 sky130_fd_sc_hd__buf_2
xb8buffer 0 0 0 vddbench vddbench b8 sky130_fd_sc_hd__buf_2
xb9buffer codesource 0 0 vddbench vddbench b9 sky130_fd_sc_hd__buf_2
xmodebuffer 0 0 0 vddbench vddbench mode sky130_fd_sc_hd__buf_1
csample sample 0 6f
chold hold 0 4f
crstl rstl 0 6f

.control
set num_threads=1
save v(topp) v(topn)
* to the end of cycle 10, 14 periods
tran 50p 583.4n 0 200p uic
let plates = v(topp) - v(topn)
meas tran platestart find plates at=260n
meas tran platestop find plates at=583.3n
let residue_mv = platestop * 1e3
echo "residue_mv = $&residue_mv"
* The first 10 ns after the code settles are left out; scale the slope over
* the 323 ns window to the 375 ns from sampling to the last decision. The
* residue must sit within 4 LSB of balance, or the samplers never tracked and
* droop_mv stays undefined, which voids the run.
if abs(residue_mv) < 25
  let droop_mv = abs(platestop - platestart) * 1e3 * 375 / 323.3
end
echo "droop_mv = $&droop_mv"
.endc

.end
