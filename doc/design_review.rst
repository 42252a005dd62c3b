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
       preamplifier held; ``dc_codes`` (row ``model_agreement``).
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
       cycle 0. Every sampler device keeps Vgs, Vgd and Vds at most 1.95 V
       for longer than 0.2 ns (gate to bulk exempt while inverted). The
       ladder's reset inverter does not: at ff_hot it goes over 1.95 V for
       longer than 0.2 ns at each edge of rstl, because rstl couples to
       resetbar along the array. No bench prints the ladder's device
       voltages.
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
     - ``signoff/ladder.toml`` in CI with its layout fault, and rows
       ``redundancy`` and ``redundancy_mismatch`` of ``signoff/adc.toml``.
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

Review of the first cut
-----------------------

The first cut, as built and signed off on the schematic, was reviewed again
before the ladder was drawn, together with the plan for the model, the
controller's flow and the faults. The runs named in the last column cover
each fix.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Preamplifier noise from .noise was 0.55 mV at ff_hot, 8% under the
       specification's 0.6 mV, with no margin left for the drawn ladder or
       the corners between the locked ones.
     - medium
     - The input pair went to 18/0.36 and the output MIM to 2 x 2 um,
       which puts the .noise estimate at 0.28 to 0.45 mV over the locked
       corners and at most 0.48 mV over the crossed ones.
     - ``preamp_noise`` at every locked corner (row ``preamp_noise_fast``)
       and at every crossed corner (``signoff/crossed.toml``).
   * - The untrimmed comparator offset was 9.9 mV sigma, so a part at
       3 sigma reads about 5 LSB off, beyond the 3 LSB of the DC rows.
     - medium
     - A breakdown with one device mismatched at a time (see
       ``doc/failures.md``) put almost all of it on the input pair and the
       latch's 2/0.15 devices. The pair went to 18/0.36, the latch inputs
       and cross-coupled PMOS to 6/0.2 and its release switches to 2/0.3,
       with no added current: 4.6 mV sigma over 16 samples at tt.
     - ``comparator`` over 16 mismatch samples (stretch row ``offset``), and
       ``make mismatch``, which runs ``dc_codes`` at tt over 8 mismatch
       samples of the whole converter.
   * - The redundancy margin of 0.129 LSB rested on plate parasitics that were
       only estimated (9.5 fF a node). More plate capacitance raises the
       radix of the binary sections and eats the margin.
     - medium
     - The ladder is drawn and extracted, and every converter bench now
       simulates the extracted ladder. The drawn array put far more
       capacitance on each node than the estimate. Each section is now a 2-D
       cluster with merged same-node plates, every section has 6 series
       units, the termination 4 units and section 1 a small shunt trim. The
       least margin on the extracted ladder is 0.129 LSB (bit 8, ss
       corners).
     - ``radix`` in ``signoff/adc.toml`` (rows ``redundancy`` and
       ``redundancy_mismatch``) and in ``signoff/ladder.toml`` (row
       ``redundancy_extracted``), both on the extracted ladder.
   * - Over-range inputs had never been run. Inputs more than about 155 LSB
       beyond zero drive the deepest internal nodes past the supply, and the
       internal-node reset removes only about 5% of a node's error per cycle
       at ss_cold, so recovery after an over-range sample was unknown.
     - medium
     - ``dc_codes`` takes two conversions with the inputs at the rails, each
       just before one of the 16 levels. The over-range codes must read 255
       and 0, the following levels must read within 3 LSB, and the
       internal-node range is printed. During a rail conversion the internal
       nodes reach up to 0.14 V beyond the supply and 0.12 V below ground,
       and the converter recovers within one conversion.
     - ``dc_codes`` at every corner (rows ``dc_codes_typical`` and
       ``dc_codes``).
   * - The d_cosim register delay of 400 ps stood in for a controller
       whose clock-to-output was not known. Routed, the controller takes
       1.80 ns from its clock port to the slowest register output at
       ss_n40C_1v60 with the 5% derate, clock tree included.
     - medium
     - The converter benches run the controller with a d_cosim delay of
       1.9 ns. The ladder then has about 2 ns of the high half cycle to
       settle. In the CI run of commit 74c64ae, ``dc_codes`` read the same
       worst errors and rail codes at every corner as with 400 ps.
     - ``flow`` prints ``clock_to_output_ns``; ``dc_codes`` and ``power``
       at every corner with the 1.9 ns delay.
   * - CI time was dominated by the 400-decision offset ramp of the 16
       comparator samples (37 CPU minutes), and with the drawn ladder's
       configuration run after the converter's, the projected CI time was
       about 33 minutes against 30.
     - medium
     - The offset is found by a short search. ``make test`` runs the
       configurations in ``signoff/`` at the same time, so the serial DRC,
       LVS and extraction of the ladder fill idle cores.
     - CI time, 14.9 minutes on 8 cores in the run that the README
       names.
   * - Once the converter benches simulate the extracted ladder, the
       schematic-only fault ``ladder_section7_unit`` no longer reaches any
       simulation, so the faults check fails. A layout fault aimed at a
       simulated row can probe only nets labelled in the top cell.
     - high
     - The section 7 slip is planted in both views, the schematic and
       ``layout/ladder.tcl``, with a build step that redraws, and stays aimed
       at ``redundancy``. A purely layout slip is aimed at ``lvs`` in
       ``signoff/ladder.toml``. Every port and the 16 internal nodes are
       labelled in the ladder's top cell.
     - The faults check of ``signoff/adc.toml`` and of
       ``signoff/ladder.toml``.
   * - On a fresh machine the README's two commands did not install the
       Python packages that the benches import.
     - low
     - ``make convert`` and ``make test`` install the packages of
       ``requirements.txt`` when they are missing.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - With the comparator input arriving 7.5 ns after the rising edge, the
       decision passes a port buffer (0.30 ns), bit-select logic (0.74 ns) and
       flop setup (0.33 ns) at ss_n40C_1v60. Setup slack is then -0.30 ns,
       so ``flow_setup`` fails.
     - high
     - The input delay comes from the comparator bench rather than the 3 ns
       row: the falling edge at 4.17 ns, plus twice the worst decision time
       measured at ss_cold (0.66 ns, slow mode), plus 0.3 ns for the SR
       latch, 5.79 ns in all. The flow script prints it with its source. The
       routed controller met setup with that input delay, so the RTL keeps
       its bit-select logic and needs no clock gates.
     - ``flow`` (rows ``flow_setup``, ``flow_hold`` and ``flow_route``) and
       ``logic`` (row ``logic_bench``).
   * - A halved preamplifier load raises the noise to about 0.73 mV, plus
       0.6 mV of latch noise, which leaves SNDR near 48 dB. A model fault
       aimed at ``sndr_cal`` would then not be caught, and noise moves
       neither INL nor DNL.
     - medium
     - The circuit fault that must move a model figure is a ladder slip in
       both views, worked through the model before it was planted. With
       four series units a side in section 3 instead of six, bit 3
       outweighs bits 4 to 9 plus 1 LSB by 2.1 LSB on the extracted ladder
       at tt. Through the model its least DNL is -1.0 LSB and its INL
       2.1 LSB, while SNDR stays at 47.5 dB. The fault is aimed at
       ``dnl_cal``.
     - The fault ``ladder_section3_four_units`` in the faults check of
       ``signoff/adc.toml``.
   * - The calibration fitted nine weights plus a gain and an offset. A
       gain g with weights w gives the same residual as 1.02 g with w / 1.02,
       so the system has rank 10 of 11, its result depends on the solver's
       start, and a common scale error can never be seen.
     - low
     - The fit solves for the nine weights and the offset against the known
       input, and the weights carry the gain. The tests hold the fit to
       0.1 LSB on a synthetic ladder and check that a ladder scaled by 0.4%
       comes back scaled. Tables with one weight off by two, a swapped bit
       order or a 0.4% scale fall outside that tolerance.
     - ``tests/test_model_calibration.py`` in ``make test``.

