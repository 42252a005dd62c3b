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
Handling that radix error is the point of this design: the real weights of
the bits are found by a foreground least-squares calibration rather than
trusted from the sizing, and the error model in `model/` computes the
calibrated SNDR, INL and DNL from parameters that block simulations give at
each corner.

All four analog blocks (sampler, ladder, preamplifier and latch) are drawn
in Magic from the kit's device generators, one short script each in
`layout/`, and every converter bench simulates their capacitance-only
extraction. Only the wiring between the blocks (`cells/comparator.spice`,
`cells/adc_core.spice`) is still an estimate. The controller is
SystemVerilog, run in ngspice through d_cosim and Verilator, checked by its
own Icarus testbench and placed and routed by the kit's stock OpenROAD flow.
The datasheet is `doc/datasheet.md`.

## Block diagram

```
 vinp -50R-> [sampler] --topp--+-----------------+--|hold|--> [preamp] --> [latch] --> SR latch --> sar_ctrl
 vinn -50R-> [sampler] --topn--+    [ladder]     |     ibias, mode    latch clock    (kit NOR2)  (RTL, d_cosim)
                                  P and N C-2C arrays, 18 drivers, node reset        b1..b9, sample, rstl, cmpen
                                  vrefp vrefn vcm  <-----------------------------------------+
```

## Results

The figures below come from one run of `.ci/run` in a clean clone of commit
4866b17 with an empty HOME, on 8 cores on 2026-12-20. It took 10.4 minutes
of wall time and 57.3 CPU minutes (see CI time under Sign-off). Every
transistor bench holds the four analog blocks extracted from their layouts
(capacitance only), with only the wiring between the blocks estimated, so
every transistor figure below is "extracted". Signoff's own table still says "met on the schematic" for the
rows of `signoff/adc.toml`, because a configuration of kind models does not
check its netlists; its `cells.spice` files hold the four extracted blocks.
"Model" means that the figure comes from the error model with its parameters
simulated at the same corner, and "routed" that it comes from the controller
after the stock flow. Worst is the worst of the corners that the row runs
at.

| Row | Limit | Worst | Where | Other corners | Source |
|---|---|---|---|---|---|
| SNDR after calibration, 4.9 MHz at 10 MS/s | at least 45 dB | 50.42 dB | ss_hot | 50.55 to 51.14 dB | model |
| INL after calibration | at most 1.0 LSB | 0.679 LSB | ff_hot | 0.526 to 0.674 LSB | model |
| DNL after calibration, least | above -1 LSB | -0.828 LSB | ss_hot | -0.750 to -0.703 LSB | model |
| Model against transistors on the 16 DC codes of the `dc_codes` run | at most 1 LSB | 1 LSB | tt, ss_cold, ss_hot, ff_hot | | model and extracted |
| SFDR after calibration (stretch) | at least 55 dB | 72.18 dB | ss_cold | 72.56 to 73.49 dB | model |
| DC code error, 16 levels and two rail inputs at 10 MS/s, nominal weights | at most 3 LSB | 2 LSB | ss_cold, ss_hot, ff_hot | 1 LSB | extracted |
| Conversions to the first good code after the supply ramp | at most 2 | 2 | tt, ss_cold, ss_hot | 1 | extracted |
| Power at 10 MS/s, typical | at most 1.8 mW | 0.416 mW | tt | | extracted |
| Power at 2 MS/s, typical | at most 0.4 mW | 0.114 mW | tt | | extracted |
| Sampler SFDR, 4.9 MHz at 10 MS/s | at least 60 dB | 89.6 dB | ss_hot | 96.5 to 105.1 dB | extracted |
| Decision time at 1 mV, fast mode | at most 3 ns | 0.63 ns | ss_cold | 0.35 to 0.60 ns | extracted |
| Decision time at 1 mV, slow mode | at most 12 ns | 0.84 ns | ss_cold | 0.35 to 0.66 ns | extracted |
| Preamplifier input noise, fast mode (.noise estimate) | at most 0.6 mV rms | 0.406 mV | ff_hot | 0.257 to 0.368 mV | extracted |
| Redundancy margin, least over the bits | above 0 (0.001 LSB) | 0.134 LSB | ss_cold | 0.134 to 0.206 LSB | extracted |
| Redundancy margin over 8 mismatch samples | above 0 (0.001 LSB) | 0.167 LSB | tt | | extracted |
| Comparator offset, sigma of 16 mismatch samples (stretch) | none | 2.89 mV | tt | | extracted |
| Top-plate droop over one slow conversion at 105 C (stretch) | at most 3 mV | 0.0059 mV | tt at 105 C | 0.0015 to 0.0045 mV | extracted |
| Controller testbench, failed checks | 0 | 0 | | | RTL in Icarus |
| Controller outputs unknown after reset | 0 | 0 | | | RTL in Icarus |
| Setup slack of the routed controller, 5% derate | at least 0 | 0.279 ns | ss_n40C_1v60 | | routed |
| Hold slack of the routed controller, 5% derate | at least 0 | 0.210 ns | ff_n40C_1v95 | | routed |
| Route and antenna violations of the routed controller | 0 | 0 | | | routed |
| Redundancy margin, ladder alone (`signoff/ladder.toml`) | above 0 (0.001 LSB) | 0.127 LSB | ss_cold | 0.127 to 0.198 LSB | extracted |
| Sampler SFDR, sampler alone (`signoff/sampler.toml`) | at least 60 dB | 95.9 dB | tt | 102.3 to 109.0 dB | extracted |
| Preamplifier noise, preamplifier alone (`signoff/preamp.toml`) | at most 0.6 mV rms | 0.415 mV | ff_hot | 0.260 to 0.374 mV | extracted |
| Decision time at 1 mV, fast mode, latch alone (`signoff/latch.toml`) | at most 3 ns | 0.66 ns | ss_cold | 0.36 to 0.61 ns | extracted |

