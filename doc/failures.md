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

**Radix of 2.07 to 2.10, bits 1 to 4 without redundancy.** The first drawing
put each section in one row of 17 units, with the P and N node tracks side by
side along the row (about 180 um). About 25 fF coupled P to N, which counts
twice for the differential signal, and each node had about 33 fF to vss
against the 9.5 fF estimate. The least margin was -14.9 LSB at ff_hot. Each
node track was moved beside its own section's plate track, so that coupling
adds to the shunt, the N tracks went to met2 and the P tracks to met4 inside
the array, and sections 1 to 6 went from 5 to 6 series units. That brought
the radix back near 1.94.

**Over-range codes 253 and 7.** The parasitics shrank the range to
w1 = 120.7 LSB and w2 + .. + w9 = 124.9 LSB, so a rail input could not reach
the end codes, and `code_error_lsb` read 167.5 LSB at tt. A 2 x 2 um MIM trim
on each section-1 shunt lifted w1 to 130.2 LSB in the row floorplan.

**DC gain moved with the MIM corner.** The weights in LSB follow the ratio of
MIM to everything else on the nodes. In the row floorplan each internal node
carried about 80 fF that is not MIM (22 fF to vss, of which 13.5 fF are the
met3 plates of its series units, 25 fF from its tracks to its own plate and
17 fF to the other side) against a 200 fF shunt, where the plan allowed 6% of
the shunt. Metal does not follow the MIM corner, so w2 + .. + w9 moved by +3%
at the ss corners (MIM high) and -3% at ff_hot (MIM low), against 1.3% for
w1. With the one nominal table from tt, level 248 read 245 at ss_cold and
ss_hot and 251 at ff_hot, so `dc_codes` was met at exactly its 3 LSB there.
Three floorplans were tried:

1. Tracks spread within the row channels (node to plate gap 0.3 to 1.4 um).
   The track coupling fell from 35 to 23 fF, but the weight-only error at
   level 248 stayed at 3 and 4 LSB and w1 fell under 128 LSB. Capm.11 (met3 at
   least 1.34 um from an unrelated MIM) pins the track landings inside each
   channel. Not kept.
2. Rows regrouped by kind, every track ending at its last landing, node
   tracks at minimum width. The non-MIM part fell from 89 to 60 fF a node
   (other side counted twice), the error at ff_hot to 3 LSB, but at the old
   unit counts w1 fell to 128 LSB and the least margin to 0.05 LSB. Not kept.
3. Each section in a 2-D cluster of four columns (N P P N), the two shunts a
   side on top and the series units below, with same-node met3 plates merged
   down each column and across the two P columns, so that no track crosses a
   cluster. A short channel above each cluster joins node k. The wiring part
   fell to about 44 fF (P) and 49 fF (N) a node, other side counted twice.
   What wiring cannot remove is the met3 plates of the series units (about
   13.5 fF a node) and the coupling at the edges of each unit, which Magic
   extracts at about 5.5 fF a unit and which lies mostly in parallel with the
   series units. The weight-only
   error is now at most 2 LSB at every corner, and `dc_codes` reads 2 LSB at
   ss_cold, ss_hot and ff_hot and 0 LSB at tt. This is the shipped
   floorplan.

**Margins of the binary tail in the cluster floorplan.** At the row
floorplan's unit counts bit 7's margin was -0.014 LSB at tt, because less
node capacitance lowers the radix of the upper sections and leaves sections
7 and 8 heavier. They went from 4 to 6 series units. Bit 9 then weighed
1.009 LSB, over the 1 LSB allowance, so the termination went from 2 to 4
units. The least margin is now 0.129 LSB (bit 8, ss corners).

**DRC at the tighter cluster pitch.** A pitch of 9.6 x 8.4 um with a 5.6 um
channel broke capm.2b (1.2 um between MIM bottom plates), capm.2b_a and
capm.11. The pitch went to 10 x 8.6 um, with the clusters 1.35 um below the
lowest via landing of the channel.

