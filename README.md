# jabiru-ladder

jabiru-ladder is an 8-bit differential SAR ADC for SKY130, built as the
phase-current and housekeeping converter of an industrial motor-control chip.
It converts at 10 MS/s from a 120 MHz clock, or at 2 MS/s from 24 MHz with the
preamplifier current cut fourfold (pin `mode` low). Full scale is 1.6 Vppd,
so one LSB is 6.25 mV, from a 1.71 to 1.89 V supply over -40 to 105 C.

The DAC is a differential C-2C ladder of 100 fF MIM units. It is sized
sub-binary, so nine decisions cover full scale with some redundancy. A C-2C
ladder keeps the input load at 2C and its area linear in the number of bits,
but the plate and wiring capacitance on its internal nodes moves every radix.
Handling that radix error is the point of this design. The IP's own logic
turns the nine decisions into the output word and code with nine weight
registers, which reset to the nominal table and which a calibration
rewrites. The calibration needs no known input: it fits the weights to a
sine of unknown amplitude, phase, offset and frequency found from the
converter's own output. The error model in `model/` computes the
calibrated SNDR, INL and DNL from parameters that block simulations give at
each corner.

All four analog blocks (sampler, ladder, preamplifier and latch) are drawn
in Magic from the kit's device generators, one short script each in
`layout/`, and every converter bench simulates their capacitance-only
extraction. Only the wiring between the blocks (`cells/comparator.spice`,
`cells/adc_core.spice`) is still an estimate. The controller and the radix
correction are SystemVerilog (`sar_logic`), run in ngspice through d_cosim
and Verilator, checked by their own Icarus testbenches and placed and routed
together by the kit's stock OpenROAD flow.
The datasheet is `doc/datasheet.md`.

## Block diagram

```
 vinp -50R-> [sampler] --topp--+-----------------+--|hold|--> [preamp] --> [latch] --> SR latch --> sar_ctrl --> sar_correct --> word, code, word_valid
 vinn -50R-> [sampler] --topn--+    [ladder]     |     ibias, mode    latch clock    (kit NOR2)     |            9 weight registers
                                  P and N C-2C arrays, 18 drivers, node reset                        |            ^ weight write port
                                  vrefp vrefn vcm  <------- b1..b9, sample, rstl, cmpen ------------+
                                                                                    sar_logic (RTL, d_cosim) = sar_ctrl + sar_correct
```

## Results

The figures below come from one run of `.ci/run` in a clean clone of commit
5c37682 with an empty HOME and `../shared` beside it, on 8 cores on
2026-12-21. It took 20.9 minutes of wall time and 76.6 CPU minutes (see CI
time under Sign-off). Every
transistor bench holds the four analog blocks extracted from their layouts
(capacitance only), with only the wiring between the blocks estimated, so
every transistor figure below is "extracted". Signoff's own table still says "met on the schematic" for the
rows of `signoff/adc.toml`, because a configuration of kind models does not
check its netlists; its `cells.spice` files hold the four extracted blocks.
"Model" means that the figure comes from the error model with its parameters
simulated at the same corner, and "routed" that it comes from the controller
after the stock flow. The model's rows read the blind calibration with the
weights as the registers hold them. Worst is the worst of the corners that
the row runs at.

| Row | Limit | Worst | Where | Other corners | Source |
|---|---|---|---|---|---|
| SNDR after blind calibration, 4.9 MHz at 10 MS/s | at least 45 dB | 50.20 dB | ss_hot | 50.33 to 51.00 dB | model |
| INL after blind calibration | at most 1.0 LSB | 0.817 LSB | ss_hot | 0.515 to 0.667 LSB | model |
| DNL after blind calibration, least | above -1 LSB | -0.845 LSB | ss_hot | -0.830 to -0.701 LSB | model |
| Model against the IP's codes on the 16 DC levels of the `dc_codes` run | at most 1 LSB | 1 LSB | tt, ss_cold, ss_hot, ff_hot | | model and extracted |
| SFDR after blind calibration (stretch) | at least 55 dB | 71.04 dB | ss_hot | 72.18 to 73.33 dB | model |
| DC code error, 16 levels (code centres 8 to 248) and two rail inputs at 10 MS/s, the IP's code with the nominal weights | at most 3 LSB | 2 LSB | ss_cold, ss_hot, ff_hot | 1 LSB | extracted |
| The IP's code against the reconstruction from its decisions (a row of our own) | 0 conversions | 0 | every corner | | extracted, logic in d_cosim |
| Conversions to the first good code after the supply ramp | at most 2 | 2 | tt, ss_cold, ss_hot | 1 | extracted |
| Power at 10 MS/s, typical | at most 1.8 mW | 0.416 mW | tt | | extracted |
| Power at 2 MS/s, typical | at most 0.4 mW | 0.114 mW | tt | | extracted |
| Sampler SFDR, 4.9 MHz at 10 MS/s | at least 60 dB | 89.6 dB | ss_hot | 96.5 to 105.1 dB | extracted |
| Decision time at 1 mV, fast mode | at most 3 ns | 0.63 ns | ss_cold | 0.35 to 0.60 ns | extracted |
| Decision time at 1 mV, slow mode | at most 12 ns | 0.84 ns | ss_cold | 0.35 to 0.66 ns | extracted |
| Preamplifier input noise, fast mode (.noise estimate) | at most 0.6 mV rms | 0.406 mV | ff_hot | 0.257 to 0.368 mV | extracted |
| Redundancy margin, least over the bits | above 0 (0.001 LSB) | 0.134 LSB | ss_cold | 0.134 to 0.206 LSB | extracted |
| Redundancy margin over 8 mismatch samples | above 0 (0.001 LSB) | 0.167 LSB | tt | | extracted |
| Comparator offset, sigma of 16 mismatch samples (stretch) | none | 2.90 mV | tt | | extracted |
| Top-plate droop over one slow conversion at 105 C (stretch) | at most 3 mV | 0.0059 mV | tt at 105 C | 0.0015 to 0.0045 mV | extracted |
| Controller and correction testbenches, failed checks | 0 | 0 | | | RTL in Icarus |
| Logic outputs unknown after reset | 0 | 0 | | | RTL in Icarus |
| Setup slack of the routed controller and correction, 5% derate | at least 0 | 0.370 ns | ss_n40C_1v60 | 0.933 ns at ss_100C_1v60 | routed |
| Hold slack of the routed controller and correction, 5% derate | at least 0 | 0.093 ns | ff_n40C_1v95 | 0.107 ns at ff_100C_1v95 | routed |
| Route and antenna violations of the routed controller and correction | 0 | 0 | | | routed |
| Redundancy margin, ladder alone (`signoff/ladder.toml`) | above 0 (0.001 LSB) | 0.127 LSB | ss_cold | 0.127 to 0.198 LSB | extracted |
| Sampler SFDR, sampler alone (`signoff/sampler.toml`) | at least 60 dB | 95.9 dB | tt | 102.3 to 109.0 dB | extracted |
| Preamplifier noise, preamplifier alone (`signoff/preamp.toml`) | at most 0.6 mV rms | 0.415 mV | ff_hot | 0.260 to 0.374 mV | extracted |
| Decision time at 1 mV, fast mode, latch alone (`signoff/latch.toml`) | at most 3 ns | 0.66 ns | ss_cold | 0.36 to 0.61 ns | extracted |

