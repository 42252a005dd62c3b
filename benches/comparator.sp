comparator: decision time at 1 mV in both modes, offset from a bisection search

.param T = 8.333333n
.param modelevel = 1
.param edge = 100p
.param vcm = 0.9
.param first = 1m
.param second = -1m
.param change = 10

* supplies from a ramp, vcm through 10 Ohm
vsupply vdd 0 pwl(0 0 20n {vdd})
vbench vddbench 0 pwl(0 0 20n {vdd})
vcmsource cmsource 0 pwl(0 0 20n {vcm})
rcm cmsource vcm 10
ibias vdd ibias pwl(0 0 20n 10u)

* differential input: first, then second from the change period on
vinputp sourcep 0 pwl(0 {vcm + first/2} {change*T} {vcm + first/2} {change*T + edge} {vcm + second/2})
vinputn sourcen 0 pwl(0 {vcm - first/2} {change*T} {vcm - first/2} {change*T + edge} {vcm - second/2})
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
* whose figure times the controller, finds these lines by their text, sets
* 10 ps and turns the offset search off. The model bench needs only the
* offset and sets timing to 0.
set fastmax = 50p
set slowmax = 100p
set timing = 1
set search = 1

* Fast mode: +1 mV, then -1 mV from 10T. The bias takes about eight
* decisions to settle at fs_cold, so the eighth reads +1 mV and the second
* after the change reads -1 mV. Later decisions agree with them to 0.1 ps.
if $timing
  tran 10p 100n 0 $fastmax uic
  let half = vecmax(v(vdd)) / 2
  set half = "$&half"
  let spread = abs(v(xcomparator.latchp) - v(xcomparator.latchn))
  meas tran decidepositive trig v(xcomparator.latchclk) val=$half rise=1 td=76.7n targ spread val=$half rise=1 td=76.7n
  meas tran decidenegative trig v(xcomparator.latchclk) val=$half rise=1 td=93.3n targ spread val=$half rise=1 td=93.3n
  let decision_fast_ns = max(decidepositive, decidenegative) * 1e9
  echo "decision_fast_ns = $&decision_fast_ns"
  let commonmode = (v(xcomparator.prep) + v(xcomparator.pren)) / 2
  meas tran preamp_cm_fast_v avg commonmode from=66.7n to=83.3n
  echo "preamp_cm_fast_v = $&preamp_cm_fast_v"
end

* Offset by bisection over +-64 mV, 12 steps to 31 uV. Each step is a fresh
* power-up at one constant input, read from the SR latch after the second
* decision, so no step inherits the last one's state. The bias is still
* settling then, but the threshold came within 31 uV of the one read after
* the fourth decision in nine runs at tt.
if $search
  set low = -64m
  set high = 64m
  repeat 12
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam first = $middle
    alterparam second = $middle
    reset
    tran 10p 33n 0 50p uic
    meas tran decision find v(dp) at=32.5n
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
end

* Slow mode: 7 periods of 41.67 ns. The bias has settled by the second
* decision, so the third reads +1 mV and the second after the change at 5T
* reads -1 mV.
if $timing
  alterparam T = 41.666667n
  alterparam modelevel = 0
  alterparam first = 1m
  alterparam second = -1m
  alterparam change = 5
  reset
  tran 20p 292n 0 $slowmax uic
  let half = vecmax(v(vdd)) / 2
  set half = "$&half"
  let spread = abs(v(xcomparator.latchp) - v(xcomparator.latchn))
  meas tran decidepositive trig v(xcomparator.latchclk) val=$half rise=1 td=175n targ spread val=$half rise=1 td=175n
  meas tran decidenegative trig v(xcomparator.latchclk) val=$half rise=1 td=258.3n targ spread val=$half rise=1 td=258.3n
  let decision_slow_ns = max(decidepositive, decidenegative) * 1e9
  echo "decision_slow_ns = $&decision_slow_ns"
  let commonmode = (v(xcomparator.prep) + v(xcomparator.pren)) / 2
  meas tran preamp_cm_slow_v avg commonmode from=125n to=208n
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