**Section 7 fault too small to catch.** With 6 series units in section 7,
moving one of them to section 8 lowers bit 7's margin only to 0.058 LSB at
ss_cold, which still passes. The planted slip moves one row of the section 7
cluster (two units a side) instead, which takes the margin to -0.19 to
-0.26 LSB at every corner. The design was not changed to make the smaller
slip visible.

**Droop bench void, twice.** The bench holds a fixed code near balance for a
full-scale input. Each new weight table moved that code (1 1101 0000 for the
first cut, 1 1111 0100 for the row floorplan, 1 1110 0001 now), and with the
old code the residue exceeded the bench's 25 mV bound, so `droop_mv` was not
printed and the run was void.

**Range near the plan's budget.** The plan asks for at least 134 LSB on each
side at every corner. The cluster floorplan gives w1 = 132.2 to 134.5 LSB and
w2 + .. + w9 = 146.4 to 151.6 LSB, so full scale (128 LSB a side) is covered
with at least 4 LSB to spare.

## Drawn sampler

**Sampler SFDR 89.4 dB at ff_hot.** The first drawing of the sampler read
89.35 dB at ff_hot and 94.5 dB at ss_hot on its extraction, against about
96 dB on the schematic. The boost PMOS sat at the far left with every jumper
in one bank, which put 22 fF of wiring on `gate` and 18 fF on `enable`
(3 fF estimated) and loaded the boosted nodes. The boost PMOS now sit between
the NMOS that share `gate`, `enable` and `base` with them, and each jumper
lies inside its own net's span, which cut `gate` to 11.0 fF and `enable` to
9.4 fF. The worst corner is now 95.9 dB (tt).

## Drawn preamplifier

**Output pole 22% below the schematic's.** In the first drawing the extracted
output pole at ff_hot was 1.10 GHz against the schematic's 1.40 GHz (tt
-19.8%). Each row of the pair quad had its own routing channel, so the output
and gate columns ran about 25 um through every channel and past the switch
tracks, which left 11.4 fF of wiring on each output and 14 to 15.6 fF on each
pair gate (the schematic estimated 2 fF and 1 fF). The second row was flipped
so that both rows reach one shared channel, the load channel was merged with
the first row's gate channel, and the band-limit MIMs moved in with their top
plates inwards. The outputs now carry 9.5 fF and the pole is 15 to 17% below
the schematic's at the four corners.