All six configurations end SIGNOFF PASS. Each drawn block passes DRC
(Magic's full rules and the kit's KLayout deck) and LVS in its own
configuration, where its row is also met at the four corners. All six
planted faults were caught: in `signoff/ladder.toml` a shunt unit's met3
plate on the neighbouring node, and in `signoff/preamp.toml` one pair finger
draining into the wrong output, both by LVS; in `signoff/adc.toml` the
section 7 ladder slip by `redundancy`, the section 3 ladder slip by
`dnl_cal` through the model and the blind calibration, and the controller
slip and the correction slip by `logic_bench`.

Other figures of the same run, which no row bounds:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Preamplifier output common mode, fast and slow (V) | 1.48, 1.72 | 1.36, 1.62 | 1.33, 1.61 | 1.60, 1.82 |
| Preamplifier gain and output pole, fast mode (V/V, GHz) | 4.69, 0.89 | 5.76, 0.42 | 4.73, 0.59 | 3.76, 1.11 |
| Sampler gain, held over input | 0.9982 | 0.9985 | 0.9983 | 0.9980 |
| Largest bootstrap device voltage held 0.2 ns (V) | 1.82 | 1.73 | 1.73 | 1.91 |

### Ladder weights per corner

From the radix bench of the same run (every block extracted, samplers off and
preamplifier held as loads). Weights in LSB, b1 first. The nominal table
`benches/nominal_weights.txt` is the tt column: `make weights` rewrote it
once all four blocks were drawn, because the drawn sampler and preamplifier
add about 0.6% to the top plates' parasitic and lowered every weight by that
much.

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| w1 | 132.62 | 133.77 | 133.71 | 131.34 |
| w2 | 69.06 | 69.79 | 69.76 | 68.22 |
| w3 | 37.19 | 37.79 | 37.77 | 36.49 |
| w4 | 20.00 | 20.45 | 20.44 | 19.49 |
| w5 | 10.76 | 11.06 | 11.06 | 10.42 |
| w6 | 5.78 | 5.97 | 5.97 | 5.55 |
| w7 | 3.09 | 3.21 | 3.21 | 2.95 |
| w8 | 1.61 | 1.69 | 1.68 | 1.53 |
| w9 | 0.78 | 0.82 | 0.82 | 0.74 |
| w2 + .. + w9 | 148.28 | 150.78 | 150.71 | 145.40 |
| radix 1 to 4 | 1.92, 1.86, 1.86, 1.86 | 1.92, 1.85, 1.85, 1.85 | 1.92, 1.85, 1.85, 1.85 | 1.93, 1.87, 1.87, 1.87 |
| radix 5 to 8 | 1.86, 1.87, 1.91, 2.06 | 1.85, 1.86, 1.90, 2.06 | 1.85, 1.86, 1.90, 2.06 | 1.88, 1.88, 1.92, 2.07 |
| least margin | 0.168 | 0.134 | 0.134 | 0.206 |
| largest deviation from the table | 0.00 | 1.15 | 1.09 | 1.28 |

### Error model and calibration

The model bench runs at each corner. It simulates the radix deck, the
preamplifier's .noise, a .noise estimate of the latch referred through the
preamplifier's gain, the comparator offset search and the sampler deck, all
on the extracted blocks, and reads the sampled capacitance from the
extracted netlist for kT/C. The sampler deck also gives the sampler's
linear gain (0.998 to 0.9985), which the model's held sample carries.

