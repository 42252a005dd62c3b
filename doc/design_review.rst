Design review
=============

The plan was reviewed once before any circuit was designed, from the
specification and the plan alone. Concrete cases were worked by hand and with
small numeric models of the ladder and the preamplifier. Nothing was
simulated in the review itself. Each finding below names the failing case,
how serious it was, what the plan now does about it, and the bench and
specification row that cover it in every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The preamplifier gates sat on the floating top plates while sampling.
       At a full-scale level the pair is fully steered, so its gate charge at
       the sampling instant differs from the charge at balance by about 4 fC a
       side. End levels then read 5 to 6 LSB off at every corner, HD3 is near
       -44 to -48 dBc and SNDR falls to about 44.5 dB.
     - high
     - The preamplifier has a ``hold`` input. While it is high the pair's gates
       are cut from the plates and held at vcm, and they reconnect only after
       the samplers have opened (break before make). The gate charge is then
       the same at the start and the end of a conversion and drops out.
     - ``dc_codes`` at levels 8 and 248, rows ``dc_codes_typical`` and
       ``dc_codes`` at every corner; ``radix`` measures the weights with the
       preamplifier held; ``model_agreement`` once the model exists.
   * - "Nominal weights" was undefined. With schematic weights taken from the
       bare MIM model, the extracted ladder's lower weights fall 4.5% against
       1% for w1, so level 120 reads +4 LSB and level 248 reads +5 LSB.
     - high
     - The nominal weights are one committed table,
       ``benches/nominal_weights.txt``, written by ``make weights`` from the
       radix bench at tt on the current ladder (schematic with plate estimates
       now, extracted later) and used unchanged at every corner. The budget
       holds w1 over w2..w9 within 0.6% across corners.
     - ``dc_codes`` at levels 120 and 136, every corner; ``radix`` prints
       ``table_deviation_lsb``.
   * - MIM units move from 42.8 fF (ff_hot) to 57.9 fF (ss) for a 50 fF unit
       while gate, junction and wiring capacitance do not follow, so the DAC
       gain drifts 1.2% at ff_hot and the worst DC level reaches 3.34 LSB.
     - high
     - Units of 100 fF (Cs = 200 fF, about 430 fF on a top plate), the
       preamplifier out of the sampled charge, and at most 2% sampled
       top-plate parasitic keep the drift under 2 LSB.
     - ``dc_codes`` at ss_cold, ss_hot and ff_hot, row ``dc_codes``.
   * - At ff_hot the register returned to the sample state as the sampler
       turned on, kicking a floating plate to 0.53 V while the switch gate
       headed for 3.09 V, so Vgd reached 2.56 V. The sampler bench has no
       controller and could not show it.
     - medium
     - The sampler turns on in cycle 11 with the final code still on the
       ladder, so the 50 Ohm source absorbs the return to the sample state in
       cycle 0. Every device keeps Vgs, Vgd and Vds at most 1.95 V for longer
       than 0.2 ns (gate to bulk exempt while inverted).
     - ``dc_codes``, with levels in alternating full-scale order, prints
       ``bootstrap_p_max_v`` and ``bootstrap_n_max_v`` at every corner.
   * - Preamplifier noise at ff_hot: gain 3.0 with 3.54 kOhm loads and an
       output load under 12 fF leave the noise bandwidth open, so the .noise
       figure is 0.60 to 0.66 mV against 0.6 mV.
     - medium
     - The output bandwidth is limited to about 2 GHz with at least 20 fF on
       each output including the latch input. Latch noise is budgeted
       separately.
     - ``preamp_noise``, row ``preamp_noise_fast`` at every corner, ff_hot
       included.
   * - The weight table could not come from the stated sizing, and a
       termination chosen for w9 = 0.75 LSB left bit 7 a margin of -0.05 LSB
       at every corner.
     - medium
     - The last two sections are binary with the termination equal to Cs,
       giving weights of about 140 down to 1.75 and 0.88 LSB, with a margin
       target of 0.1 LSB on the schematic.
     - ``radix``, rows ``redundancy`` and ``redundancy_mismatch``.
   * - The drawn ladder's DRC and LVS gate only through a configuration of
       kind analog, which the locked limits do not hold, and a redundancy bar
       of 0 passed a margin of exactly zero where the specification says
       "below".
     - medium
     - The locked rows stay in ``signoff/adc.toml``. The drawn ladder gets its
       own configuration of kind analog, ``signoff/ladder.toml``, run in CI
       with the layout fault aimed at it. The redundancy bar is 0.001 LSB.
     - ``signoff/ladder.toml`` and the layout fault, both with the ladder
       layout (not built yet, listed in ``signoff/pending``); rows
       ``redundancy`` and ``redundancy_mismatch`` now.
   * - res_high_po grows about 5% from 27 C to 105 C, so at ss_hot the
       preamplifier output common mode is 1.33 V, under a 1.35 V claim that
       was checked only at ss_cold.
     - low
     - The output common mode must stay at or above 1.30 V at every corner
       in both modes.
     - ``comparator`` prints ``preamp_cm_fast_v`` and ``preamp_cm_slow_v`` at
       every corner.

The review also worked through these cases and found them sound: the conversion
arithmetic and both code formulas, the twelve-cycle schedule and interface
polarities, range on both sides at every corner, kT/C, power, DAC and
preamplifier settling, slow-to-fast bias recovery within one conversion, the
weak internal-node reset at ss_cold, switch and reset leakage at ff_hot,
bootstrap charge-up in the first hold phase, the choice of corners against
each row, and CI time.