**First decision made before the inputs connected.** With every block
extracted, `dc_codes` read 128 for every negative level at tt, because d1 was
always 1. The drawn hold chain and connect/park gates carried about 25 fF of
wiring a net (29 fF on `connect`) against the few fF that their 0.42 um
devices were sized for, so at ss_cold `connect` reached half supply about
4 ns after `hold` fell, while the comparator fires about 1.6 ns after it. The
preamplifier's output still showed the pair's gate-drain kick, of the wrong
sign. The hold logic was redrawn as a PMOS row over a flipped NMOS row with
short local wiring and shield tracks between the switch nets, and its
devices were sized for what wiring is left (chain 0.84/1.68 um at
L = 0.15, the NOR's PMOS 2.52 um). `connect` now reaches half supply 0.31 to
0.51 ns after `hold` falls, 150 to 250 ps after `park` falls.

## Drawn latch

**Systematic offset of 1.9 mV.** The first drawn latch showed a 1.89 mV
offset at ss_cold, with +1 mV deciding in 0.91 ns and -1 mV in 0.75 ns. The
clk strap ran left of the axis and the clkbar strap right of it, so each
coupled about 0.5 fF into one first-stage node only, and outn's track had clk
as a neighbour where outp's had none. clkbar now runs on the axis between a
pair of clk straps, and each output track lies between equal clk tracks with
an empty track beside it. The offset is now 0.05 to 0.14 mV at every corner.

**Decision 0.91 ns at ss_cold on the first drawing.** Both device rows had
their drains on the outer channels, so firstp and outp each needed a 20 um
met3 strap, and the clock inverter sat at both ends with full-height clk and
clkbar straps, which slowed the latch clock's rise to 1.26 ns. Drains now
leave on met2 stubs into the middle channel, and the clock inverter is folded
into the axis columns. clk wiring fell from 13 to 6.5 fF and the decision to
0.78 ns.

**Decision over its 0.75 ns budget at ss_cold.** With a 2 um head the drawn
latch decided in 0.78 ns (fast mode) and 0.81 ns (slow mode) at ss_cold. The
extraction put about 8 fF on each output, half of it inside the devices,
against the 2 fF estimate. A 3 um head read 0.70 and 0.70 ns, a 4 um head
0.66 and 0.70 ns, with the losing output's bump unchanged (0.57 V at tt) and
a mismatch sigma of 2.5 mV over 16 samples at tt. The 4 um head is kept.

**Slow-mode decision time set by the step limit.** On the same 4 um latch, the
comparator bench read 0.70 ns in slow mode at ss_cold in the latch's own
configuration and 0.84 ns in the converter's, and fractions of a femtofarad
on clk moved it by 0.1 ns. The slow run let ngspice take 100 ps steps while
the outputs build up their difference over about 0.4 ns. With a 10 ps limit
the figure settles at 0.86 ns in both (0.66 ns in fast mode). A study of one
size at a time at 10 ps (head 6 um 0.81 ns, release 3/0.3 0.85 ns, foot
0.7 um 0.85 ns, the rest slower) found no single change that reaches
0.75 ns: in slow mode the preamplifier's output sits at 1.62 V, so the input
stage is done within 0.3 ns and hands the outputs only about 50 mV. The
budget stays missed at 0.86 ns. The flow takes its decision time from a
10 ps run, and the rows' own runs keep their coarser limits.

## Over-range

**Internal nodes past the supply.** With the inputs at the rails, the upper
rail's code 1 1111 1111 drives the deepest nodes up to 0.14 V above the
supply (ss_hot) and down to -0.12 V (ff_hot), which forward-biases the reset
gates' junctions for a few nanoseconds. The converter recovers: the level
after each rail conversion reads within 2 LSB at every corner (dc_codes). The
nodes stay inside the rails at the lower rail. Its code 0 0000 0000 differs
from the sample state only in b1, which we take to be the reason; that was
not simulated apart. The reset to vcm is kept.

## Controller

**Slow register outputs after routing.** The first routed run of `sar_ctrl`
gave 2.48 ns from the clock port to the slowest register output at
ss_n40C_1v60 with the 5% derate. Yosys had mapped the three registers that
reset to 1 onto flops with a set input (about 1.3 ns clock to Q against
0.8 ns for `dfrtp_1`), and the resizer had put delay cells in as port
buffers. Both kinds of cell are now in `DONT_USE_CELLS` of `flow/config.mk`,
which gives 1.80 ns.

**d_cosim delay shorter than the routed controller.** The converter benches
ran the controller with a d_cosim delay of 400 ps, while the routed
controller needs 1.80 ns at the slow Liberty corner, clock tree included. The
delay in `benches/dc_codes.sp` and `benches/power.sp` is now 1.9 ns. That
leaves the ladder about 2 ns of the high half cycle to settle. `dc_codes`
read the same worst errors and rail codes as with 400 ps, first at ss_cold
alone and then at every corner in the CI run of commit 74c64ae.

**Flow bench failing only under `make test`.** Run alone, the flow bench
routed the controller. In the first CI run it stopped at the floorplan with
"No rule to make target 2_1_floorplan.sdc". `make test` runs the
configurations with `--jobs`, the stock flow's make inherited that through
MAKEFLAGS, and its targets are not safe to build in parallel. `flow/run.sh`
now clears MAKEFLAGS and runs the flow with `-j1`; under a parallel outer
make it routes as it does alone.

## Correction logic

**Setup missed in cycle 11.** The first routed `sar_logic` missed setup by
4.3 ns at ss_n40C_1v60. The last term, its rounding and clipping all fall
in cycle 11, and the path ran through a cycle decoder, the kit's full-adder
cells (about 1 ns a bit of ripple there) and slow wide gates (OR4 and the
2111 AND-OR types). The flow now maps adders with Yosys's own logic, the
slowest gates are in `DONT_USE_CELLS`, the strobes for cycles 2, 3 and 11
are decoded a cycle ahead, the decision is captured once more in a flop of
its own, and the sum's start value is loaded at its register's input. The
worst setup slack is 0.370 ns at ss_n40C_1v60 in the CI run of 5c37682.

**Clock-to-output pushed up by the correction's flops.** With the
correction's 295 flops on the controller's clock net, the clock tree's
latency rose from 0.46 ns to about 1.1 ns, and the slowest register output
that drives the ladder followed the clock port by 2.5 to 2.6 ns at
ss_n40C_1v60, over the 1.9 ns d_cosim delay of the converter benches. The
correction now hangs below a kit clock gate held open (`rtl/clock_branch.sv`),
which gives it a clock tree of its own, and the outputs have no port
buffers. The slowest output that drives the ladder is back to 1.77 ns.

**Wide d_cosim output vector garbled.** A first wrapper put the 10-bit
`word` in the output vector as well, 41 bits in all, and bit 40 read back
bit 8's value. vlnggen's shim builds each output bit's mask with an int
shift, so bits above 31 come out wrong. The wrapper's output vector now
stops at 31 bits and leaves `word` out. The converter benches record the
IP's `code` and `word_valid`, and `word` is checked in Icarus alone.

**Cell budget missed.** The plan allows the correction under 600 cells of
sky130_fd_sc_hd. Hierarchical synthesis in a scratch run of the flow gave
`sar_correct` 762 cells. About 295 are flops, and 234 of those are the nine
weight registers and the copy that each conversion takes at the start of
its cycle 3, so that a write never lands half-way through a conversion. A
version built from plain flops and multiplexers came to over 1000 cells, so
the registers use the kit's scan flops, whose scan input is the write path.

## Blind calibration

**Blind fit 0.23 dB under the known-input fit at ss_cold.** The plan allows
the blind calibration 0.2 dB below the known-input fit. At ss_cold the model
bench read 50.329 dB blind against 50.563 dB known (`signoff sim
signoff/adc.toml model --corner ss_cold` on commit 543f045). The blind fit holds w1 at the tt table's 132.62 LSB, while the
known-input fit finds 133.97 LSB there, so the blind words are on a scale
1.0% smaller. The known-input weights brought to the blind fit's scale give
exactly the blind figure, 50.329 dB, so the fit's ratios are right and the
difference is the quarter-LSB rounding of the word, which falls differently
on the ladder's levels at another scale (about +-0.15 dB over seeds). The
scale cannot be observed without a known amplitude, so nothing in the fit
changes it. The CI run of 5c37682 read the same -0.234 dB at ss_cold and
-0.214 dB at ss_hot, with +0.152 dB at tt and -0.126 dB at ff_hot. The
README gives both figures at every corner.

## Model

**Nyquist bin counted twice.** A record of 100 sin(2 pi 2007 n / 4096) plus a
unit tone at Nyquist has an SNDR and SFDR of 36.99 dB, and the spectrum code
read 33.98 dB. Every bin of the one-sided spectrum folds its negative-frequency
twin into itself except the Nyquist bin of an even record, which has none, and
the code weighted that bin like the others. It now counts half, and the case
is a test, cross-checked against the adctoolbox package.

**Code-density ramp too short for a low calibration.** The ramp ended at
130 LSB, 1.5% past the range, so a calibration whose gain came out 1.5% low
left code 255 empty and the code density raised an error instead of giving
INL and DNL. The ramp now runs 10% past the range that the fitted weights
give on each side, and a test reads INL and DNL with weights 3% low and 3%
high.

**Ideal 6-bit quantizer off the textbook figure.** The spectrum test of an
ideal quantizer came out 0.21 dB above 6.02 N + 1.76 dB at 6 bits, against a
0.2 dB tolerance. The code is right: at few bits the quantization error of a
coherent sine is not uniform, and the gap grows as N falls (0.49 dB at
4 bits). The 6-bit case stays in the tests as a listed miss (strict xfail);
8, 9, 10 and 12 bits pass.

**Agreement on the limit at ff_hot.** The agreement bench read 1 LSB at
ff_hot with the ladder drawn and the other blocks as schematics. There the
transistors' gain was about 0.4% below what the radix weights predict, so
four levels fell across a code edge. About half of the 0.4% is the sampler's
own gain (0.9978 at ff_hot against 0.9985 at tt, from the sampler deck), and
the agreement model had no gain term. The model's held sample now carries
the sampler's linear gain at each corner. With the sampler,
preamplifier and latch still as schematics, that took ss_hot and ff_hot to
0 LSB.

**Agreement at 1 LSB with every block drawn.** With all four blocks extracted,
the agreement bench reads 1 LSB at every corner, and the transistors sit above
the model wherever the two differ (7 of 16 levels at tt). The drawn
preamplifier's switch nets couple unequally to the two pair gates (`connect`
0.79 fF to gatep against 0.58 fF to gaten, `park` 0.29 against 0.81 fF), so
each release of `hold` puts about 2 mV of differential charge on the floating
top plates. With those couplings averaged between the two sides in the
extracted netlist, the tt run of the `dc_codes` deck differs from the model on
3 levels instead of 7, with errors of both signs. The preamplifier's
`connect` column was then moved outside its vdd column, `park` moved off the
gate tracks behind a vss track, and mirrored vss screens were added, so that
every net that switches at the release of `hold` now couples to gatep and
gaten within 0.008 fF. The drawn preamplifier gives the same 3 levels as the
averaged netlist. Those 3 are levels whose last residue in the model lies
within 0.2 to 1.2 mV of a decision threshold (level 72 at -0.17 mV, level 40
at -0.59 mV on its ninth decision), where sub-millivolt effects that the
model does not carry decide the code. The same run with a 12 ns clock in
place of 8.33 ns gave the same codes, so DAC settling is not among them.
The row's limit of 1 LSB is met, and 0 at every corner was not reached.
## CI time