The model then converts a 0.79 V sine of 7.37 periods in 8192 conversions,
with a phase of 0.6 rad, and calibrates blind on those decisions alone. A
four-parameter sine fit of the estimate that the nominal table gives finds
the frequency. One linear least-squares solve then gives w2 to w9, the
sine's cosine and sine amplitudes and the offset, with w1 held at the
nominal table's value to set the scale, which a sine of unknown amplitude
cannot give. The frequency is refined inside the joint solve until the
record's last phase moves by under 1 urad, ten times at most. Conversions
whose nominal estimate lies within 3 LSB of either end of the range are
left out, and the fit refuses, with the reason, a record that loses over a
tenth of its conversions, a sine under 0.75 of full scale, a record without
both (d1, d2) pairs (1, 1) and (0, 0), fewer than 256 conversions, and a
condition number over 50 (that of the joint solve's matrix with
unit-length columns, 10.3 to 10.5 in these records). Below w1 - w2 d2 is
the complement of d1, and the solve would otherwise return a wrong ladder
at full rank. The fitted weights are rounded to the register format, and
the rows read SNDR and SFDR on a 4.9 MHz record that the fit never saw and
INL and DNL from a ramp by code density, all with those register values.
The known-input fit (the nine weights and the offset against the applied
sine) runs on the same conversions as a cross-check, rounded the same way,
and is printed beside it. Same run:

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| SNDR, blind and known-input (dB) | 50.920, 50.768 | 50.329, 50.563 | 50.204, 50.418 | 50.997, 51.123 |
| Blind less known-input (dB) | +0.152 | -0.234 | -0.214 | -0.126 |
| SNDR of the 8-bit code, blind and known-input (dB) | 47.37, 47.42 | 47.00, 47.11 | 46.91, 47.01 | 47.51, 47.51 |
| SFDR, blind and known-input (dB) | 73.33, 72.23 | 72.18, 72.68 | 71.04, 73.55 | 73.23, 72.01 |
| INL, blind and known-input (LSB) | 0.580, 0.526 | 0.667, 0.700 | 0.817, 0.629 | 0.515, 0.706 |
| DNL, blind and known-input (LSB) | -0.751, -0.750 | -0.830, -0.750 | -0.845, -0.844 | -0.701, -0.703 |
| Blind w1 over known-input w1 | 0.9984 | 0.9900 | 0.9902 | 1.0076 |
| Fitted amplitude (LSB), condition number | 126.18, 10.33 | 125.12, 10.38 | 125.16, 10.40 | 127.37, 10.47 |
| Offset, blind and known-input (LSB) | 0.076, 0.075 | 0.057, 0.056 | 0.058, 0.057 | 0.059, 0.057 |
| Blind registers w2 to w9 (w1 stays 4244) | 2210 1190 640 344 184 97 50 25 | 2214 1199 648 351 189 101 51 26 | 2214 1199 648 351 189 100 51 26 | 2204 1179 630 337 179 94 48 24 |
| `make calibrate` on the calibration record: SNDR, SFDR (dB) | 51.25, 73.42 | 50.70, 70.59 | 50.61, 70.71 | 51.33, 71.04 |
| `make calibrate` on the calibration record: INL, least DNL (LSB) | 0.528, -0.740 | 0.475, -0.790 | 0.549, -0.900 | 0.527, -0.762 |

The blind fit's words are on the scale of the nominal w1, so at the ss and
ff corners they are about 1% smaller or larger than the known-input fit's.
The known-input weights brought to the blind fit's scale give exactly the
blind SNDR at every corner (50.920, 50.329, 50.204 and 50.997 dB), so the fit's ratios match and the
difference is the quarter-LSB rounding of the word, which falls
differently on the ladder's levels at another scale. At ss_cold and ss_hot it
exceeds the plan's 0.2 dB (see Known weaknesses). The known-input fit at tt
reads 50.768 dB as before; its SFDR moved from 72.64 to 72.23 dB with the
new calibration record and the register rounding.

The parameters per corner are in the datasheet. At tt the decision noise is
0.31 mV (preamplifier) and 0.23 mV (latch), kT/C 0.13 mV, and the sampler's
HD3 -92 dBc, so quantization dominates (SNDR 50.9 dB on the quarter-LSB
word, 47.4 dB on the 8-bit code). The spectrum and code-density code
agree with the adctoolbox package within 0.001 dB and to 1e-12 LSB on the
records of `tests/test_crosscheck.py`, the blind fit's words and ramp codes
included.

The model bench also writes its calibration record, nine decisions a line,
and prints what `make calibrate` gives on it: SNDR from a sine fit of the
corrected record, SFDR from its Blackman-Harris spectrum and INL and DNL
from a sine-histogram code density against the fitted sine (IEEE 1241
style, referred to the fitted sine rather than an end-point line). The tt
record is the test case `tests/cases/calibration_record_tt.txt`.

The `dc_codes` bench reads the IP's own `code` at each `word_valid` and
checks it against the code that the conversion's decisions give with the
nominal table in the register format (row `code_reconstruction`, a row of
our own: none of the 20 conversions differs at any corner). Then it runs
the radix deck and the sampler deck at the same corner and converts the
same 16 levels through the model, with the weights that the radix deck
measures and the sampler gain that the sampler deck gives, noise-free and
with no offset or distortion. The model's decisions are read with the same
register-format table and compared with the IP's codes, so the agreement
comes from the same transistor run as the DC codes. For each level
whose codes differ, the bench also finds the first of the nine decisions
where the model and the transistors part, and prints the model's residue
there (held sample less DAC value and threshold, in mV at the comparator):

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Largest code difference (LSB) | 1 | 1 | 1 | 1 |
| Largest difference of x (LSB) | 0.78 | 0.78 | 0.84 | 0.78 |
| Levels that differ (transistors, model) | 248 (247, 248), 40 (41, 40), 72 (73, 72) | 24 (25, 24), 136 (135, 136) | 248 (246, 247), 24 (25, 24), 136 (135, 136) | 72 (73, 72) |
| Decision where they part, model residue there (mV) | d7 1.206, d9 -0.603, d9 -0.177 | d9 -0.128, d9 0.056 | d8 0.168, d9 -0.308, d9 0.076 | d9 -0.633 |
| Largest residue, `agreement_residue_mv` (mV) | 1.206 | 0.128 | 0.308 | 0.633 |

Every level that differs parts from the model within 1.3 mV of a decision
threshold, and all but one on the last two decisions, so sub-millivolt
effects that the model does not carry decide the code. `doc/failures.md`
gives the runs behind this. An earlier drawing of the preamplifier coupled
its switch nets unequally to the two pair gates and lifted the transistors'
codes by about 0.4 LSB; the layout now balances them.

### Controller and correction

The logic is `sar_logic`: the controller `sar_ctrl` and the radix correction
`sar_correct`. The controller runs the twelve-cycle schedule and presents
the nine decisions with `valid` in cycle 11. The correction captures each
decision once more in a flop of its own and adds its weight to a running
sum in the cycle after it, so the comparator's decision drives only D pins.
The last term, the rounding and the clipping fall in cycle 11, and `word`
and `code` change at the edge that starts the next conversion's cycle 0,
with `word_valid` high for that cycle.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 | conversion clock, asynchronous reset (low), which also loads the nominal table |
| decision | in | 1 | comparator decision (dp of the SR latch) |
| sample, rstl, cmpen, trial[1:9] | out | 12 | to the analog core |
| data[1:9], valid | out | 10 | raw decisions d1..d9 of the last conversion, with `valid` high in cycle 11 |
| weight_write | in | 1 | writes `weight_data` into register `weight_address` at the rising edge |
| weight_address | in | 4 | 1 to 9 for w1 to w9; other values write nothing |
| weight_data | in | 13 | weight in LSB, unsigned, 8 integer and 5 fractional bits |
| word | out | 10 | clip(floor(4x + 1/2) + 512, 0, 1023), the corrected word at a quarter LSB |
| code | out | 8 | clip(floor(x) + 128, 0, 255) |
| word_valid | out | 1 | high in cycle 0 when `word` and `code` are new |

