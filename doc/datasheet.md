# jabiru-ladder datasheet

jabiru-ladder is an 8-bit differential SAR ADC for SKY130. It converts at
10 MS/s from a 120 MHz clock, or at 2 MS/s from 24 MHz with the preamplifier
current cut fourfold, and serves as the phase-current and housekeeping
converter of a motor-control chip. The DAC is a differential C-2C ladder of
100 fF MIM units, sized sub-binary so that nine decisions cover full scale
with redundancy. Its real weights are found by a foreground least-squares
calibration, and the corrected word carries a quarter LSB.

Every figure below comes from one run of `.ci/run` in a clean clone of
commit 74c64ae with an empty HOME, on 8 cores on 2026-12-20. Each is
labelled by where it comes from:

| Label | Meaning |
|---|---|
| model | the error model (`model/`), with every parameter simulated from the blocks at the same corner by the model bench |
| extracted | a transistor bench holding its analog blocks extracted from their layouts (capacitance only); every transistor bench holds all the blocks it needs this way, and only the wiring between blocks is estimated |
| routed | the controller after the kit's stock OpenROAD flow, timed in OpenSTA with a 5% derate |

Min and max are taken over the four corners (tt; ss at 1.71 V and -40 C; ss
at 1.71 V and 105 C; ff at 1.89 V and 105 C), and typical is tt at 1.8 V and
27 C. A figure with one corner gives it.

## Pins

The IP is the analog core `adc_core` and the controller `sar_ctrl`, joined
as the table shows.

| Pin | Block | Direction | Function |
|---|---|---|---|
| vinp, vinn | adc_core | in | differential input, 0.90 V common mode, 0.50 to 1.30 V each at full scale |
| vrefp, vrefn, vcm | adc_core | in | references of 1.40 V, 0.40 V and 0.90 V |
| ibias | adc_core | in | 10 uA into the preamplifier's bias mirror |
| mode | adc_core | in | high for 10 MS/s, low for 2 MS/s |
| clk | both | in | conversion clock, twelve cycles a conversion |
| rst_n | sar_ctrl | in | asynchronous reset, low active; parks the converter in cycle 0 |
| dp, dn | adc_core | out | decision of the SR latch; dp drives `decision` of sar_ctrl |
| sample, rstl, cmpen | sar_ctrl to adc_core | out | tracking (cycles 11, 0, 1), internal-node reset (cycle 0), comparator enable (cycles 2 to 10) |
| trial[1:9] | sar_ctrl to adc_core | out | register bits, driving b1 .. b9 |
| data[1:9] | sar_ctrl | out | decisions d1 .. d9 of the last conversion |
| valid | sar_ctrl | out | high for one cycle (cycle 11) when `data` is new |
| vdd, vss | adc_core | supply | 1.71 to 1.89 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.71 | 1.80 | 1.89 | V |
| Temperature | -40 | 27 | 105 | C |
| Clock, 10 MS/s (mode high) | | 120 | | MHz |
| Clock, 2 MS/s (mode low) | | 24 | | MHz |
| Full scale, differential | | 1.6 | | Vpp |
| LSB | | 6.25 | | mV |
| Reference source resistance, each | | | 10 | Ohm |
| Input source resistance, each side (as simulated) | | 50 | | Ohm |
| Bias current | | 10 | | uA |

The mode pin changes only the preamplifier current. Codes are valid from
the second conversion after a change of mode and after the supply ramp.

## Conversion and calibration

With the ladder weights w1 .. w9 in LSB and the decisions d1 .. d9, the
input estimate is x = sum(dk wk) - w1 + w9/2. The 8-bit code is
clip(floor(x) + 128, 0, 255) and the corrected word is
clip(round(4x) + 512, 0, 1023). Without calibration the weights are the
committed table `benches/nominal_weights.txt` (the extracted ladder at tt),
and every DC figure marked "nominal weights" uses it.

The calibration is a foreground least-squares fit of the nine weights and
the offset against a known input. We convert one low-frequency sine (8192
samples, 7 periods, 0.79 V peak) and solve x_known = sum(ck wk) + o, where
c1 = d1 - 1, ck = dk for k = 2 .. 8 and c9 = d9 + 1/2. No gain term is
fitted because the weights carry the gain. The fit runs off chip, in the
model, and the fitted offset is reported but not applied.