**CI over its budget.** A clean-clone CI of the design with every block drawn
took 273 CPU minutes and 49 minutes on 8 cores. A CI machine may have only
2 cores and a CI run ends at 120 minutes. The sampler deck ran 16 times a
run, the whole converter 8 times, the comparator deck 38 times, and the
power bench's slow half was the longest single run. Each bench below was cut
with the same checks, and each cut was compared at one corner with the run
before it, against these tolerances: SFDR within 0.5 dB, gain within 1e-4,
decision time within 2%, offset within 0.1 mV, power within 1%, weights
within 0.002 LSB, codes equal. CPU times are the user time of `signoff sim`
from `/usr/bin/time -v` on a shared machine, good to about 10%.

**Converter simulated twice.** The agreement bench converted the same 16
levels as `dc_codes`, a second 2308 ns transient of the whole converter at
every corner. `dc_codes` is now a command bench that runs the converter once,
then the radix deck and the sampler deck, and compares the model's codes
with the transistors' from the same record. At tt its record was identical
byte for byte to the old deck bench's, so every figure is equal.

| Figure at tt | `dc_codes` deck and `agreement` | `dc_codes` command |
|---|---|---|
| Codes of the 16 levels | 8 247 24 232 41 216 56 200 73 184 88 168 104 152 120 136 | same |
| Rail codes | 255, 0 | same |
| `code_error_lsb`, `startup_conversions` | 1, 2 | same |
| `agreement_lsb`, `agreement_x_lsb` | 1, 0.7821 | same |
| `sampler_gain`, `w1_lsb` | 0.99830, 132.6152 | same |
| Ladder nodes, bootstrap stress, `hold_delay_ns` | -0.0033 to 1.9002 V, 1.8234 V, 0.6466 ns | same |
| CPU time | 3.28 + 3.92 = 7.20 min | 4.74 min |