The write port is sampled at the rising edge, and the host drives it from
the falling edge. A write reaches its register at once, but each conversion
works from a copy of all nine registers taken at the edge that starts its
cycle 3. A write at an earlier edge is used by that conversion, and a write
at that edge or later from the next conversion on, so a conversion never
sees a write half-way through. The host takes `word` and `code` at the edge
that ends cycle 0.

The number format follows from x = sum(ck wk) with c1 = d1 - 1, ck = dk and
c9 = d9 + 1/2. A register holds 0 to 255.97 LSB in steps of 1/32 LSB, and
the largest weight at any corner is w1 at 134 LSB. Rounding each weight to
1/32 LSB moves x by at most 0.15 LSB. The term (d9 + 1/2) w9 needs
1/64 LSB, so the sum is two's complement with 6 fractional bits. For any
register contents x lies between -w1 (at least -256 LSB) and
w2 + ... + w8 + 3 w9 / 2 (at most 2176 LSB), so 19 bits never wrap. With
the real weights x spans about -134 to +152 LSB. The sum starts at 1/8 LSB,
so floor(4x + 1/2) is a plain slice of its bits. The word's rounding meets
ties whenever w9's register value is even, and the model rounds them up as
the logic does (floor(4x + 1/2), not numpy's half to even), so both give the
same words.

`sar_logic` is routed at 8.33 ns by `flow/run.sh` around the stock flow,
with its slow and fast Liberty corners, then timed in OpenSTA at each
Liberty corner alone with a 5% derate. Before the flow, `flow/run.sh`
simulates the comparator deck at ss_cold on the extracted preamplifier and
latch with a 10 ps step limit (`benches/decision.py`) and writes the worst
decision time into the SDC: 0.66 ns in fast mode and
0.86 ns in slow mode in this run. The decision is then
constrained to arrive 6.18 ns after the rising edge (the
falling edge at 4.17 ns, twice that time and 0.3 ns for the SR latch).

| Figure | Controller and correction | Controller alone, before |
|---|---|---|
| Cells after routing, without taps and fill | 1,013 | 154 |
| Cell area (um2) | 14,478 | 1,476 |
| Worst setup slack, ss_n40C_1v60 (ns) | 0.370 | 0.279 |
| Worst hold slack, ff_n40C_1v95 (ns) | 0.093 | 0.210 |
| Slowest output to the analog core after the clock port, ss_n40C_1v60 (ns) | 1.77 | 1.83 |
| Route and antenna violations | 0 | 0 |

The controller-alone column is the CI run of 4866b17, with its cell count
and area from a run of the same flow on commit 1e6e767, whose logic is that
of 4866b17. Hierarchical synthesis
in a scratch run of the flow gave the correction 762 cells, about 295 of
them flops, over the plan's budget of 600 (see Known weaknesses). The
registers and the conversion's copy are the kit's scan flops, whose scan
input is the write path. The correction's flops hang below a kit clock gate
held open, so that their clock tree does not delay the controller's
outputs. The flow's `DONT_USE_CELLS` keep out the kit's slowest gates, and
adders are mapped by Yosys rather than onto the kit's full-adder cells,
whose ripple takes about 1 ns a bit at ss_n40C_1v60. `doc/failures.md`
tells how the design got there. The converter benches keep their d_cosim
delay of 1.9 ns, which covers the routed clock-to-output, and both
`dc_codes` and the power bench read the IP's own `code` at each
`word_valid`.

Three Icarus testbenches check the logic. The controller's bench drives it
through the d_cosim wrapper around a behavioural converter with the nominal
weights, over 400 random inputs, both ends of the range, the rails and a
reset in mid-conversion, and checks the twelve-cycle schedule every cycle.
The correction's bench compares every word and code with a reference in
real arithmetic: all 512 decision words with the nominal table, every
register at 0 and at 8191, both ends of the range in 1/64 LSB steps, tables
on which words fall on ties, random registers and decisions, a write at
every edge of a conversion checked against the rule above, writes to unused
addresses, and a reset in mid-conversion with a write during it. The reset
test fails on any unknown output, `word`, `code` and `word_valid` included.
The planted fault `correction_half_w9`, which adds d9 w9 and leaves out
w9/2 (0.39 LSB with the nominal table), is caught by `logic_bench`.

The reset values of the registers are `rtl/nominal_weights.svh`, written by
`benches/write_reset_weights.py` from `benches/nominal_weights.txt` (`make
weights` rewrites both), and a unit test checks that the committed file is
what the generator writes from the committed table.

### Over-range

Two conversions of `dc_codes` take the inputs to the rails (vinp at the
supply and vinn at 0 V, then the reverse), just before levels 24 and 232.
Same run:

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Codes at the rails | 255, 0 | 255, 0 | 255, 0 | 255, 0 |
| Levels 24 and 232 after them | 24, 232 | 25, 230 | 25, 230 | 24, 233 |
| Ladder internal nodes over the run (V) | -0.00 to 1.90 | 0.10 to 1.79 | 0.03 to 1.85 | -0.12 to 1.95 |
| Nodes around the low rail (V) | 0.34 to 1.61 | 0.33 to 1.51 | 0.32 to 1.51 | 0.22 to 1.56 |

The extremes of each run fall in the conversion at the upper rail. The
converter recovers within one conversion at every corner. Level 232 at
ff_hot read 234 in earlier runs, where the code was reconstructed with the
table's weights at four decimals; the IP's registers hold them to 1/32 LSB,
which puts that level's x at 105.98 LSB, under 106, and it reads 233 from the
same decisions. No other code of the run moves.

### Crossed corners

`signoff/crossed.toml` runs the short block benches at ten corners between
the locked ones, all at 1.71 V unless named, on the extracted blocks. Same
run. Decision times in ns (the bench's own step limits), noise in mV rms,
common mode in V, margin in LSB.

| Corner | Decision fast | Decision slow | Noise | Common mode fast, slow | Redundancy margin |
|---|---|---|---|---|---|
| sf, -40 C | 0.57 | 0.49 | 0.26 | 1.40, 1.63 | 0.166 |
| sf, 105 C | 0.52 | 0.59 | 0.39 | 1.37, 1.62 | 0.167 |
| fs, -40 C | 0.50 | 0.51 | 0.27 | 1.40, 1.63 | 0.169 |
| fs, 105 C | 0.51 | 0.52 | 0.39 | 1.37, 1.62 | 0.170 |
| ff, 105 C, passives low | 0.45 | 0.42 | 0.42 | 1.42, 1.64 | 0.206 |
| ss, -40 C, passives low | 0.67 | 0.93 | 0.30 | 1.44, 1.64 | 0.209 |
| ss, 105 C, passives low | 0.62 | 0.68 | 0.44 | 1.42, 1.64 | 0.209 |
| ff, 105 C, passives high | 0.44 | 0.39 | 0.35 | 1.32, 1.61 | 0.132 |
| tt, 27 C | 0.53 | 0.61 | 0.32 | 1.39, 1.63 | 0.168 |
| tt, 1.89 V, 27 C | 0.41 | 0.40 | 0.31 | 1.57, 1.81 | 0.168 |

Nothing failed at a crossing. The slowest decision is at ss with low
passives at -40 C, in slow mode, about 0.09 ns slower than at ss_cold; the
controller's input delay is taken at ss_cold (see Known weaknesses). The
sampler bench is too long for CI at ten corners, so `make crossed` runs it
there with the short rows above, outside CI. It was last run on commit
8a7225b, with only the ladder drawn (SIGNOFF PASS, sampler SFDR 94.2 dB at
worst), and not on this design.

### Mismatch of the whole converter

`make mismatch` runs the converter alone (`dc_codes` without the model) at
tt, then over 8 fixed-seed mismatch samples of every block, with all four
blocks extracted. Run outside CI on 2026-12-20 in the clean clone of commit
cbd69cb after its CI run (5.7 minutes and 28 CPU minutes on 8 cores), it
ended SIGNOFF PASS with a worst code error of 2 LSB (sample 8) and 1 LSB in
the other seven, as on commit 3109ed7. Both rail conversions read 255 and 0 in every sample, and
the highest ladder node reached 1.89 to 1.93 V. Eight samples say little
about the tails. At the offset sigma of 2.90 mV (16 samples at tt), a part
at 3 sigma is about 1.4 LSB off, which on top of the 2 LSB of code error
that the 16 levels of `dc_codes` (code centres 8 to 248) show at the ss and
ff corners would exceed 3 LSB.

### Layout

Each block is drawn by one Magic script in `layout/` from the kit's device
generators, with the matching it needs, and passes Magic's full DRC, the
kit's KLayout deck and LVS in its own configuration. Areas are signoff's
`area_um2` figures of the CI run above.

| Block | Script | Size (um) | Area (um2) | Matching and layout |
|---|---|---|---|---|
| ladder | `layout/ladder.tcl` | 117.6 x 366.9 | 43,149 | P and N units of each section in one common-centroid cluster, dummy ring, driver slices beside their clusters |
| sampler | `layout/sampler.tcl` | 47.2 x 34.2 | 1,612 | boost PMOS in an n-well of their own on `boost`, boost MIM over bare substrate, `out` on the switch's drain alone |
| preamp | `layout/preamp.tcl` | 40.8 x 81.2 | 3,307 | pair as an ABBA quad over two rows with dummy units, loads side by side between dummies, reference in the centre of the 17-unit tail row, outputs as a mirrored pair |
| latch | `layout/latch.tcl` | 16.3 x 24.9 | 405 | every pair mirror-symmetric about one axis, clock devices on the axis, outputs between equal clk tracks |

![Ladder layout](doc/ladder_layout.png)

Each section of the ladder is a cluster of four columns of 100 fF units
(N P P N), with its two shunt units a side on top and its series units below,
so that the P and N units of a section share a centroid. Same-node met3
plates are merged down each column and across the two P columns, so no track
crosses a cluster, and a short channel above each cluster joins node k. A
dummy ring surrounds the array, and each section's driver and reset slice sits
on the left beside its cluster. Each series unit has its met3 plate on its
lower node.

![Sampler layout](doc/sampler_layout.png) ![Preamplifier layout](doc/preamp_layout.png) ![Latch layout](doc/latch_layout.png)

The sampler is one row of devices with the boost capacitor below it. The
boost PMOS sit between the NMOS that share `gate`, `enable` and `base` with
them, which keeps those boosted nodes at about 10 fF of wiring. `out` is the
switch's drain contact and carries 1.7 fF of wiring, against a budget of
5 fF a side. In the preamplifier, the loads and their band-limit MIMs sit on
top, the pair quad below them with the input and park switches beside it,
then the tail row and the hold logic, whose PMOS row lies over a flipped NMOS
row so that the chain from `hold` to `connect` stays short. The latch is
mirror-symmetric about its vertical axis, with the input and release devices
in the lower row and the cross-coupled PMOS with the head in one n-well above.
The pictures are drawn from the built GDS files by `layout/plot_block.py`
(`make picture`).

### Budgets of the drawn blocks

The drawn blocks have budgets beyond their rows, at every locked corner.
Figures from the same run unless named.

| Budget | Figure | Met |
|---|---|---|
| Sampled top-plate capacitance from the sampler's extracted `out` wiring, at most 5 fF a side | 1.7 fF (the sum of every capacitor on `out` in the sampler's extraction) | yes |
| Preamplifier noise at most 0.5 mV | 0.406 mV at worst (ff_hot) | yes |
| Preamplifier output pole at most 20% below the schematic's | 15 to 17% below the schematic with its old wire-load estimates, 18 to 22% below the bare schematic (22% at ff_hot) | against the schematic as planned |
| Comparator offset sigma over 16 samples at most 4.6 mV | 2.90 mV | yes |
| Decision time at 1 mV at most 0.75 ns in both modes at ss_cold | 0.66 ns fast, 0.86 ns slow, from the flow's 10 ps run | no, slow mode |
| DC code error, redundancy and agreement at least today's margins (1 LSB, 0.13 LSB, within the row) | DC code error 2 LSB at worst, redundancy 0.134 LSB, agreement 1 LSB | yes |

The slow-mode decision time misses its budget by about 0.1 ns. The budget
exists for the controller's setup slack. With the simulated time the worst
setup slack is 0.370 ns, on a path of the correction, and the decision
path's own slack is 0.623 ns (OpenSTA on the routed netlist of the run
above, ss_n40C_1v60). Three attempts on the latch (heads of 3 and 4 um drawn, then
one size at a time on the extracted netlist) are in `doc/failures.md`: in
slow mode the preamplifier's output sits at 1.62 V, so the latch's input
stage finishes in about 0.3 ns and leaves the outputs only about 50 mV
apart, and no single size reaches 0.75 ns. The preamplifier's pole budget
was set against the schematic with its estimated wire loads, which the
drawn block beats; against the bare schematic it misses at ff_hot, and its
noise, which the pole budget protects, stays under 0.42 mV.

