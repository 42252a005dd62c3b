# jabiru-ladder datasheet

jabiru-ladder is an 8-bit differential SAR ADC for SKY130. It converts at
10 MS/s from a 120 MHz clock, or at 2 MS/s from 24 MHz with the preamplifier
current cut fourfold, and serves as the phase-current and housekeeping
converter of a motor-control chip. The DAC is a differential C-2C ladder of
100 fF MIM units, sized sub-binary so that nine decisions cover full scale
with redundancy. The IP's logic corrects the radix with nine weight
registers, which a blind calibration on a sine of unknown amplitude, phase
and frequency rewrites, and the corrected word carries a quarter LSB.

Every figure below comes from one run of `.ci/run` in a clean clone of
commit 5c37682 with an empty HOME, on 8 cores on 2026-12-21. Each is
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

The IP is the analog core `adc_core` and the logic `sar_logic` (controller
and radix correction), joined as the table shows.

| Pin | Block | Direction | Function |
|---|---|---|---|
| vinp, vinn | adc_core | in | differential input, 0.90 V common mode, 0.50 to 1.30 V each at full scale |
| vrefp, vrefn, vcm | adc_core | in | references of 1.40 V, 0.40 V and 0.90 V |
| ibias | adc_core | in | 10 uA into the preamplifier's bias mirror |
| mode | adc_core | in | high for 10 MS/s, low for 2 MS/s |
| clk | both | in | conversion clock, twelve cycles a conversion |
| rst_n | sar_logic | in | asynchronous reset, low active; parks the converter in cycle 0 and loads the nominal weights |
| dp, dn | adc_core | out | decision of the SR latch; dp drives `decision` of sar_logic |
| sample, rstl, cmpen | sar_logic to adc_core | out | tracking (cycles 11, 0, 1), internal-node reset (cycle 0), comparator enable (cycles 2 to 10) |
| trial[1:9] | sar_logic to adc_core | out | register bits, driving b1 .. b9 |
| data[1:9] | sar_logic | out | decisions d1 .. d9 of the last conversion |
| valid | sar_logic | out | high for one cycle (cycle 11) when `data` is new |
| weight_write | sar_logic | in | writes `weight_data` into register `weight_address` at the rising edge; driven from the falling edge |
| weight_address[3:0] | sar_logic | in | 1 to 9 for w1 to w9; other values write nothing |
| weight_data[12:0] | sar_logic | in | weight in LSB, unsigned, 8 integer and 5 fractional bits |
| word[9:0] | sar_logic | out | corrected word clip(floor(4x + 1/2) + 512, 0, 1023) |
| code[7:0] | sar_logic | out | 8-bit code clip(floor(x) + 128, 0, 255) |
| word_valid | sar_logic | out | high for one cycle (cycle 0 of the next conversion) when `word` and `code` are new |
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
input estimate is x = sum(ck wk), where c1 = d1 - 1, ck = dk for
k = 2 .. 8 and c9 = d9 + 1/2. The logic computes it from its nine weight
registers in a 19-bit two's-complement sum with 6 fractional bits, which no
register contents can wrap, and presents the 8-bit code
clip(floor(x) + 128, 0, 255) and the corrected word
clip(floor(4x + 1/2) + 512, 0, 1023) in cycle 0 of the next conversion,
with `word_valid`. A register holds 0 to 255.97 LSB in steps of 1/32 LSB.
Reset loads the committed table `benches/nominal_weights.txt` (the
extracted ladder at tt) rounded to that format, and every DC figure marked
"nominal weights" uses it.

A weight write reaches its register at once, and each conversion works
from a copy of the nine registers taken at the edge that starts its
cycle 3, so a write at an earlier edge counts for that conversion and a
later one from the next.

The calibration is blind: it needs a sine between 0.75 of full scale and
about 0.5 dB over it, whose frequency, amplitude, phase and offset need not
be known, and at least 256 conversions of it. A four-parameter sine fit of
the nominal estimate finds the frequency, and one least-squares solve gives
w2 .. w9, the sine and the offset, with w1 held at its nominal value to set
the scale. Conversions within 3 LSB of either end are left out, and a
record that loses over a tenth, whose sine is under 0.75 of full scale,
that lacks the (d1, d2) pairs (1, 1) and (0, 0), or whose condition number
exceeds 50 is refused with the reason. `make calibrate RECORD=file` runs it
on a captured record of nine decisions a line and prints the register
values to write. The fitted offset is reported and not applied. The
figures below read the blind fit with its weights rounded to the register
format; the model converts 8192 samples of a 0.79 V sine of 7.37 periods
for it.