The converter alone, as `make convert` runs it, takes 3.2 minutes.

**Sampler deck.** The static b1, mode and hold inputs now share one
buffer, which moved the held samples by at most 0.12 uV, and the deck uses
KLU, which gives the same
held samples to 1e-11 V and was 9 to 14% faster here. The model and
`dc_codes` need only the sampler's gain and cubic, so they simulate two
settling conversions and 50 held samples at a 1 ns step limit and fit DC and
three harmonics at the input frequency. On the full coherent record that fit
gives the old cubic and spectrum to six digits. A first cut also left out
the latch behind the held preamplifier, which moved no held sample by more
than 6 nV and saved 5% of the run, but that left the preamplifier without
its next stage as load, so the latch went back in. At tt the sampler bench
read 96.55 dB and 0.99823 again. In the CI run of 4866b17 the model's cubic
at tt moved in its fourth digit (a3 -1.4311e-4 against -1.4347e-4 per V2),
and its SNDR and SFDR at tt read 50.768 and 72.64 dB against 50.765 and
72.61 dB in the table, with the fitted weights within 0.001 LSB.

| Run | Figure | Before | After | CPU before, after (s) |
|---|---|---|---|---|
| `sampler`, tt | SFDR, gain | 96.55 dB, 0.99823 | 96.55 dB, 0.99823 | 156, 140 |
| `sampler`, ss_hot | SFDR, gain | 89.58 dB, 0.99833 | 89.57 dB, 0.99833 | 112, 86 |
| `signoff/sampler.toml`, tt | SFDR | 95.88 dB | 95.86 dB | 93, 74 |
| `model`, tt | sampler gain, HD3 | 0.99830, -92.39 dBc | 0.99830, -92.40 dBc | 98, 66 |
| `model`, tt | SNDR, SFDR, INL, least DNL, fitted weights | 50.765 dB, 72.609 dB, 0.526, -0.750 LSB | identical | |