### Known weaknesses

At the 16 levels of `dc_codes` (code centres 8 to 248) the DC code error
leaves 1 LSB of margin at the ss and ff corners. A gain error grows toward
the ends of full scale, and no margin is claimed nearer them. About
45 fF of wiring and plate capacitance on each internal node of the ladder
does not follow the MIM corner, so the lower weights move by 1 to 1.5%
against the tt table there. The blind calibration takes this radix error
out, but the specification's DC row uses the nominal table. w1
is 131.3 LSB at ff_hot, under the plan's 134 LSB but over the 128 LSB of
full scale.

The comparator offset is 2.90 mV sigma at tt, untrimmed, and the
redundancy does not remove it. A rail input drives the ladder's deepest
nodes up to 0.06 V beyond the supply and 0.12 V below ground for a few
nanoseconds, which forward-biases the reset gates' junctions; the converter
recovers within one conversion.

The comparator's slow-mode decision time is sensitive to the simulator's
step: the comparator bench's own 100 ps limit reads it up to 0.03 ns short
at ss_cold, which matters for no row, so only the flow's run uses 10 ps. At
the crossed corner ss with low passives at -40 C it is about 0.09 ns longer
than at ss_cold, which the flow does not time. Twice that added to the
decision's arrival would still leave the decision path about 0.4 ns of
setup slack.

