# jabiru-ladder

jabiru-ladder is an 8-bit differential SAR ADC for SKY130, built as the
phase-current and housekeeping converter of an industrial motor-control chip.
It converts at 10 MS/s from a 120 MHz clock, or at 2 MS/s from 24 MHz with the
preamplifier current cut fourfold (pin `mode` low). Full scale is 1.6 Vppd,
so one LSB is 6.25 mV, from a 1.71 to 1.89 V supply over -40 to 105 C.

The DAC is a differential C-2C ladder of 100 fF MIM units. It is sized
sub-binary, so nine decisions cover full scale with some redundancy. The real
weights of the bits are to be found by a foreground least-squares calibration
rather than trusted from the sizing. That calibration belongs to the error
model, which is not built yet, so every figure here uses one table of nominal
weights. A C-2C ladder keeps the input load at 2C and its area linear in
the number of bits, but the plate parasitics on its internal nodes move every
radix. Handling that radix error is the point of this design.

## Block diagram

```
 vinp -50R-> [sampler] --topp--+-----------------+--|hold|--> [preamp] --> [latch] --> SR latch --> sar_ctrl
 vinn -50R-> [sampler] --topn--+    [ladder]     |     ibias, mode    latch clock    (kit NOR2)  (RTL, d_cosim)
                                  P and N C-2C arrays, 18 drivers, node reset        b1..b9, sample, rstl, cmpen
                                  vrefp vrefn vcm  <-----------------------------------------+
```

## Results

Every figure below comes from the schematic (the blocks on transistors, with
junction areas and estimated wire and plate loads; nothing is drawn or
extracted yet), from one whole `signoff run signoff/adc.toml`, run by
`.ci/run` in a clean clone on 2026-12-19 (12 minutes on 8 cores). Worst means
the worst of the corners that the row runs at.

| Row | Limit | Worst | Where | Other corners |
|---|---|---|---|---|
| DC code error, 16 levels at 10 MS/s, nominal weights | at most 3 LSB | 1 LSB | every corner | 1 LSB |
| Conversions to the first good code after the supply ramp | at most 2 | 2 | tt, ss_cold, ss_hot | 1 at ff_hot |
| Power at 10 MS/s, typical | at most 1.8 mW | 0.364 mW | tt | |
| Power at 2 MS/s, typical | at most 0.4 mW | 0.104 mW | tt | |
| Sampler SFDR, 4.9 MHz at 10 MS/s | at least 60 dB | 91.8 dB | ff_hot | 102.8 to 110.8 dB |
| Decision time at 1 mV, fast mode | at most 3 ns | 0.60 ns | ss_cold | 0.23 to 0.40 ns |
| Decision time at 1 mV, slow mode | at most 12 ns | 0.82 ns | ss_cold | 0.32 to 0.39 ns |
| Preamplifier input noise, fast mode (.noise estimate) | at most 0.6 mV rms | 0.55 mV | ff_hot | 0.38 to 0.50 mV |
| Redundancy margin, least over the bits | above 0 (0.001 LSB) | 0.129 LSB | ss_cold | 0.130 to 0.144 LSB |
| Redundancy margin over 8 mismatch samples | above 0 (0.001 LSB) | 0.135 LSB | tt | |
| Comparator offset, sigma of 16 mismatch samples (stretch) | none | 9.9 mV | tt | |
| Top-plate droop over one slow conversion at 105 C (stretch) | at most 3 mV | 0.071 mV | ss_cold at 105 C | 0.015 mV and up |

Other figures of the same run, which no row bounds:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| w1, and w2 + ... + w9 (LSB) | 143.5, 160.3 | 144.0, 161.4 | 143.9, 161.3 | 143.0, 159.0 |
| Largest weight deviation from the nominal table (LSB) | 0.00 | 0.46 | 0.40 | 0.51 |
| Largest bootstrap device voltage held 0.2 ns (V) | 1.80 | 1.71 | 1.72 | 1.89 |
| Preamplifier output common mode, fast and slow (V) | 1.48, 1.72 | 1.36, 1.62 | 1.33, 1.61 | 1.60, 1.82 |
| Preamplifier gain, fast mode | 4.24 | 5.26 | 4.25 | 3.29 |
| Delay from `sample` falling to `hold` falling (ns) | 0.59 | 0.59 | 0.64 | 0.46 |

The error model, the calibrated SNDR, INL and DNL, the model's agreement with
the transistors, the controller's own benches and flow, and the drawn ladder
are not built yet. Their rows are open in `signoff/pending` and no figure is
given for them here. Two weaknesses of this first cut are known. The
comparator offset (9.9 mV sigma, so about 1.6 LSB) is large for an untrimmed
converter, because the preamplifier's gain of about 4 does little to hide the
latch. Inputs more than about 155 LSB beyond zero drive the ladder's deepest
internal nodes above the supply (see `doc/failures.md`).

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind
(Debian with ngspice 45, Verilator, the sky130A PDK under `$PDK_ROOT` and
`signoff` on the PATH):

```
make convert    # builds the controller library and converts the 16 DC levels at tt, printing the codes
make test       # unit tests of the measurement code, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest) and
runs `make test`. `make weights` rewrites the nominal weight table from the
radix bench.

## Design

| Block | File | Content |
|---|---|---|
| sampler | `cells/sampler.spice` | bootstrapped NMOS switch with a MIM boost capacitor, one a side |
| ladder | `cells/ladder.spice` | two C-2C arrays of separate 100 fF units, inverter drivers to vrefp and vrefn, internal-node reset |
| preamp | `cells/preamp.spice` | resistor-loaded LVT pair, tail mirrored from a 10 uA bench current, input hold gates |
| latch | `cells/latch.spice` | double-tail latch |
| comparator | `cells/comparator.spice` | preamp, latch, kit NOR2 SR latch and latch clock gate |
| adc_core | `cells/adc_core.spice` | the blocks above with the `hold` delay and wire loads |
| sar_ctrl | `rtl/sar_ctrl.sv` | twelve-cycle SAR controller, run in ngspice through d_cosim and Verilator |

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
from the radix bench at tt.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine. It runs the
benches in `benches/` at the four corners of `signoff/adc.limits.toml` (tt;
ss at 1.71 V and -40 C; ss at 1.71 V and 105 C; ff at 1.89 V and 105 C), runs
the mismatch samples and planted faults, and holds each figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off. A
run that ends SIGNOFF OPEN has every failure on the list `signoff/pending`,
which CI prints. That list also names every row, cell and fault of the
specification that is not built yet.