Review of the built design
--------------------------

The design as signed off with the ladder drawn was reviewed once more,
together with the plan to draw the other three blocks, to put the radix
correction in the logic and to calibrate without a known input. The reviewer
read the kit's Liberty tables and the project's netlists and ran small Python
checks with the project's own ``model/``. Findings 14 to 18 concern the
drawn comparator, the correction logic and the blind calibration, and each
is now covered by a run of ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The controller's input delay is the falling edge plus twice the worst
       decision time plus 0.3 ns. With 1.0 ns allowed for a drawn latch at
       ss_cold, the decision arrives at 6.47 ns and setup slack is
       -0.14 ns at ss_n40C_1v60, before any correction logic. The flow's
       decision time was typed into its SDC, so a slower drawn comparator
       would not have reached it.
     - high
     - Decision time at 1 mV at most 0.75 ns in both modes at ss_cold with
       the blocks drawn. ``flow/run.sh`` now simulates the comparator deck at
       ss_cold on the drawn preamplifier and latch (``benches/decision.py``,
       10 ps step limit) and writes that time into the SDC with its source.
       The drawn latch, with its head widened to 4 um, decides in 0.66 ns in
       fast mode and 0.86 ns in slow mode, so the budget is missed in slow
       mode (see ``doc/failures.md``). The correction accumulates one cycle
       behind the decisions: ``decision`` drives the controller's flops and
       one flop of the correction, and no logic, and ``word`` and ``code``
       appear in cycle 0 with ``word_valid``.
     - ``flow`` (rows ``flow_setup``, ``flow_hold``), which routes the
       controller with the correction and prints the decision times it used;
       ``comparator`` (rows ``decision_fast``, ``decision_slow``) and
       ``decision_fast_extracted`` in ``signoff/latch.toml``.
   * - A blind fit on a sine smaller than w1 - w2 (about 0.40 V peak at
       ss_cold) sees d2 as the complement of d1, so w1 sets no scale. The
       solve returns w2 = 133.39 LSB, w3 .. w9 = 0 and zero amplitude at
       full rank, SNDR 9.3 dB, and raises no error.
     - high
     - The blind fit must refuse a record whose fitted amplitude is under
       0.75 of full scale, that lacks the (d1, d2) pairs (1, 1) and (0, 0),
       or whose condition number exceeds 50. ``model.calibration.blind_fit``
       does so, with the reason in the error. The condition number is that
       of the joint solve's matrix with unit-length columns, 10.1 to 10.6 in
       the model's records.
     - ``tests/test_model_calibration.py``: sines of 0.35 V and 0.55 V peak,
       a record too short to fit, nearly equal columns and a record in
       reversed bit order are refused; ``tests/test_model_calibrate.py``
       does the same through ``make calibrate``'s code.
   * - A calibration sine 0.5 dB over full scale at ff_hot clips 724 of
       8192 conversions and SNDR falls from 51.1 to 45.5 dB, for the blind
       and the known-input fit alike.
     - medium
     - Leave out conversions whose nominal estimate lies within 3 LSB of
       either end, and refuse a record that loses over a tenth.
     - ``tests/test_model_calibration.py``: a sine 0.5 dB over full scale on
       the ff_hot ladder loses 9.9% and comes within 0.3 dB of a clean
       known-input fit; 1 dB over is refused.
   * - The model rounds the word with numpy's half-to-even rule, fixed-point
       logic rounds half up. Ties occur whenever w9's register value is
       even, so 23 to 26 of about 391 reachable words would differ by a
       quarter LSB between the model and the logic.
     - medium
     - Rounding is floor(4x + 1/2) in the model (``model.conversion.code10``)
       and in the logic.
     - ``tests/test_conversion.py`` on ties; ``tb/sar_correct_tb.sv`` (row
       ``logic_bench``) against its reference with 655 ties among its cases;
       ``dc_codes`` (row ``code_reconstruction``), which checks the IP's own
       code against the reconstruction at every corner.
   * - The planned 8.5-bit register format holds each weight but not their
       sum, x is signed, and w9/2 needs 1/64 LSB. A 5-fractional-bit
       accumulator gets 42 of 394 tt words wrong, and registers at their
       largest value wrap a 15-bit accumulator.
     - medium
     - A two's-complement accumulator with 6 fractional bits, adding
       (d9 + 1/2) w9 as one term, about 19 bits wide or saturating.
       ``rtl/sar_correct.sv`` sums in 1/64 LSB in 19 bits, which no register
       contents can wrap.
     - ``tb/sar_correct_tb.sv`` (row ``logic_bench``) with every register at
       0 and at 8191, both ends of the range in 1/64 LSB steps and random
       weights and decisions; the planted fault ``correction_half_w9``, which
       drops w9/2, is caught by ``logic_bench``.
   * - The agreement bench sat on its 1 LSB limit at ss_hot and ff_hot. The
       transistors' gain is about 0.4% below what the radix weights predict,
       and the agreement model carried no gain term, although the sampler
       deck's cubic fit gives the sampler's linear gain.
     - medium
     - The model's held sample carries the sampler's linear gain, taken at
       each corner from the sampler deck (``benches.distortion.input_gain``),
       in the model bench and in the agreement, which ``dc_codes`` now
       computes from its own transistor run. It also prints the largest
       difference of the two input estimates.
     - ``dc_codes`` (row ``model_agreement``) at every corner, with
       ``agreement_x_lsb`` printed beside it.
   * - The spectrum code weighted the Nyquist bin twice relative to the other
       bins of a one-sided spectrum. 100 sin(2 pi 2007 n / 4096) + cos(pi n)
       has an SNDR and SFDR of 36.99 dB and read 33.98 dB.
     - medium
     - The Nyquist bin of an even record counts half.
     - ``tests/test_spectrum.py`` and ``tests/test_crosscheck.py``.
   * - The code-density ramp ended at 130 LSB, about 1.5% beyond the range,
       so a calibration whose gain came out 1.5% low raised an error
       instead of giving INL and DNL.
     - low
     - The ramp runs 10% past the range that the fitted weights give on each
       side.
     - ``tests/test_model_figures.py``, with weights 3% low and 3% high.
   * - The spectrum and code-density figures of ``model/`` had no
       independent check.
     - low
     - Tests compare them with the adctoolbox package (pinned in
       ``requirements.txt``): SNDR and SFDR within 0.001 dB, DNL and INL to
       1e-12, on an ideal quantizer, the Nyquist case, a tt record with
       noise and two ladders that miss codes.
     - ``tests/test_crosscheck.py`` in ``make test``.
   * - ``make convert`` on a fresh clone printed nothing for about four
       minutes while the converter ran.
     - low
     - It says before the run what it converts and how long it takes.
     - ``make convert`` on a clean clone.