The routed logic needs 1.77 ns from its clock port to the slowest
output that drives the analog core at the kit's slow Liberty corner (1.60 V,
against the plan's 0.5 ns), which leaves the ladder about 2 ns of the
4.17 ns high half cycle to settle in fast mode. The DC rows hold with the
benches' 1.9 ns at every corner, and the agreement runs gave the same codes
with a 12 ns clock.

The correction takes 762 cells in a hierarchical synthesis, over the plan's
600. About 295 are flops, and 234 of those are the nine weight registers and
the copy that each conversion takes so that a write never lands half-way
through it. A write rule that held writes back instead of copying the
registers would save most of the copy, at the cost of limiting the host to
one write a conversion, and was not tried.

The converter benches record the IP's `code` and `word_valid`, but not the
10-bit `word`: the library that ngspice's vlnggen builds reads output bits
above 31 wrongly, and the wrapper's single output vector already holds 31.
`word` is checked in Icarus alone, against its reference at every tie.

The blind calibration holds w1 at its nominal value, so its words carry the
corner's gain error (about 1% at ss and ff), and its SNDR differs from the
known-input fit's by the quarter-LSB rounding at the other scale. At
ss_cold and ss_hot the difference is -0.234 and -0.214 dB, over the plan's
0.2 dB; the
known-input weights at the blind fit's scale give the blind figure
exactly.

The sampler SFDR rows read the simulator's own error above about 85 dB.
At tt the sampler deck reads 96.6 dB at its 250 ps step limit, 86.7 dB at
125 ps and 92.4 dB at 1 ns, and 108.5 dB once ngspice's tolerances are
tightened (`reltol=1e-4 chgtol=1e-17`), 107.0 dB at ss_hot. The rows keep
the 250 ps deck, whose figure is the pessimistic one and costs two thirds
of a converged deck, and the row's limit is 60 dB. For the same reason the
model's HD2 (-110 to -124 dBc) is at the deck's numerical floor.

Only the wiring between the blocks, in `cells/comparator.spice` and
`cells/adc_core.spice`, is still an estimate. In the configurations of kind
models, the kit's standard cells are simulated from their SPICE netlists
with no layout. The model's noise figures are .noise estimates of clocked
circuits, and the latch estimate sits on the high side. One case of our own
tests is a listed miss, which does not fail CI: an ideal 6-bit quantizer
reads 0.21 dB above 6.02 N + 1.76 dB through the spectrum code, against a
0.2 dB tolerance (`tests/test_model_figures.py`, see `doc/failures.md`).

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind
(Debian with ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with its
flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, the sky130A PDK
under `$PDK_ROOT` and `signoff` on the PATH):

```
make convert    # installs missing Python packages, builds the controller library and the four layouts, converts the DC levels at tt
make test       # unit tests of the measurement code, then signoff run on every configuration in signoff/ at once
```

The Python packages are those of `requirements.txt`, installed with pip
only when one is missing. `make convert` runs the converter alone through
`sweeps/convert.toml`, without the model's agreement that CI adds to the
same bench. `make test` writes each configuration's log to `build/logs/`
and prints it whole when that run ends. `.ci/run` checks the system tools,
runs `make test` and ends with the wall and CPU time of each configuration
and of the whole run.