All six configurations end SIGNOFF PASS. Each drawn block passes DRC
(Magic's full rules and the kit's KLayout deck) and LVS in its own
configuration, where its row is also met at the four corners. All five
planted faults were caught: in `signoff/ladder.toml` a shunt unit's met3
plate on the neighbouring node, and in `signoff/preamp.toml` one pair finger
draining into the wrong output, both by LVS; in `signoff/adc.toml` the
section 7 ladder slip by `redundancy`, the section 3 ladder slip by
`dnl_cal` through the model, and the controller slip by `logic_bench`.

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
linear gain (0.998 to 0.9985), which the model's held sample now carries.
The model then converts a low-frequency sine, fits the nine weights and the
offset by least squares against the known input, measures SNDR and SFDR on
a 4.9 MHz record that the fit never saw, and finds INL and DNL from a ramp
by code density. The ramp runs 10% past the range of the fitted weights on
each side. The parameters per corner are in the datasheet. At tt the
decision noise is 0.31 mV (preamplifier) and 0.23 mV (latch), kT/C 0.13 mV, and the sampler's HD3 -92 dBc, so quantization dominates (SNDR 50.8 dB on the
quarter-LSB word, 47.4 dB on the 8-bit code). The spectrum and
code-density code agree with the adctoolbox package within 0.001 dB and to
1e-12 LSB on the records of `tests/test_crosscheck.py`.

After converting the levels, the `dc_codes` bench runs the radix deck and
the sampler deck at the same corner and converts the same 16 levels through
the model, with the weights that the radix deck measures and the sampler
gain that the sampler deck gives, noise-free and with no offset or
distortion. Both sets of decisions are read with the nominal table, so the
agreement comes from the same transistor run as the DC codes. For each level
whose codes differ, the bench also finds the first of the nine decisions
where the model and the transistors part, and prints the model's residue
there (held sample less DAC value and threshold, in mV at the comparator):

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Largest code difference (LSB) | 1 | 1 | 1 | 1 |
| Largest difference of x (LSB) | 0.78 | 0.78 | 0.83 | 0.78 |
| Levels that differ (transistors, model) | 248 (247, 248), 40 (41, 40), 72 (73, 72) | 24 (25, 24), 136 (135, 136) | 248 (246, 247), 24 (25, 24), 136 (135, 136) | 72 (73, 72) |
| Decision where they part, model residue there (mV) | d7 1.206, d9 -0.603, d9 -0.177 | d9 -0.128, d9 0.056 | d8 0.168, d9 -0.308, d9 0.076 | d9 -0.633 |
| Largest residue, `agreement_residue_mv` (mV) | 1.206 | 0.128 | 0.308 | 0.633 |

Every level that differs parts from the model within 1.3 mV of a decision
threshold, and all but one on the last two decisions, so sub-millivolt
effects that the model does not carry decide the code. `doc/failures.md`
gives the runs behind this. An earlier drawing of the preamplifier coupled
its switch nets unequally to the two pair gates and lifted the transistors'
codes by about 0.4 LSB; the layout now balances them.

### Controller