## Performance

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| SNDR after blind calibration, 4.90 MHz at 10 MS/s, -0.5 dBFS, corrected word | 50.20 | 50.92 | 51.00 | dB | at least 45 | model |
| SNDR after the known-input fit, same record (cross-check) | 50.42 | 50.77 | 51.12 | dB | | model |
| SNDR of the 8-bit code after blind calibration, same record | 46.91 | 47.37 | 47.51 | dB | | model |
| SFDR after blind calibration, corrected word | 71.04 | 73.33 | 73.33 | dB | at least 55 (stretch) | model |
| INL after blind calibration, largest, end-point line | 0.515 | 0.580 | 0.817 | LSB | at most 1.0 | model |
| DNL after blind calibration, least | -0.845 | -0.751 | -0.701 | LSB | above -1 | model |
| Model against the IP's codes, 16 DC levels, largest difference | 1 | 1 | 1 | LSB | at most 1 | model and extracted |
| Model against transistors, 16 DC levels, largest difference of x | 0.78 | 0.78 | 0.84 | LSB | | model and extracted |
| Model residue where a differing level's decisions part, largest | 0.13 | 1.21 | 1.21 | mV | | model and extracted |
| DC code error, 16 levels (code centres 8 to 248) and two rail inputs, the IP's code with the nominal weights | 1 | 1 | 2 | LSB | at most 3 | extracted |
| Conversions after the supply ramp to a good code | 1 | 2 | 2 | | at most 2 | extracted |
| Power, 10 MS/s | | 0.416 | | mW | at most 1.8 | extracted |
| Power, 2 MS/s | | 0.114 | | mW | at most 0.4 | extracted |
| Sampler SFDR, 4.9 MHz at 10 MS/s | 89.6 | 96.5 | 105.1 | dB | at least 60 | extracted |
| Comparator decision time at 1 mV, 10 MS/s mode | 0.35 | 0.46 | 0.63 | ns | at most 3 | extracted |
| Comparator decision time at 1 mV, 2 MS/s mode | 0.35 | 0.49 | 0.84 | ns | at most 12 | extracted |
| Preamplifier input noise, 10 MS/s mode (.noise estimate) | 0.257 | 0.314 | 0.406 | mV rms | at most 0.6 | extracted |
| Latch noise referred to the input (estimate) | 0.234 | 0.234 | 0.269 | mV rms | | extracted |
| kT/C noise, differential | 0.104 | 0.126 | 0.151 | mV rms | | extracted |
| Comparator offset, untrimmed, sigma of 16 samples | | 2.90 | | mV | | extracted |
| Redundancy margin, least over the bits | 0.134 | 0.168 | 0.206 | LSB | above 0 | extracted |
| Top-plate droop over one 2 MS/s conversion at 105 C | 0.0015 | 0.0059 | 0.0059 | mV | at most 3 (stretch) | extracted |

The power excludes the controller and the bench's bridges. The comparator
offset comes from mismatch samples at tt; a corner run has none, so the
model bench's offset at each corner is the systematic part alone (0.08 to
0.14 mV). The sampler SFDR is the simulator's above about 85 dB: with
ngspice's tolerances tightened the same deck reads 108.5 dB at tt and
107.0 dB at ss_hot, so the figures in the table are pessimistic. The model
residue is the model's comparator input at the first decision where its
decisions and the transistors' part, on the levels whose codes differ.

## Model parameters per corner

The model bench simulates these at each corner and then runs the
calibration and the figures above, all on the extracted blocks. Weights
come from the radix deck, noise from .noise (estimates, since ngspice has
no periodic noise), kT/C from the sampled capacitance in the extracted
netlist, and the sampler's gain and distortion from a cubic fit of the
sampler deck's held samples (two settling conversions and 50 samples at a
1 ns step limit, fitted at the input frequency). The HD2 figures are at
that deck's numerical floor.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| w1 | 132.62 | 133.77 | 133.71 | 131.34 | LSB |
| w2 .. w5 | 69.06, 37.19, 20.00, 10.76 | 69.79, 37.79, 20.45, 11.06 | 69.76, 37.77, 20.44, 11.06 | 68.22, 36.49, 19.49, 10.42 | LSB |
| w6 .. w9 | 5.78, 3.09, 1.61, 0.78 | 5.97, 3.21, 1.69, 0.82 | 5.97, 3.21, 1.68, 0.82 | 5.55, 2.95, 1.53, 0.74 | LSB |
| Preamplifier noise, gain | 0.314, 4.69 | 0.257, 5.76 | 0.368, 4.73 | 0.406, 3.76 | mV rms, V/V |
| Latch noise at its input, referred | 1.10, 0.234 | 1.55, 0.269 | 1.27, 0.269 | 0.99, 0.264 | mV rms |
| Sampled capacitance, p and n | 519, 523 | 588, 592 | 588, 592 | 455, 459 | fF |
| Sampler gain | 0.9983 | 0.9985 | 0.9984 | 0.9980 | |
| Sampler HD2, HD3 | -119, -92 | -110, -99 | -110, -90 | -124, -95 | dBc |
| Comparator offset, systematic | 0.078 | 0.078 | 0.078 | 0.141 | mV |

