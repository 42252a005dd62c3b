# Design failures

Each failure met while designing the converter, with what was seen, why, and
what was done. The runs were schematic simulations unless a note says that
the extracted ladder was in them.

## Sampler

**Boost capacitor drained at turn-off.** At tt the boost node fell from 3.0 V
to 1.5 V at turn-off, `base` went to -0.18 V and the `base` device saw 2.0 V
gate to drain. A 3 um `connect` PMOS stayed on while the pull-down discharged
the switch gate, so the pull-down drained the capacitor as well, while `reset`
pulled `base` down at the same moment. `connect` was narrowed to 1 um, so the
pull-down wins at once and `enable` flips to the boost node. The gate still
rises within about 0.3 ns.

**Reset node swinging past the rails.** A deliberately slow `reset` pull-up
(0.42/0.8 PMOS, meant to keep `base` up longer) let `reset` swing to -0.37 V
and +2.1 V through Miller coupling from `track`, and its PMOS saw 2.19 V drain
to source for 110 ps. The inverter went back to 1/0.15, which the fix above
made sufficient.

**Start-up stress.** In the first cut, the first sample after the supply ramp
(plate at 0 V, input stepping to 1.3 V) gave the switch 2.04 V gate to source
for 85 ps at tt. That is under 0.2 ns and was seen before the `connect` fix.
Only the steady 1.3 V start-up case was rerun after the fix (ff_hot, ss_cold),
and it stayed within the limit.

**Boost capacitor empty in benches that start tracking.** The droop bench read
a residue of -437 mV where +5 mV was expected. The switch gate sat at 1.38 V
instead of vin + vdd, because `sample` was high from the supply ramp onwards
and the boost capacitor only charges while holding. Every bench without the
controller now holds for a while before it first samples. In the converter the
controller's reset keeps `sample` high, so the first conversion after reset is
taken with an empty boost capacitor and is wrong. The `startup` row counts
this, and the first good code comes from the second conversion.

## Ladder

**Internal nodes past the rails.** The first radix bench saw internal nodes
from -0.04 V to 1.84 V at tt. Codes near 1 1111 1111 are reached only by
inputs beyond full scale, the middle nodes follow about 0.9 of the summed
driver swing, and the bench also stepped seven or eight bits in one edge,
where each driver's Cgd kicks its plate by about 50 mV at once. A scratch
bench that walks codes as a conversion does keeps every node inside the rails
for inputs within full scale, at every corner (0.12 to 1.68 V). Inputs more
than about 155 LSB over zero still take the deepest N-side nodes to about
1.80 V, above a 1.71 V supply, which forward-biases the reset gates' junctions.
This is not fixed. The plan's reset to vcm is kept for now.

**N-side plates kicked above vrefp.** `platen` reached 1.455 V against
vrefp = 1.40 V when bits cleared, by Miller coupling as `bitbar` rises. The
driver PMOS wells were moved from vrefp to vdd, so no drain junction
forward-biases.

**Slow reset at ss_cold.** One 8.33 ns reset cycle removes only about 5% of a
node's offset from vcm at ss_cold, against about 35% at tt, because the
minimum gates at 0.9 V sit near threshold on a 1.71 V supply at -40 C. The
weights do not depend on the internal charge, and a linear model shows the
node range widens by about 16 mV even with no reset at all. Not changed.

## Preamplifier

**Bandwidth 0.72 GHz instead of about 2 GHz.** Minimum 0.42 um input gates
had too much resistance against the pair's gate capacitance, a pole at
0.8 GHz at tt. The input gates are now 2 um LVT transmission gates, which
cost about 2 fF on each top plate.

**Tail at 146 to 151 uA instead of 160 uA at every corner.** The reference
diode sat at 0.67 V while the tail sat at 0.15 to 0.22 V, and a longer L did
not help. A 2/0.18 LVT replica gated by vcm now holds the reference drain at
the tail voltage, and the tail is 159.8 to 160.7 uA at every corner. A 1 um
replica sat 50 mV low because of its narrow-width threshold shift.

**Tail headroom only 52 mV at ss_cold.** With 4/1 tail units Vdsat was too
high. 4/0.5 units give 72 mV.

**Bias still settling 90 ns after start-up, slow mode recovery too slow.** 8/1
mirror units put about 1.2 pF of gate on the 10 uA bias. 4/0.5 units quarter
the gate area, and slow-to-fast recovery is now 15 to 25 ns.

**Noise 0.633 mV at ff_hot.** The output pole sat at 2.6 GHz at ff_hot and
the input-gate transistors add their own noise. The output MIM went from
2.4 um to 3 um square, which puts the pole at 2.0 GHz at ff_hot and the noise
at 0.567 mV. That meets the specification's 0.6 mV but not the plan's
0.47 mV target at ff_hot and ss_hot.

**Hold dead time 0.5 to 0.8 ns.** The non-overlap inverters had L = 0.5 um,
so the pair reached the plates about 1.1 ns after `hold` fell at ss. They are
now L = 0.25 um, for a dead time of 99 to 293 ps.

## Latch

**Output at 1.98 V at ff_hot on every reset.** The fast rising edge of the
latch's own inverted clock coupled through the head PMOS gate. The clock
inverter's PMOS was cut to 0.42 um and the head from 4 um to 2 um. The peak is
now 1.957 V for 20 ps, inside the 0.2 ns allowance.

**Losing output rose to 0.85 V before falling back.** The head was too strong
against the cross-coupled NMOS. Head and cross-coupled NMOS at 2 um each bring
the bump to 0.61 to 0.79 V, and the SR latch's holding node dips only to
1.75 V.

## Offset and margins