A2 and HD2 sit near 1 uV (-118 dBc), below the deck's numerical accuracy,
and move with any change (3.09e-6 to 2.48e-6 per volt at tt). A record of 40
or 34 samples halved a3 or changed its sign at ss_hot, so 50 were kept.

**Sampler SFDR is the integrator's.** While the sampler deck was cut, every
change of step limit, method or tolerance moved its SFDR by several dB. At tt
the trapezoidal rule reads 96.6 dB at a 250 ps limit, 86.7 dB at 125 ps and
92.4 dB at 1 ns. With `reltol=1e-4 chgtol=1e-17` it reads 108.5 dB at both
250 ps and 1 ns, and 107.0 dB at ss_hot at 1 ns, so above about 85 dB the
deck's SFDR is set by ngspice's local truncation error and not by the
sampler. The converged sampler gain is 1.6e-4 to 2.3e-4 higher than the
present one. A converged deck costs about 1.5 times the present one, so the
rows keep the 250 ps deck, whose figure is pessimistic by about 12 to 17 dB
against a row limit of 60 dB. Gear integration at 1 ns read 108.2 dB but
250 ps read 84.6 dB with odd spurs to the 11th harmonic, and
`.option bypass=1` moved held samples by up to 35 uV, so neither was taken.

**Comparator deck.** The fast-mode run was 200 ns and the slow-mode run
1000 ns, although the bias settles within about eight fast decisions at
fs_cold and two slow ones. The deck now reads +1 mV in period 9 and -1 mV in
period 11 in fast mode (100 ns), and in periods 4 and 6 in slow mode
(292 ns). The offset search takes twelve 33 ns power-ups read after the
second decision, in place of twelve 50 ns power-ups read after the fourth,
so it still ends on a 31 uV interval. `benches/decision.py` turns the
offset search off.

