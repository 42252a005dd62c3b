latch_noise: latch input stage noise at its input, an estimate from .noise

* The input stage integrates the pair's current, so we weight the .noise
* density at its input by sinc^2 of its integration time and integrate it.
* ngspice has no periodic noise, so the stage is held at the clock level that
* leaves its nodes at half supply, where the pair runs at less current than
* early in a decision and the estimate comes out on the high side.

* preamp output common mode at tt, which the model bench replaces with its corner's
.param incm = 1.48
.param clklevel = 0.85
.param edge = 100p

* supply, inputs at the preamp's output common mode through 50 Ohm
vsupply vdd 0 {vdd}
vinputp sourcep 0 dc {incm} ac 0.5
vinputn sourcen 0 dc {incm} ac 0.5 180
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock at its DC level in .op and .noise, a step in the transient
vclock clk 0 dc {clklevel} pulse(0 {vdd} 1n {edge} {edge} 20n 40n)

xlatch inp inn clk outp outn vdd 0 latch

* SR latch inputs
xsetp outn 0 0 0 vdd vdd setp sky130_fd_sc_hd__nor2_1
xsetn outp 0 0 0 vdd vdd setn sky130_fd_sc_hd__nor2_1

.control
set num_threads=1

* integration time, clock edge to the first-stage nodes at half supply
tran 5p 3n 0 10p
let supply = v(vdd)[0]
let half = supply / 2
set supply = "$&supply"
set half = "$&half"
let firstcm = (v(xlatch.firstp) + v(xlatch.firstn)) / 2
meas tran integration trig v(clk) val=$half rise=1 targ firstcm val=$half fall=1
let latch_integration_ps = integration * 1e12
echo "latch_integration_ps = $&latch_integration_ps"
set integration = "$&integration"

* clock level for half supply on the first stage, bisection to 0.1 mV
set low = 0
set high = $supply
repeat 20
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam clklevel = $middle
  reset
  op
  let firstcm = (v(xlatch.firstp) + v(xlatch.firstn)) / 2
  if firstcm > $half
    set low = $middle
  else
    set high = $middle
  end
end
echo "latch_clock_v = $middle"
echo "latch_first_v = $&firstcm"
echo "latch_half_v = $half"

* density at the input, weighted and integrated
noise v(xlatch.firstp, xlatch.firstn) vinputp dec 20 1k 100G
setplot previous
let width = pi * frequency * $integration
let weight = (sin(width) / width)^2
let power = integ(inoise_spectrum^2 * weight)
let latch_noise_mv = sqrt(power[length(power) - 1]) * 1e3
echo "latch_noise_mv = $&latch_noise_mv"
.endc

.include cells/latch.spice
.end
