radix: ladder weights as the conversion sees them, samplers off and preamp held

.param ramp = 20n
.param edge = 100p

* supplies from a ramp, references through 10 Ohm
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vbench vddbench 0 pwl(0 0 {ramp} {vdd})
vrefpsource refpsource 0 pwl(0 0 {ramp} 1.4)
rrefp refpsource vrefp 10
vrefnsource refnsource 0 pwl(0 0 {ramp} 0.4)
rrefn refnsource vrefn 10
vcmsource cmsource 0 pwl(0 0 {ramp} 0.9)
rcm cmsource vcm 10
ibias vdd ibias pwl(0 0 {ramp} 10u)

* both inputs at vcm through 50 Ohm
rsourcep cmsource vinp 50
rsourcen cmsource vinn 50

* Neighbours from their schematics. Where signoff supplies a cell itself, it
* drops the deck's copy, so these lines matter only where the ladder is judged
* alone.
.include cells/sampler.spice
.include cells/preamp.spice
.include cells/latch.spice

* ladder with its real neighbours
xsamplep vinp topp sample vdd 0 sampler
xsamplen vinn topn sample vdd 0 sampler
xladder topp topn b1 b2 b3 b4 b5 b6 b7 b8 b9 rstl vrefp vrefn vcm vdd 0 ladder
xpreamp topp topn prep pren ibias mode hold vcm vdd 0 preamp
xlatch prep pren 0 latchp latchn vdd 0 latch

* register outputs through kit buffers
* The boost capacitors charge until 60 ns. Sample state 1 0000 0000 under
* reset, the samplers open at 158 ns, then each
* bit leaves the sample state alone for 20 ns, 40 ns apart from 180 ns. The
* extreme codes at 540 ns and 570 ns bound the internal nodes.
vsample samplesource 0 pwl(0 0 60n 0 {60n + edge} {vdd} 158n {vdd} {158n + edge} 0)
vrstl rstlsource 0 pwl(0 0 {ramp} {vdd} 150n {vdd} {150n + edge} 0)
vhold holdsource 0 pwl(0 0 {ramp} {vdd})
vmode modesource 0 pwl(0 0 {ramp} {vdd})
vb1 b1source 0 pwl(0 0 {ramp} {vdd} 180n {vdd} {180n + edge} 0 200n 0 {200n + edge} {vdd} 570n {vdd} {570n + edge} 0 600n 0 {600n + edge} {vdd})
vb2 b2source 0 pwl(0 0 220n 0 {220n + edge} {vdd} 240n {vdd} {240n + edge} 0 540n 0 {540n + edge} {vdd} 570n {vdd} {570n + edge} 0)
vb3 b3source 0 pwl(0 0 260n 0 {260n + edge} {vdd} 280n {vdd} {280n + edge} 0 540n 0 {540n + edge} {vdd} 570n {vdd} {570n + edge} 0)
vb4 b4source 0 pwl(0 0 300n 0 {300n + edge} {vdd} 320n {vdd} {320n + edge} 0 540n 0 {540n + edge} {vdd} 570n {vdd} {570n + edge} 0)
vb5 b5source 0 pwl(0 0 340n 0 {340n + edge} {vdd} 360n {vdd} {360n + edge} 0 540n 0 {540n + edge} {vdd} 570n {vdd} {570n + edge} 0)
vb6 b6source 0 pwl(0 0 380n 0 {380n + edge} {vdd} 400n {vdd} {400n + edge} 0 540n 0 {540n + edge} {vdd} 570n {vdd} {570n + edge} 0)
vb7 b7source 0 pwl(0 0 420n 0 {420n + edge} {vdd} 440n {vdd} {440n + edge} 0 540n 0 {540n + edge} {vdd} 570n {vdd} {570n + edge} 0)
vb8 b8source 0 pwl(0 0 460n 0 {460n + edge} {vdd} 480n {vdd} {480n + edge} 0 540n 0 {540n + edge} {vdd} 570n {vdd} {570n + edge} 0)
vb9 b9source 0 pwl(0 0 500n 0 {500n + edge} {vdd} 520n {vdd} {520n + edge} 0 540n 0 {540n + edge} {vdd} 570n {vdd} {570n + edge} 0)
xsamplebuffer samplesource 0 0 vddbench vddbench sample sky130_fd_sc_hd__buf_2
xrstlbuffer rstlsource 0 0 vddbench vddbench rstl sky130_fd_sc_hd__buf_2
xholdbuffer holdsource 0 0 vddbench vddbench hold sky130_fd_sc_hd__buf_2
xmodebuffer modesource 0 0 vddbench vddbench mode sky130_fd_sc_hd__buf_1
xb1buffer b1source 0 0 vddbench vddbench b1 sky130_fd_sc_hd__buf_2
xb2buffer b2source 0 0 vddbench vddbench b2 sky130_fd_sc_hd__buf_2
xb3buffer b3source 0 0 vddbench vddbench b3 sky130_fd_sc_hd__buf_2
xb4buffer b4source 0 0 vddbench vddbench b4 sky130_fd_sc_hd__buf_2
xb5buffer b5source 0 0 vddbench vddbench b5 sky130_fd_sc_hd__buf_2
xb6buffer b6source 0 0 vddbench vddbench b6 sky130_fd_sc_hd__buf_2
xb7buffer b7source 0 0 vddbench vddbench b7 sky130_fd_sc_hd__buf_2
xb8buffer b8source 0 0 vddbench vddbench b8 sky130_fd_sc_hd__buf_2
xb9buffer b9source 0 0 vddbench vddbench b9 sky130_fd_sc_hd__buf_2

* wire loads, as in the core
csample sample 0 6f
crstl rstl 0 6f
cb1 b1 0 4f
cb2 b2 0 4f
cb3 b3 0 4f
cb4 b4 0 4f
cb5 b5 0 4f
cb6 b6 0 4f
cb7 b7 0 4f
cb8 b8 0 4f
cb9 b9 0 4f

.control
set num_threads=1
save v(topp) v(topn)
+ v(xladder.nodep2) v(xladder.nodep3) v(xladder.nodep4) v(xladder.nodep5)
+ v(xladder.nodep6) v(xladder.nodep7) v(xladder.nodep8) v(xladder.nodep9)
+ v(xladder.noden2) v(xladder.noden3) v(xladder.noden4) v(xladder.noden5)
+ v(xladder.noden6) v(xladder.noden7) v(xladder.noden8) v(xladder.noden9)
tran 20p 620n 0 250p uic
wrdata radix.txt v(topp) v(topn)
+ v(xladder.nodep2) v(xladder.nodep3) v(xladder.nodep4) v(xladder.nodep5)
+ v(xladder.nodep6) v(xladder.nodep7) v(xladder.nodep8) v(xladder.nodep9)
+ v(xladder.noden2) v(xladder.noden3) v(xladder.noden4) v(xladder.noden5)
+ v(xladder.noden6) v(xladder.noden7) v(xladder.noden8) v(xladder.noden9)
.endc

.end