`sar_ctrl` maps to 147 cells of sky130_fd_sc_hd (26 flops) and is routed at
8.33 ns by `flow/run.sh` around the stock flow, with its slow and fast
Liberty corners, then timed in OpenSTA at each Liberty corner alone with a
5% derate. Before the flow, `flow/run.sh` simulates the comparator deck at
ss_cold on the extracted preamplifier and latch with a 10 ps step limit
(`benches/decision.py`) and writes the worst decision time into the SDC:
0.66 ns in fast mode and 0.86 ns in slow mode in this run. The comparator's decision is then constrained to arrive
6.18 ns after the rising edge (the falling edge at 4.17 ns, twice that time and
0.3 ns for the SR latch), and the flow script prints the figure with its
source. The slowest register output follows the clock port by 1.83 ns at
ss_n40C_1v60, clock tree included, so the converter benches keep their
d_cosim delay of 1.9 ns. The Icarus testbench drives the controller through
its d_cosim wrapper around a behavioural converter with the nominal
weights, over 400 random inputs, both ends of the range, the rails and a
reset in mid-conversion, and checks the twelve-cycle schedule every cycle.

### Over-range

Two conversions of `dc_codes` take the inputs to the rails (vinp at the
supply and vinn at 0 V, then the reverse), just before levels 24 and 232.
Same run:

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Codes at the rails | 255, 0 | 255, 0 | 255, 0 | 255, 0 |
| Levels 24 and 232 after them | 24, 232 | 25, 230 | 25, 230 | 24, 234 |
| Ladder internal nodes over the run (V) | -0.00 to 1.90 | 0.10 to 1.79 | 0.03 to 1.85 | -0.12 to 1.95 |
| Nodes around the low rail (V) | 0.34 to 1.61 | 0.33 to 1.51 | 0.32 to 1.51 | 0.22 to 1.56 |

The extremes of each run fall in the conversion at the upper rail. The
converter recovers within one conversion at every corner.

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
about the tails. A part at 3 sigma of comparator offset is about 1.7 LSB off,
which on top of the 2 LSB of gain error at the ss and ff corners would
exceed 3 LSB.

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
| Comparator offset sigma over 16 samples at most 4.6 mV | 2.89 mV | yes |
| Decision time at 1 mV at most 0.75 ns in both modes at ss_cold | 0.66 ns fast, 0.86 ns slow, from the flow's 10 ps run | no, slow mode |
| DC code error, redundancy and agreement at least today's margins (1 LSB, 0.13 LSB, within the row) | DC code error 2 LSB at worst, redundancy 0.134 LSB, agreement 1 LSB | yes |

The slow-mode decision time misses its budget by about 0.1 ns. The budget
exists for the controller's setup slack, which stays at 0.279 ns with the
simulated time. Three attempts on the latch (heads of 3 and 4 um drawn, then
one size at a time on the extracted netlist) are in `doc/failures.md`: in
slow mode the preamplifier's output sits at 1.62 V, so the latch's input
stage finishes in about 0.3 ns and leaves the outputs only about 50 mV
apart, and no single size reaches 0.75 ns. The preamplifier's pole budget
was set against the schematic with its estimated wire loads, which the
drawn block beats; against the bare schematic it misses at ff_hot, and its
noise, which the pole budget protects, stays under 0.42 mV.

### Known weaknesses

The DC code error leaves 1 LSB of margin at the ss and ff corners. About
45 fF of wiring and plate capacitance on each internal node of the ladder
does not follow the MIM corner, so the lower weights move by 1 to 1.5%
against the tt table there. The calibration of the error model takes this
radix error out, but the specification's DC row uses the nominal table. w1
is 131.3 LSB at ff_hot, under the plan's 134 LSB but over the 128 LSB of
full scale.

The comparator offset is 2.89 mV sigma at tt, untrimmed, and the
redundancy does not remove it. A rail input drives the ladder's deepest
nodes up to 0.06 V beyond the supply and 0.12 V below ground for a few
nanoseconds, which forward-biases the reset gates' junctions; the converter
recovers within one conversion.

The comparator's slow-mode decision time is sensitive to the simulator's
step: the comparator bench's own 100 ps limit reads it up to 0.03 ns short
at ss_cold, which matters for no row, so only the flow's run uses 10 ps. At
the crossed corner ss with low passives at -40 C it is about 0.09 ns longer
than at ss_cold, which the flow does not time; at the setup slack above
that would still leave about 0.1 ns.

The routed controller needs 1.83 ns from its clock port to the slowest
register output at the kit's slow Liberty corner (1.60 V, against the plan's
0.5 ns), which leaves the ladder about 2 ns of the 4.17 ns high half cycle to
settle in fast mode. The DC rows hold with that delay at every corner, and
the agreement runs gave the same codes with a 12 ns clock.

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
| `make weights` | rewrites `benches/nominal_weights.txt` from the radix bench at tt on the extracted ladder |
| `make picture` | redraws the layout pictures `doc/*_layout.png` from the GDS files |
| `make plots` | redraws the datasheet's plots from a signoff run of `signoff/adc.toml` (`RUN=build/signoff/adc`) |
| `make mismatch` | the converter alone at tt, then over 8 mismatch samples of every block (`sweeps/mismatch.toml`), outside CI |
| `make crossed` | the sampler bench and the short benches at the crossed corners (`sweeps/crossed_long.toml`), outside CI |

