# jabiru-ladder

jabiru-ladder is an 8-bit differential SAR ADC for SKY130, built as the
phase-current and housekeeping converter of an industrial motor-control chip.
It converts at 10 MS/s from a 120 MHz clock, or at 2 MS/s from 24 MHz with the
preamplifier current cut fourfold (pin `mode` low). Full scale is 1.6 Vppd,
so one LSB is 6.25 mV, from a 1.71 to 1.89 V supply over -40 to 105 C.

The DAC is a differential C-2C ladder of 100 fF MIM units. It is sized
sub-binary, so nine decisions cover full scale with some redundancy, and the
real weights of the bits are found by calibration rather than trusted from
the sizing. A C-2C ladder keeps the input load at 2C and its area linear in
the number of bits, but the plate parasitics on its internal nodes move every
radix. Handling that radix error is the point of this design.

## Block diagram

```
 vinp -50R-> [sampler] --topp--+-----------------+--|hold|--> [preamp] --> [latch] --> SR latch --> sar_ctrl
 vinn -50R-> [sampler] --topn--+    [ladder]     |     ibias, mode    latch clock    (kit NOR2)  (RTL, d_cosim)
                                  P and N C-2C arrays, 18 drivers, node reset        b1..b9, sample, rstl, cmpen
                                  vrefp vrefn vcm  <-----------------------------------------+
```

| Block | File | Content |
|---|---|---|
| sampler | `cells/sampler.spice` | bootstrapped NMOS switch with a MIM boost capacitor, one a side |
| ladder | `cells/ladder.spice` | two C-2C arrays of separate 100 fF units, inverter drivers to vrefp and vrefn, internal-node reset |
| preamp | `cells/preamp.spice` | resistor-loaded LVT pair, tail mirrored from a 10 uA bench current, input hold gates |
| latch | `cells/latch.spice` | double-tail latch |
| comparator | `cells/comparator.spice` | preamp, latch, kit NOR2 SR latch and latch clock gate |
| adc_core | `cells/adc_core.spice` | the blocks above with the `hold` delay and wire loads |
| sar_ctrl | `rtl/sar_ctrl.sv` | twelve-cycle SAR controller, run in ngspice through d_cosim and Verilator |

A conversion takes twelve clock cycles. The samplers track in cycles 11, 0
and 1, the comparator decides on the falling edges of cycles 2 to 10, and the
nine decisions d1..d9 appear on the controller's `data` output in cycle 11
with `valid` high. With the weights w1..w9 in LSB, the input estimate is
x = sum(dk wk) - w1 + w9/2, the 8-bit code is clip(floor(x) + 128, 0, 255),
and the calibrated word is clip(round(4x) + 512, 0, 1023). The nominal
weights are the table `benches/nominal_weights.txt`, written by `make weights`
from the radix bench at tt.

## Results

RESULTS_TABLE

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

## Sign-off

The project needs `signoff`, the sign-off tool of this machine. It runs the
benches in `benches/` at the four corners of `signoff/adc.limits.toml` (tt;
ss at 1.71 V and -40 C; ss at 1.71 V and 105 C; ff at 1.89 V and 105 C), runs
the mismatch samples and planted faults, and holds each figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off. A
run that ends SIGNOFF OPEN has every failure on the list `signoff/pending`,
which CI prints. That list also names every row, cell and fault of the
specification that is not built yet.
