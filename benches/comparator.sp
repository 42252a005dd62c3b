comparator: decision time at 1 mV in both modes, offset from a bisection search

.param T = 8.333333n
.param modelevel = 1
.param edge = 100p
.param vcm = 0.9
.param first = 1m
.param second = -1m

* supplies from a ramp, vcm through 10 Ohm
vsupply vdd 0 pwl(0 0 20n {vdd})
vbench vddbench 0 pwl(0 0 20n {vdd})
vcmsource cmsource 0 pwl(0 0 20n {vcm})
rcm cmsource vcm 10
ibias vdd ibias pwl(0 0 20n 10u)

* differential input: first, then second from 12T
vinputp sourcep 0 pwl(0 {vcm + first/2} {12*T} {vcm + first/2} {12*T + edge} {vcm + second/2})
vinputn sourcen 0 pwl(0 {vcm - first/2} {12*T} {vcm - first/2} {12*T + edge} {vcm - second/2})
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* top plates, about 430 fF each
xplatep inp 0 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xplaten inn 0 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* clock, hold, enable and mode through kit buffers
vclock clocksource 0 pulse(0 {vdd} 0 {edge} {edge} {T/2 - edge} {T})
xclockbuffer clocksource 0 0 vddbench vddbench clk sky130_fd_sc_hd__clkbuf_4
vhold holdsource 0 pwl(0 0 {2*T} {vdd} {2.2*T} {vdd} {2.2*T + edge} 0)
xholdbuffer holdsource 0 0 vddbench vddbench hold sky130_fd_sc_hd__buf_2
vcmpen cmpensource 0 pwl(0 0 {2.2*T} 0 {2.2*T + edge} {vdd})
xcmpenbuffer cmpensource 0 0 vddbench vddbench cmpen sky130_fd_sc_hd__buf_2
vmode modesource 0 pwl(0 0 20n {vdd * modelevel})
xmodebuffer modesource 0 0 vddbench vddbench mode sky130_fd_sc_hd__buf_1
chold hold 0 4f

xcomparator inp inn ibias mode hold vcm clk cmpen dp dn vdd 0 comparator

* controller register input
xdecisionload dp 0 0 vddbench vddbench decisionloaded sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(xcomparator.latchclk) v(xcomparator.latchp) v(xcomparator.latchn)
+ v(xcomparator.prep) v(xcomparator.pren) v(dp)

* Step limits. These read the decision time up to 0.03 ns early at ss_cold
* against a 10 ps limit, which is plenty for the rows. benches/decision.py,
* whose figure times the controller, finds these lines by their text and sets
* 10 ps. The model bench needs only the offset and sets timing to 0.
set fastmax = 50p
set slowmax = 100p
set timing = 1

* fast mode: +1 mV, then -1 mV from 12T
if $timing
  tran 10p 200n 0 $fastmax uic
  let half = vecmax(v(vdd)) / 2
  set half = "$&half"
  let spread = abs(v(xcomparator.latchp) - v(xcomparator.latchn))
  meas tran decidepositive trig v(xcomparator.latchclk) val=$half rise=1 td=85n targ spread val=$half rise=1 td=85n
  meas tran decidenegative trig v(xcomparator.latchclk) val=$half rise=1 td=185n targ spread val=$half rise=1 td=185n
  let decision_fast_ns = max(decidepositive, decidenegative) * 1e9
  echo "decision_fast_ns = $&decision_fast_ns"
  let commonmode = (v(xcomparator.prep) + v(xcomparator.pren)) / 2
  meas tran preamp_cm_fast_v avg commonmode from=66.7n to=83.3n
  echo "preamp_cm_fast_v = $&preamp_cm_fast_v"
end

* Offset by bisection over +-64 mV, 12 steps to 31 uV. Each step is a fresh
* power-up at one constant input, read from the SR latch after the fourth
* decision, so no step inherits the last one's state.
set low = -64m
set high = 64m
repeat 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam first = $middle
  alterparam second = $middle
  reset
  tran 10p 50n 0 50p uic
  meas tran decision find v(dp) at=49n
  let halfsupply = vecmax(v(vdd)) / 2
  if decision > halfsupply
    set high = $middle
  else
    set low = $middle
  end
end
* An offset at the edge of the range is not a measurement, so it prints no figure.
let offset_mv = ($low + $high) / 2 * 1e3
if abs(offset_mv) < 63.9
  echo "offset_mv = $&offset_mv"
else
  echo "offset search ended at the edge of its range, $&offset_mv mV"
end

* slow mode: 24 periods of 41.67 ns
if $timing
  alterparam T = 41.666667n
  alterparam modelevel = 0
  alterparam first = 1m
  alterparam second = -1m
  reset
  tran 20p 1000n 0 $slowmax uic
  let half = vecmax(v(vdd)) / 2
  set half = "$&half"
  let spread = abs(v(xcomparator.latchp) - v(xcomparator.latchn))
  meas tran decidepositive trig v(xcomparator.latchclk) val=$half rise=1 td=425n targ spread val=$half rise=1 td=425n
  meas tran decidenegative trig v(xcomparator.latchclk) val=$half rise=1 td=925n targ spread val=$half rise=1 td=925n
  let decision_slow_ns = max(decidepositive, decidenegative) * 1e9
  echo "decision_slow_ns = $&decision_slow_ns"
  let commonmode = (v(xcomparator.prep) + v(xcomparator.pren)) / 2
  meas tran preamp_cm_slow_v avg commonmode from=333n to=416n
  echo "preamp_cm_slow_v = $&preamp_cm_slow_v"
end
.endc

* The comparator level and its leaves. Where signoff supplies a leaf itself,
* it drops the deck's copy, so the leaf files matter only where a block is
* judged alone.
.include cells/comparator.spice
.include cells/preamp.spice
.include cells/latch.spice
.end