## Design

| Block | File | Content |
|---|---|---|
| sampler | `cells/sampler.spice`, `layout/sampler.tcl` | bootstrapped NMOS switch with a MIM boost capacitor, one a side |
| ladder | `cells/ladder.spice`, `layout/ladder.tcl` | two C-2C arrays of separate 100 fF units, inverter drivers to vrefp and vrefn, internal-node reset |
| preamp | `cells/preamp.spice`, `layout/preamp.tcl` | resistor-loaded LVT pair (18/0.36), tail mirrored from a 10 uA bench current, input hold gates |
| latch | `cells/latch.spice`, `layout/latch.tcl` | double-tail latch |
| comparator | `cells/comparator.spice` | preamp, latch, kit NOR2 SR latch and latch clock gate |
| adc_core | `cells/adc_core.spice` | the blocks above with the `hold` delay and wire loads |
| sar_ctrl | `rtl/sar_ctrl.sv` | twelve-cycle SAR controller, run in ngspice through d_cosim and Verilator |

| Part | Files | Content |
|---|---|---|
| error model | `model/` | conversion arithmetic, spectrum, behavioural converter with its errors, least-squares calibration, code-density INL and DNL |
| model and converter benches | `benches/model.py`, `benches/dc_codes.py` | block simulations at a corner, then the model's figures; the whole converter's codes, then the model's codes against them |
| controller testbench | `tb/` | self-checking Icarus testbench and reset test |
| controller flow | `flow/` | the stock OpenROAD flow on sky130hd at 8.33 ns, then OpenSTA at each Liberty corner |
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
and the calibrated word is clip(round(4x) + 512, 0, 1023). The nominal
weights are the table `benches/nominal_weights.txt`, written by `make weights`
from the radix bench at tt on the extracted ladder.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine. Only a run
whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN
has every failure on the list `signoff/pending`, which CI prints. That list
also names every row, cell and fault of the specification that is not built
yet.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/adc.toml` | models | every row of the specification at the four locked corners (tt; ss at 1.71 V and -40 C; ss at 1.71 V and 105 C; ff at 1.89 V and 105 C), the mismatch samples, the model, the controller's testbench and flow, and three faults (two ladder slips planted in both views, one controller slip) |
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
| `signoff/adc.toml` | 7 | 10.2 | 44.2 |
| `signoff/crossed.toml` | 2 | 3.7 | 4.8 |
| `signoff/sampler.toml` | 2 | 3.9 | 5.3 |
| `signoff/ladder.toml` | 1 | 1.8 | 1.2 |
| `signoff/latch.toml` | 1 | 1.6 | 1.1 |
| `signoff/preamp.toml` | 1 | 0.4 | 0.3 |
| Whole run, with the unit tests and the builds | 8 | 10.4 | 57.3 |

The budget is at most 180 CPU minutes and 30 minutes on 8 cores. A machine
with 2 cores needs at least 29 minutes for the same run. In
`signoff/adc.toml` the rows took 514 s and the three faults 99 s. Two
earlier runs of this change, before the latch went back into the sampler
deck, took 12.9 minutes and 69.2 CPU minutes (cbd69cb) and 11.2 minutes and
60.5 CPU minutes (47340ae). A run of 748328a, which changes only this
file, ended SIGNOFF PASS in every configuration in 13.3 minutes and
72.1 CPU minutes, so the times move by about a quarter from run to run on
one machine.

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
follow it. The fitted weights stay within 0.001 LSB at every corner. The largest costs left are the converter's transient at four
corners, the sampler deck's 100-sample record at eight, and the comparator
deck's 38 runs. Summed from the run folders' file times (wall time under
load):

| Bench | Runs | Minutes |
|---|---|---|
| `dc_codes` (converter, radix deck, sampler gain) | 4 | 19.5 |
| `sampler`, in `signoff/adc.toml` and `signoff/sampler.toml` | 8 | 16.9 |
| `comparator`, in `signoff/adc.toml` (16 samples), `signoff/latch.toml` and `signoff/crossed.toml` | 38 | 12.6 |
| `radix`, in `signoff/adc.toml` (8 samples), `signoff/ladder.toml` and `signoff/crossed.toml` | 26 | 7.9 |
| `power` | 1 | 4.5 |
| `model` | 4 | 3.3 |
| `flow` | 1 | 2.4 |