## Logic

`sar_logic` holds the controller `sar_ctrl` and the radix correction
`sar_correct`, 1,013 sky130_fd_sc_hd cells after routing (14,478 um2 of
cells, taps and fill left out), and is placed and routed at 8.33 ns by the
kit's stock flow with its slow and fast Liberty corners. The comparator's
decision drives only D pins and is constrained to arrive 6.18 ns
after the rising edge: the falling edge at 4.17 ns, twice the comparator's
worst decision time at ss_cold (0.86 ns, simulated by the flow
script on the extracted preamplifier and latch with a 10 ps step limit) and
0.3 ns for the SR latch.

| Parameter | Value | Unit | Limit | Source |
|---|---|---|---|---|
| Setup slack, worst (ss_n40C_1v60) | 0.370 | ns | at least 0 | routed |
| Setup slack at ss_100C_1v60 | 0.933 | ns | at least 0 | routed |
| Hold slack, worst (ff_n40C_1v95) | 0.093 | ns | at least 0 | routed |
| Route and antenna violations | 0 | | 0 | routed |
| Clock to slowest output to the analog core, ss_n40C_1v60 | 1.77 | ns | | routed |
| Comparator decision time at ss_cold, 10 ps step, fast and slow mode | 0.66, 0.86 | ns | budget 0.75 | extracted |
| Self-checking benches, failed checks | 0 | | 0 | RTL in Icarus |
| Outputs unknown after reset | 0 | | 0 | RTL in Icarus |
| IP's code against the reconstruction from its decisions, every conversion of the dc_codes run | 0 | conversions | 0 | extracted, logic in d_cosim |

The converter benches run the logic through d_cosim with a 1.9 ns output
delay, which covers the routed clock-to-output, and record the IP's own
`code`. The 10-bit `word` is checked in Icarus alone, because the output
vector of ngspice's d_cosim library reads bits above 31 wrongly.

## Plots

The plots are written by `doc/plots.py` (`make plots`) from the folder of
the run named above. The layout pictures come from `layout/plot_block.py`
(`make picture`).

![Spectrum after blind calibration at 4.9 MHz, tt (model)](spectrum.png)

![INL and DNL after blind calibration, every corner (model)](linearity.png)

![16 DC codes, the IP's own (extracted, logic in d_cosim) and the model's, nominal weights in the registers](dc_codes.png)

![Ladder weights per corner against the nominal table (extracted)](weights.png)

![Ladder layout](ladder_layout.png)

The ladder measures 117.6 x 366.9 um (43,149 um2) with its drivers and
reset gates.

## Limitations

The offset is untrimmed. At 2.90 mV sigma (0.46 LSB) a part at 3 sigma reads
about 1.4 LSB off with nominal weights. The model's corner runs hold no
mismatch, so their figures carry no such offset. A constant offset moves
every code alike and leaves SNDR, INL and DNL as they are, but it eats into
the over-range on one side.

The noise figures are .noise estimates of clocked circuits. The latch
estimate holds the latch's first stage at the clock level that leaves its
nodes at half supply, which puts it on the high side.

With nominal weights the lower bits move by 1.6 to 1.9% against the tt table
at the ss and ff corners, which costs 2 LSB at level 248. The calibration
takes this out.

The blind calibration holds w1 at its nominal value, because a sine of
unknown amplitude sets no scale. Its codes therefore keep the corner's gain
error, about 1% at ss and ff, and its SNDR differs from the known-input
fit's by the rounding of the quarter-LSB word at that other scale: -0.23
and -0.21 dB at ss_cold and ss_hot, +0.15 dB at tt. The known-input weights
at the blind fit's scale give the blind figure exactly.

The logic takes 1,013 cells, and the correction alone 762 in a
hierarchical synthesis, most of them the nine weight registers and the
copy of them that each conversion works from.