| Target | What it does |
|---|---|
| `make layout` | draws the four blocks into `build/layout/` (one .mag tree, and a GDS each) |
| `make weights` | rewrites `benches/nominal_weights.txt` from the radix bench at tt on the extracted ladder, then the registers' reset values `rtl/nominal_weights.svh` from it |
| `make calibrate RECORD=file` | blind calibration of a captured record of decisions: the register values to write and the figures they give on the record |
| `make picture` | redraws the layout pictures `doc/*_layout.png` from the GDS files |
| `make plots` | redraws the datasheet's plots from a signoff run of `signoff/adc.toml` (`RUN=build/signoff/adc`) |
| `make mismatch` | the converter alone at tt, then over 8 mismatch samples of every block (`sweeps/mismatch.toml`), outside CI |
| `make crossed` | the sampler bench and the short benches at the crossed corners (`sweeps/crossed_long.toml`), outside CI |

### Calibrating a part

After reset the weight registers hold the nominal table, so codes are
usable at once, within the DC code error of the Results. To calibrate:

1. Apply a sine between 0.75 of full scale (0.6 V peak differential) and
   about 0.5 dB over it, at any frequency that leaves the record a few
   periods; the frequency, amplitude, phase and offset need not be known.
   The model uses 8192 conversions of a 9 kHz sine at 10 MS/s, and the fit
   needs at least 256.
2. Capture `data[1:9]` at each `valid` and write them to a file, one
   conversion a line, d1 first, as 0 or 1 separated by spaces. Lines that
   start with `#` may come first.
3. Run `make calibrate RECORD=file`. It prints the nine register values
   (`w1 = 4244` and so on), the weights in LSB, the fitted sine, the
   condition number, and the SNDR, SFDR, INL and DNL that the values give
   on the record itself. A record that is garbled, short, constant, too
   small, clipped or ill-conditioned gets an error that names the reason
   and a non-zero exit.
4. Write the nine values through the weight port, one a clock. Words from
   the conversion whose cycle 3 starts after the last write use the new
   set, and earlier ones may hold a mix of old and new registers.

w1 stays at the nominal table's value, so the codes keep the nominal scale,
and the gain error of the corner (about 1% at ss and ff) stays in them. The
fitted offset is printed and not applied, because the converter has no
offset trim.

## Design

| Block | File | Content |
|---|---|---|
| sampler | `cells/sampler.spice`, `layout/sampler.tcl` | bootstrapped NMOS switch with a MIM boost capacitor, one a side |
| ladder | `cells/ladder.spice`, `layout/ladder.tcl` | two C-2C arrays of separate 100 fF units, inverter drivers to vrefp and vrefn, internal-node reset |
| preamp | `cells/preamp.spice`, `layout/preamp.tcl` | resistor-loaded LVT pair (18/0.36), tail mirrored from a 10 uA bench current, input hold gates |
| latch | `cells/latch.spice`, `layout/latch.tcl` | double-tail latch |
| comparator | `cells/comparator.spice` | preamp, latch, kit NOR2 SR latch and latch clock gate |
| adc_core | `cells/adc_core.spice` | the blocks above with the `hold` delay and wire loads |
| sar_ctrl | `rtl/sar_ctrl.sv` | twelve-cycle SAR controller |
| sar_correct | `rtl/sar_correct.sv`, `rtl/nominal_weights.svh` | radix correction: nine weight registers, the word and the code |
| sar_logic | `rtl/sar_logic.sv`, `rtl/sar_logic_cosim.sv` | controller and correction, as routed and as run in ngspice through d_cosim and Verilator |

| Part | Files | Content |
|---|---|---|
| error model | `model/` | conversion arithmetic, spectrum, behavioural converter with its errors, blind and known-input calibration, sine fit, code-density INL and DNL |
| calibration of a record | `model/calibrate.py` | `make calibrate`: reads a record of decisions, fits the weights blind and prints the register values |
| model and converter benches | `benches/model.py`, `benches/dc_codes.py` | block simulations at a corner, then the model's figures; the whole converter's codes, then the model's codes against them |
| logic testbenches | `tb/` | self-checking Icarus testbenches of the controller and the correction, and the reset test |
| logic flow | `flow/` | the stock OpenROAD flow on sky130hd at 8.33 ns, then OpenSTA at each Liberty corner |
| datasheet | `doc/datasheet.md`, `doc/plots.py` | every figure with its source, and the plots |

The ladder has 2 shunt units and 6 series units in every section and a
4-unit termination to vcm. Each section-1 shunt carries a 2 x 2 um trim,
which lifts w1 by about 2% so that a rail input still reads code 0.

The core's ports, in the order of `.subckt adc_core`:

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, 0.90 V common mode, 0.50 to 1.30 V each at full scale |
| vrefp, vrefn, vcm | in | references, 1.40 V, 0.40 V and 0.90 V, each from the bench through 10 Ohm |
| ibias | in | 10 uA pushed into the preamplifier's bias mirror |
| mode | in | high for 10 MS/s (160 uA preamplifier tail), low for 2 MS/s (40 uA) |
| clk | in | conversion clock, twelve cycles a conversion |
| cmpen | in | from the controller, high while the comparator decides (cycles 2 to 10) |
| sample | in | from the controller, high while the samplers track (cycles 11, 0 and 1) |
| rstl | in | from the controller, high while the ladder's internal nodes reset (cycle 0) |
| b1 .. b9 | in | register bits from the controller, b1 first |
| dp, dn | out | decision, held by the SR latch until the next one (dp high for v(topp) > v(topn)) |
| vdd, vss | supply | 1.71 to 1.89 V |