| Figure at tt | Before | After |
|---|---|---|
| `decision_fast_ns`, `decision_slow_ns` | 0.463466, 0.485481 | 0.463466, 0.485481 |
| `decision_fast_ns`, `decision_slow_ns` at ss_cold | 0.627044, 0.841076 | 0.627045, 0.841076 |
| `benches/decision.py` at ss_cold, 10 ps (ns) | 0.660792, 0.856494 | 0.660792, 0.856494 |
| `offset_mv`, no mismatch | 0.0781 | 0.0781 |
| `offset_mv`, mismatch samples 1 to 4 | 0.3281, -0.6719, 3.1406, -0.5781 | 0.3281, -0.6719, 3.1406, -0.6094 |
| `preamp_cm_fast_v`, `preamp_cm_slow_v` | 1.47759, 1.71788 | 1.47759, 1.71788 |
| ngspice CPU time a run | 26 to 29 s | 13 to 16 s |
| `benches/decision.py` CPU time at ss_cold | 96 s | 43 s |

A first cut with eleven power-ups ended on a 62 uV interval and moved every
offset by half of it, 0.016 mV. That is inside the tolerance, but the model
reads the offset at each corner, and at tt its SFDR moved from 72.61 to
71.90 dB, its INL from 0.526 to 0.509 LSB and its least DNL from -0.750 to
-0.766 LSB, with the fitted weights within 0.001 LSB. The model's figures
at this level move by tenths of a dB with sub-microvolt changes of its
inputs, so the twelfth power-up was put back, and the offset without
mismatch is again the same to the digit at tt. In the CI runs of cbd69cb
and 4866b17 the offset at ss_cold read 0.078 mV against 0.047 mV, one 31 uV interval
higher, the model's SFDR there moved from 71.97 to 72.18 dB and its SNDR
from 50.538 to 50.549 dB, and the sigma of the 16 samples from 2.893 to
2.896 mV. At the ten crossed corners every figure was equal to the printed
digit except the fast-mode decision time at fs_cold, 0.011 ps longer. Three
shortcuts were rejected: a 100 ps step limit in the offset search moved
sample 4 by 1.0 mV, reading after the first decision moved sample 8 by
1.3 mV, and a fast-mode change at 8T moved fs_cold's common mode by 1.5 mV.
The 50 ps step limit itself puts about 0.1 mV of uncertainty on the offset
(samples moved by 60 to 94 uV at 25 ps).

**Power bench.** The slow half ran with the idle fast clock still toggling
at the clock mux, which doubled the time steps in slow mode. Each bench
clock now runs only around its own mode, reset is released at 18.5T, the
mode changes at 129.75T, the step limit is 1 ns (2 ns gained nothing), and
the slow window starts at the first slow `valid`. Both modes still average 8
whole conversions.

| Figure at tt | Before | After |
|---|---|---|
| `power_fast_mw` | 0.41557 | 0.41559 |
| `power_slow_mw` | 0.11374 | 0.11375 |
| Codes after the change, errors fast and slow | 88, 88, 0, 0 | 88, 88, 0, 0 |
| ngspice CPU time | 312 s | 155 s |
| Record | 6300 ns | 5450 ns |

With the earlier start, the first conversion after reset reads 87 instead of
88. It is the conversion taken with an empty boost capacitor, which no
figure reads.