**Offset sigma 9.9 mV at tt.** The first cut's comparator offset was about
1.6 LSB sigma. Each device's mismatch was applied alone, at +1 sigma of its
threshold (and of body and head for the resistors), and the offset found by a
16-step search at tt. Figures are input-referred, root-sum-square within each
group:

| Source | First cut (mV) | Now (mV) |
|---|---|---|
| Preamplifier input pair | 6.21 | 3.00 |
| Preamplifier loads (res_high_po) | 0.46 | 0.49 |
| Preamplifier input gates | 0.01 | 0.02 |
| Park gates, hold logic, delay chain | under 0.002 | under 0.002 |
| Tail, mirror, replica, mode switches | under 0.002 | not rerun |
| Latch input pair | 3.75 | 1.27 |
| Latch cross-coupled PMOS | 5.01 | 2.58 |
| Latch release switches | 1.51 | 0.41 |
| Latch keep NMOS | 0.46 | 0.04 |
| Latch precharge, foot, head, clock | 0.05 | under 0.01 |
| Root-sum-square | 8.96 | 4.21 |

Almost all of it was threshold mismatch of the 8/0.18 pair and of the latch's
2/0.15 devices, whose offset the preamplifier's gain of about 4 divides only a
little. The pair went to 18/0.36, the latch inputs and cross-coupled PMOS to
6/0.2 and the release switches to 2/0.3, with no added current. Sixteen
mismatch samples of the comparator bench at tt now give 4.63 mV sigma. MIM
mismatch was not part of the breakdown.

**Gate pole at 0.2 to 0.28 GHz at ss_cold.** The larger pair's gate and
Miller capacitance sat behind the 2 um input gates. 4 um gates bring the
preamplifier bandwidth back to 0.51 GHz at ss_cold, for about 4 fF more on
each held top plate (scaled from the device sizes, not measured).

**Output common mode 10 mV low at ss_hot with the wider pair.** The 2/0.18
replica in the bias reference no longer ran at the pair's current density, so
the tail current rose. The replica is now 2.25/0.36.

**Decision time doubled with L = 0.3 cross-coupled PMOS.** Longer devices
halved the regeneration speed (1.15 ns at ss_cold). At 6/0.2 the decision at
1 mV takes 0.56 ns at ss_cold.

**Comparator bench stimulus out of order in fast mode.** The hold and enable
sources had non-increasing PWL times, which ngspice only warned about. They
were fixed; the decision times at tt did not move.

## Drawn ladder

These runs simulate the ladder extracted from `layout/ladder.tcl`, capacitance
only, with the other blocks as schematics.

**Radix of 2.07 to 2.10, bits 1 to 4 without redundancy.** In the first
drawing the P and N node tracks ran side by side along each row of about
180 um. About 25 fF coupled P to N, which counts twice for the differential
signal, and each node had about 33 fF to vss against the 9.5 fF estimate. The
least margin was -14.9 LSB at ff_hot. Each node track now runs beside its own
section's plate track, so that coupling adds to the shunt. Inside the array
the N tracks are met2 and the P tracks met4, and the drivers were reordered so
that the reset gates' node tracks are short. P to N coupling fell to about
6 fF. Sections 1 to 6 went from 5 to 6 series units to bring the radix back
near 1.94.

**Over-range codes 253 and 7.** The parasitics shrank the range to
w1 = 120.7 LSB and w2 + .. + w9 = 124.9 LSB, so a rail input could not reach
the end codes and `code_error_lsb` read 167.5 LSB at tt. The layout fix above
raised the range, and a 2 x 2 um MIM trim on each section-1 shunt moved w1 to
130.2 LSB. Both rail conversions now read 255 and 0 at every corner.

**Droop bench void.** Its fixed code 1 1101 0000 matched the first cut's
weights, so with the drawn ladder the plates sat 113 mV from balance and the
measurement failed. The code is now 1 1111 0100.

**DC gain moves with the MIM corner.** The weights in LSB follow the ratio of
MIM to everything else on the nodes. Each internal node carries about 80 fF
that is not MIM (about 22 fF to vss, of which 13.5 fF are the met3 plates of
its series units, 25 fF from its tracks to its own plate and 17 fF to the
other side), against a 200 fF shunt, where the plan allowed 6% of the shunt.
Metal does not follow the MIM corner, so w2 + .. + w9 moves by +3% at the ss
corners (MIM high) and -3% at ff_hot (MIM low), against +-1.3% for w1. With the
one nominal table from tt, level 248 reads 245 at ss_cold and ss_hot and 251
at ff_hot, so `dc_codes` is met at exactly its 3 LSB at those three corners.
Spreading the tracks within the present channels (node to plate gap from
0.3 to 1.4 um) cut the track coupling from 35 to 23 fF but moved the corner
error by less than 1 LSB and lowered w1 under 128 LSB, so it was not kept.
Capm.11 (met3 at least 1.34 um from an unrelated MIM) pins the track landings
inside each channel. @FLOORPLAN@

**Range under the plan's budget.** The plan asks for at least 134 LSB on each
side at every corner. The drawn ladder gives w1 = 128.9 to 131.5 LSB and
w2 + .. + w9 = 129.8 to 137.5 LSB, so full scale (128 LSB a side) is covered at
every corner with 1 to 3.5 LSB to spare instead of 6.

## Over-range

**Internal nodes past the supply.** With the inputs at the rails the P-side
code 1 1111 1111 drives the deepest nodes about 0.1 V above the supply and
down to -0.05 V, which forward-biases the reset gates' junctions for a few
nanoseconds. The converter recovers: the level after each rail conversion
reads within the row at every corner (dc_codes). The low rail stays inside,
because its code 0 0000 0000 differs from the sample state only in b1. The
reset to vcm is kept.