A conversion takes twelve clock cycles. The samplers track in cycles 11, 0
and 1, the comparator decides on the falling edges of cycles 2 to 10, and the
nine decisions d1..d9 appear on the controller's `data` output in cycle 11
with `valid` high. With the weights w1..w9 in LSB, the input estimate is
x = sum(dk wk) - w1 + w9/2, the 8-bit code is clip(floor(x) + 128, 0, 255),
and the corrected word is clip(floor(4x + 1/2) + 512, 0, 1023). The
correction presents both in the next conversion's cycle 0, from its weight
registers. The nominal weights are the table `benches/nominal_weights.txt`,
written by `make weights` from the radix bench at tt on the extracted
ladder, and the registers reset to it.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine. Only a run
whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN
has every failure on the list `signoff/pending`, which CI prints. That list
also names every row, cell and fault of the specification that is not built
yet.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/adc.toml` | models | every row of the specification at the four locked corners (tt; ss at 1.71 V and -40 C; ss at 1.71 V and 105 C; ff at 1.89 V and 105 C), the mismatch samples, the model, the logic's testbenches and flow, the IP's own code against its decisions (`code_reconstruction`, a row of our own), and four faults (two ladder slips planted in both views, a controller slip and a correction slip) |
| `signoff/ladder.toml` | analog | the drawn ladder alone: DRC, LVS, extraction, the redundancy of the extracted ladder at the four corners, and a layout fault |
| `signoff/sampler.toml` | analog | the drawn sampler alone: DRC, LVS, extraction and the sampler SFDR at the four corners, with the ladder, preamplifier and latch as schematics |
| `signoff/preamp.toml` | analog | the drawn preamplifier alone: DRC, LVS, extraction, its .noise estimate at the four corners with the latch as a schematic, and a layout fault |
| `signoff/latch.toml` | analog | the drawn latch alone: DRC, LVS, extraction and the decision time at the four corners with the preamplifier as a schematic |
| `signoff/crossed.toml` | models | the short block benches at ten crossed corners, with limits of its own |

At the CI run above, `signoff/pending` had no entries, and it has none now.
The comparator's decision-time budget of the drawn latch, which no row
bounds, is missed in slow mode (see Budgets of the drawn blocks).

### CI time

`.ci/run` ends with the wall and CPU time of each configuration and of the
whole run. The CPU time is that of every process that make waited for
(bash's `times`), signoff's simulations included. In an earlier run the
machine's `/proc/stat` agreed with it within 1%. The run above:

| Configuration | Cores | Wall time (min) | CPU time (min) |
|---|---|---|---|
| `signoff/adc.toml` | 7 | 20.6 | 61.0 |
| `signoff/crossed.toml` | 2 | 4.3 | 5.7 |
| `signoff/sampler.toml` | 2 | 4.7 | 6.3 |
| `signoff/ladder.toml` | 1 | 2.1 | 1.4 |
| `signoff/latch.toml` | 1 | 1.9 | 1.3 |
| `signoff/preamp.toml` | 1 | 0.4 | 0.3 |
| Whole run, with the unit tests and the builds | 8 | 20.9 | 76.6 |

The budget is at most 30 minutes on 8 cores. A machine with 2 cores needs
at least 38 minutes for the same run, within the 120 minutes that CI may
take. In `signoff/adc.toml` the rows took 986 s and the four faults 250 s.
Before the correction, the CI run of 4866b17 took 10.4 minutes and
57.3 CPU minutes, with 514 s for the rows and 99 s for three faults. Most
of the difference is the flow, which now routes the correction with the
controller: it took 9.8 minutes against 2.4, and because its rows come
late in the specification's order, it starts when most of the converter's
benches are done and sets the configuration's wall time. Why the faults
took 151 s longer was not looked into. After a review of the change, the
power bench reads the IP's own code too and the flow's report reader was
tidied (commits a3501e7 and e1fd05a). A clean-clone run of e1fd05a ended
SIGNOFF PASS in every configuration in 21.7 minutes and 81.1 CPU minutes,
with every row's figure in `signoff/adc.toml` equal to the run above. Runs of earlier commits on this
machine moved by about a quarter from run to run (4866b17 10.4 minutes,
cbd69cb 12.9, 47340ae 11.2, 748328a 13.3).

Before the cuts that `doc/failures.md` describes under CI time, a clean
clone of commit 212343d, timed in the same way on this machine, took
18.2 minutes and 101.6 CPU minutes. It was run a second time for its
figures, which the table below compares. Finding 19 of the review counts
273 CPU minutes and 49 minutes for that commit, from a run made
elsewhere, so we compare only runs timed here. The lock check failed in the
212343d run, because its copy of the locked file predates the row that now
reads `dc_codes.agreement_lsb`, and every bench still ran. Between the two
runs every figure of the six configurations is equal to the printed digit,
the 16 DC codes, the agreement lines at every corner and the power bench's
codes included, except these:

| Figure | 212343d | 4866b17 |
|---|---|---|
| Comparator offset, sigma of 16 samples | 2.893 mV | 2.896 mV |
| Model at ss_cold: offset, SNDR, SFDR | 0.047 mV, 50.538 dB, 71.97 dB | 0.078 mV, 50.549 dB, 72.18 dB |
| Model at tt: a2, a3 of the sampler, SNDR, SFDR | 3.09e-6 /V, -1.4355e-4 /V2, 50.765 dB, 72.61 dB | 2.20e-6 /V, -1.4311e-4 /V2, 50.768 dB, 72.64 dB |
| Sampler alone, SFDR at ff_hot | 102.32 dB | 102.30 dB |
| Decision time, fast mode, ss_cold and crossed fs_cold | 0.627044, 0.500062 ns | 0.627045, 0.500073 ns |

At ss_cold the offset search now reads one 31 uV interval higher, and the
model's calibrated figures follow it. At tt the cubic of the model's
50-sample sampler record differs from that of the 100-sample one in the
fourth digit, at the deck's numerical accuracy, and the model's figures
follow it. The fitted weights stay within 0.001 LSB at every corner.

The largest costs in the run above, summed from the run folders' file
times (wall time under load), with the run of 4866b17 beside them:

| Bench | Runs | Minutes | Minutes at 4866b17 |
|---|---|---|---|
| `dc_codes` (converter, radix deck, sampler gain) | 4 | 21.7 | 19.5 |
| `sampler`, in `signoff/adc.toml` and `signoff/sampler.toml` | 8 | 20.1 | 16.9 |
| `comparator`, in `signoff/adc.toml` (16 samples), `signoff/latch.toml` and `signoff/crossed.toml` | 34 | 12.8 | 12.6 |
| `flow` | 1 | 9.8 | 2.4 |
| `radix`, in `signoff/adc.toml` (8 samples), `signoff/ladder.toml` and `signoff/crossed.toml` | 26 | 8.4 | 7.9 |
| `power` | 1 | 5.1 | 4.5 |
| `model` | 4 | 3.0 | 3.3 |