## Performance

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| SNDR after calibration, 4.90 MHz at 10 MS/s, -0.5 dBFS, corrected word | 50.12 | 50.66 | 50.92 | dB | at least 45 | model |
| SNDR of the calibrated 8-bit code, same record | 47.00 | 47.23 | 47.26 | dB | | model |
| SFDR after calibration, corrected word | 71.06 | 71.06 | 72.12 | dB | at least 55 (stretch) | model |
| INL after calibration, largest, end-point line | 0.505 | 0.505 | 0.676 | LSB | at most 1.0 | model |
| DNL after calibration, least | -0.859 | -0.734 | -0.719 | LSB | above -1 | model |
| Model against transistors, 16 DC codes, largest difference | 0 | 0 | 1 | LSB | at most 1 | model and extracted |
| DC code error, 16 levels and two rail inputs, nominal weights | 0 | 0 | 2 | LSB | at most 3 | extracted |
| Conversions after the supply ramp to a good code | 1 | 2 | 2 | | at most 2 | extracted |
| Power, 10 MS/s | | 0.397 | | mW | at most 1.8 | extracted |
| Power, 2 MS/s | | 0.110 | | mW | at most 0.4 | extracted |
| Sampler SFDR, 4.9 MHz at 10 MS/s | 96.1 | 105.1 | 110.6 | dB | at least 60 | extracted |
| Comparator decision time at 1 mV, 10 MS/s mode | 0.31 | 0.42 | 0.56 | ns | at most 3 | schematic |
| Comparator decision time at 1 mV, 2 MS/s mode | 0.29 | 0.39 | 0.66 | ns | at most 12 | schematic |
| Preamplifier input noise, 10 MS/s mode (.noise estimate) | 0.279 | 0.343 | 0.451 | mV rms | at most 0.6 | schematic |
| Latch noise referred to the input (estimate) | 0.256 | 0.256 | 0.297 | mV rms | | schematic |
| kT/C noise, differential | 0.105 | 0.126 | 0.151 | mV rms | | extracted |
| Comparator offset, untrimmed, sigma of 16 samples | | 4.63 | | mV | | schematic |
| Redundancy margin, least over the bits | 0.129 | 0.163 | 0.201 | LSB | above 0 | extracted |
| Top-plate droop over one 2 MS/s conversion at 105 C | 0.0015 | 0.0065 | 0.0065 | mV | at most 3 (stretch) | extracted |

The power excludes the controller and the bench's bridges. The comparator
offset comes from mismatch samples at tt; a corner run has none, so the
model bench's offset at each corner is the systematic part alone (below the
search step of 31 uV).

## Model parameters per corner

The model bench simulates these at each corner and then runs the
calibration and the figures above. Weights come from the radix deck on the
extracted ladder, noise from .noise (estimates, since ngspice has no
periodic noise), kT/C from the sampled capacitance in the extracted netlist,
and the sampler's distortion from a cubic fit of the sampler deck's held
samples.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| w1 | 133.39 | 134.46 | 134.40 | 132.21 | LSB |
| w2 .. w5 | 69.47, 37.40, 20.12, 10.83 | 70.15, 37.99, 20.55, 11.12 | 70.12, 37.97, 20.54, 11.12 | 68.68, 36.73, 19.62, 10.49 | LSB |
| w6 .. w9 | 5.81, 3.10, 1.62, 0.79 | 6.00, 3.22, 1.69, 0.82 | 6.00, 3.22, 1.69, 0.82 | 5.59, 2.97, 1.54, 0.74 | LSB |
| Preamplifier noise, gain | 0.343, 4.74 | 0.279, 5.86 | 0.399, 4.77 | 0.451, 3.77 | mV rms, V/V |
| Latch noise at its input, referred | 1.21, 0.256 | 1.72, 0.294 | 1.41, 0.297 | 1.10, 0.291 | mV rms |
| Sampled capacitance, p and n | 519, 523 | 588, 592 | 588, 592 | 455, 459 | fF |
| Sampler HD2, HD3 | -131, -106 | -110, -115 | -112, -102 | -130, -95 | dBc |

## Controller

`sar_ctrl` maps to 147 sky130_fd_sc_hd cells (26 flops) and is placed and
routed at 8.33 ns by the kit's stock flow with its slow and fast Liberty
corners. The comparator's decision is constrained to arrive 5.79 ns after
the rising edge: the falling edge at 4.17 ns, twice the comparator's worst
decision time at ss_cold (0.66 ns) and 0.3 ns for the SR latch.

| Parameter | Value | Unit | Limit | Source |
|---|---|---|---|---|
| Setup slack, worst (ss_n40C_1v60) | 0.536 | ns | at least 0 | routed |
| Hold slack, worst (ff_n40C_1v95) | 0.209 | ns | at least 0 | routed |
| Route and antenna violations | 0 | | 0 | routed |
| Clock to slowest register output, ss_n40C_1v60 | 1.80 | ns | | routed |
| Self-checking bench, failed checks | 0 | | 0 | RTL in Icarus |
| Outputs unknown after reset | 0 | | 0 | RTL in Icarus |

The converter benches run the controller through d_cosim with a 1.9 ns
output delay, which covers the routed clock-to-output.

## Plots

The plots are written by `doc/plots.py` (`make plots`) from the folder of
the run named above. The layout pictures come from `layout/plot_block.py`
(`make picture`).

![Calibrated spectrum at 4.9 MHz, tt (model)](spectrum.png)

![INL and DNL after calibration, every corner (model)](linearity.png)

![16 DC codes of transistors (extracted) and model, nominal weights](dc_codes.png)

![Ladder weights per corner against the nominal table (extracted)](weights.png)

![Ladder layout](ladder_layout.png)

The ladder measures 117.6 x 366.9 um (43,149 um2) with its drivers and
reset gates.

## Limitations

The offset is untrimmed. At 4.6 mV sigma (0.74 LSB) a part at 3 sigma reads
about 2.2 LSB off with nominal weights. The model's corner runs hold no
mismatch, so their figures carry no such offset. A constant offset moves
every code alike and leaves SNDR, INL and DNL as they are, but it eats into
the over-range on one side.

The noise figures are .noise estimates of clocked circuits. The latch
estimate holds the latch's first stage at the clock level that leaves its
nodes at half supply, which puts it on the high side.

With nominal weights the lower bits move by 1.6 to 1.9% against the tt table
at the ss and ff corners, which costs 2 LSB at level 248. The calibration
takes this out.