Review of the interleaved plan
------------------------------

The plan for a second channel, interleaved to 20 MS/s, was reviewed against
the specification, the whole plan and the design with every block drawn.
The reviewer read the kit's model and Liberty files and the project's
netlists and ran small numpy checks with ``model/``. Nothing was simulated,
synthesized or drawn. Only the first finding concerns a part that exists
today, the CI run, so the others are covered by no run yet.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI took 273 CPU minutes on a clean clone of the built design, with no
       interleaved bench. The interleaved configuration, costed from the
       present runs, adds 90 to 135 CPU minutes at four corners. At the
       usual packing 220 CPU minutes is 39 minutes on 8 cores and
       110 minutes on 2, against the 120 minutes that a CI run may take.
     - high
     - The cuts come first and alone, to at most 180 CPU minutes and
       30 minutes on 8 cores. The sampler and comparator decks are made
       shorter, the power bench's slow half is shortened, and the agreement
       is read from the ``dc_codes`` run, whose row the lock now reads as
       ``dc_codes.agreement_lsb``. Each cut is compared with the run before
       it. The interleaved configuration runs in CI at tt only, with the
       skew also at ss_cold, within 35 CPU minutes; its other corners and
       mismatch samples become ``make interleaved``.
     - ``.ci/run``, which prints the CPU minutes and wall time of the whole
       run and the wall time of each configuration; the README's CI
       section gives them with the run that made them.
   * - The skew rows (5 ps systematic, 10 ps sigma) allow 35 ps at three
       sigma, which gives an image tone of -59.3 dBc against a planned row
       of -65 dBc. The sigma was to be measured at tt alone, while the
       retiming flop's delay, and with it its mismatch, is 0.37 ns at tt
       and 0.69 ns at ss_n40C_1v60.
     - high
     - Sigma at most 8 ps at tt and at ss_cold. The ss_cold figure is
       estimated from the tt samples and the ratio of the two corners'
       turn-off delays, because mismatch samples run at the typical corner
       only. 29 ps at three sigma gives -61 dBc, and the image row becomes
       -58 dBc.
     - Covered by no run yet: the second channel is not built.
   * - Stopping channel B put its register back in the sample state after
       the sampler had opened. With a rail input the P plate then sits at
       2.26 V and the N plate at -0.46 V for the whole stop, over 1.95 V
       across the open switch. A restart turned the sampler on only after
       the register's return, with the plate up to 1.2 V from the input.
     - medium
     - B stops by holding ``samplenext`` low from its cycle 10, so the final
       code stays on the ladder with the plates balanced. It restarts
       through cycle 10 with its latch clock off, so that its sampler turns
       on before the register returns.
     - Covered by no run yet: the second channel is not built.
   * - One offset register per channel cannot serve both modes. In slow
       mode the preamplifier's gain falls from about 4.7 to 2.4 or less, so
       the latch's share of the offset at least doubles and the difference
       between the channels moves by 2.7 to 4 mV sigma. Calibrated in fast
       mode and run in slow mode, the fs/2 tone is -51.7 dBc at one sigma.
     - medium
     - An offset register for each mode and channel, selected by ``mode``
       and written by a calibration in that mode. The model adds a 4 MS/s
       case with the slow-mode offset sigma.
     - Covered by no run yet: the pair's logic and model are not built.
   * - The row for B's current while stopped conflicted with the bias kill.
       With the bench's 10 uA source on, its current flows through the kill
       to vss, ten times the 1 uA limit. With the source off, the kill is
       never exercised.
     - low
     - ``ibiasb`` comes from a bench source of its own. B's stopped current
       is read on vdd alone, and the sunk bias current is printed beside it
       and counted in the pair's power.
     - Covered by no run yet: the second channel is not built.
