Design review
=============

The reference filter is the seventh-order equiripple linear-phase low-pass with two
real zeros for gain boost of "A CMOS current-mode FLF seventh-order linear phase
filter" (section III), scaled to a 100 kHz cut-off. Seven unit OTAs are the
integrators of a current-mode follow-the-leader-feedback structure with output
summation. OTA k senses node k, drives node k+1 and returns F_k times its output
current to node 1 with inverted sign. The output sums beta_5 V_5 through the boost
path and beta_7 V_7 through the second copy of OTA 7.

The figures in this document come from a normalised model of this structure, with
every Gm equal to 1 and a capacitance tau_k at node k::

   tau_1 s V_1 = I_in - (F_1 V_1 + F_2 V_2 + ... + F_7 V_7)
   tau_k s V_k = V_(k-1)          for k = 2 to 7
   I_out       = beta_5 V_5 + beta_7 V_7

The time constants follow from the coefficient matching of the plan (Fosic
architecture, section Synthesis), b_j = F_(7-j) tau_(8-j) ... tau_7. Solving the
chain then gives V_k / I_in = (b_(7-k) / F_k) s^(7-k) / D(s), so the current that
each output copy of OTA k carries rises towards the cut-off for the inner OTAs, and
it depends on that OTA's own feedback weight only. With the coefficients of D(s) and
N(s) = s^2 - 1 from the same section of the reference and unit feedback weights, the
model gives tau_1 to tau_7 = 0.19106, 0.26568, 0.42897, 0.60015,
0.91002, 1.47244 and 3.17616, beta_5 = +0.213826, beta_7 = -1 and a group-delay
ripple of 0.47% up to the cut-off. The cut-off fc is the -3 dB point of the
boost-off response, 1.00003 rad/s in the normalised model.

So far the project contains the synthesis (``fosic synth``), the normalised
model, the ideal netlist and the measurement functions of the benches (design note
*Synthesis and the normalised model*), which cover findings 5, 6, 8 and 9 at the
level of the model. It also contains the gm/ID tables and the sizing of the unit OTA from them, which cover
findings 1, 2 and 7 at the cell level, and the unit OTA's schematic and layout writers, the
OTA's DRC, LVS and extraction in signoff, and the OTA's characterisation bench,
whose ``ota_`` rows signoff runs on the extracted cell at every corner. Those rows
cover findings 1, 2 and 7 at the cell level. None of the filter-level tests or rows
that cover the findings below is built yet. Each row names the check that will
cover it and the row of the pending list in signoff that stands for it until then.
The figures quoted for the ``ota_`` rows, the sizing and the budget come from the
runs that the design notes *Unit OTA*, *gm/ID tables and the sizing of the unit OTA*
and *Budget of the filter* name, each on its git commit.

Findings of the design review
-----------------------------

The design review of the architecture found ten faults in the first version of the
plan. No limit of the specification was eased to answer them. Severity is high when
a row of the specification or the sign-off flow would fail without the fix, and
medium when the fault measures at the wrong point or leaves a check unable to fail.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 15 22 22

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run, and its state
   * - 1
     - One MR cannot reach both ends of the tuning range.
     - At ss_hot, 150 kHz needs a source-gate voltage of 1.86 V on the MR, while
       only 1.28 V of overdrive is available. At ff_cold, 60 kHz leaves 0.13 V of
       overdrive. An MR long enough for THD under 1% at ff_cold (0.67/10 um or
       longer) cannot reach 150 kHz at ss_hot even with its gate at 0 V. The
       first plan also miscounted its range factor (2.5 x 1.47 x 1.22 is 4.5,
       not 5.1).
     - High. fc_low_khz and fc_high_khz cannot both pass.
     - The MR is split into segments that the coarse code ``cs<1:0>`` selects.
       ``fosic size`` checks both ends at every corner and names the rows that
       fail.
     - Rows fc_low_khz, fc_high_khz and uncovered_points of the tune bench, and a
       sizing test of both ends. The segments and ``cs<1:0>`` are drawn in the
       unit OTA. ``fosic size`` chooses the MR length for both ends at ss_hot
       and ff_cold from the gm/ID tables and reports the factor by which each
       holds, and ``tests/test_sizing.py`` holds both ends and a case just past
       each limit. At the cell level, rows ota_gm_min_us (at most 1.08 uS) and
       ota_gm_max_us (at least 3.3 uS) of the OTA bench take the lowest and the
       highest Gm over every code and the follower range at every corner on the
       extracted cell, and both are met with the sized OTA (0.917 uS at ff_cold,
       3.66 uS at ss_hot). The budget's tuning line follows both ends through
       the bias cell's replica servo at every corner, each code's band and
       the overlap of neighbouring codes, with the replica's errors (finding
       19). It does not hold. Without the errors, 60 kHz is reached at four
       corners (54.2 to 57.8 kHz) but not at ff_cold (62.9 kHz), and with them
       at none (61.2 to 72.1 kHz). The codes do not tile the band either,
       since with the errors code 0 ends at 71 to 80 kHz and code 1 starts at
       106 to 132 kHz (pending ``fosic:budget:tuning``). Even without a
       servo the extracted OTA misses the tuning rows at the crossings of
       supply and temperature, as no one capacitor gives 60 kHz at 3.0 V,
       -40 C and 150 kHz at 3.6 V, 125 C (pending ``fosic:crossings``).
       The filter rows are not built yet (pending ``flf7:spec:fc_low_khz``,
       ``flf7:spec:fc_high_khz``, ``flf7:spec:uncovered_points``).
   * - 2
     - THD is above 1% at the tuning ends at the first full scale.
     - With a peak signal of half the branch current, a degenerated pair gives
       1.09% at ss_hot and 150 kHz and 10.8% at ff_cold and 60 kHz, before any
       mirror distortion.
     - High. thd_pct fails by a factor of ten at ff_cold.
     - The budget sets the full scale (a modulation of about 0.35), and the
       segments keep the MR overdrive healthy at both ends.
     - Row thd_pct at 60 and 150 kHz at every corner, and thd_mc_pct. Not built
       yet (pending ``flf7:spec:thd_pct``, ``flf7:spec:thd_mc_pct``). At the
       cell level, row ota_thd_pct of the OTA bench drives the output pair to a
       modulation of 0.35 at 10 kHz at both tuning ends at every corner. The top
       end gives 0.44% to 0.56%; the low end, at the 5 nA follower floor of the
       sized OTA, gives 0.91% to 4.23% (4.5% to 8.1% with the first hand sizes
       at 1 nA), so the row is not met (pending ``flf7:spec:ota_thd_pct``).
       ``fosic size`` estimates the THD at both ends at every corner; the
       estimate holds at the top end and reads the low end low, because it does
       not see the followers' speed (design note *gm/ID tables and the sizing of
       the unit OTA*).
   * - 3
     - The noise budget left out most sources.
     - Nodes 2 to 7 and the direct output copies add noise, and the total is 5.3
       times OTA 7's alone at 100 kHz. Integrated to 1 MHz, the dynamic range is
       42 to 45 dB at 125 C and 150 kHz, not the 47 to 50 dB first planned.
     - High. dr_db sits at or below its 45 dB limit.
     - Every source is summed through its own transfer with boost on. Noise is
       integrated from 1 Hz to fc and checked at 125 C and 150 kHz.
     - Row dr_db, and a pytest of the noise sum against an ngspice noise run of
       the ideal netlist. The budget of ``fosic size`` sums the shared and own
       noise of every OTA copy through its own transfer with boost on, from
       1 Hz to fc, with the OTA's noise from ngspice runs at every corner;
       ``tests/test_model_noise.py`` holds the sum to the ideal netlist's noise
       within 5%, and ``fosic budget`` checks it again for the chosen weights.
       The dynamic range line does not hold: 27.2 dB at ff_cold and 150 kHz
       against 45 dB (pending ``fosic:budget:dynamic_range``; design note
       *Budget of the filter*). The row is not built yet (pending
       ``flf7:spec:dr_db``).
   * - 4
     - The supply limit cannot pay for the fixes.
     - Eight OTAs of eight branches cost 64 I_b + 17.8 uA, so the branch current
       I_b can be at most 0.66 uA within 60 uA.
     - High. The specification's 60 uA bounds every other fix.
     - One closed budget in ``fosic size``, with feedback weights free to lower
       noise and current.
     - Row idd_ua and the budget report of ``fosic size``. The supply line of
       the budget counts every branch, follower and output unit at the top
       tuning current, with allowances for the cells not built yet, and the
       weight search keeps it within 54 uA (54.0 uA with the chosen weights,
       49 uA with unit weights; ``tests/test_budget.py`` holds it to a hand
       sum). The row is not built yet (pending ``flf7:spec:idd_ua``).
   * - 5
     - Group-delay ripple fails under ordinary mismatch.
     - A 1% error on OTA 5's feedback copy gives 4.1% to 4.6% ripple. At 0.5%
       sigma per copy one draw in five is above 5%, so 8 samples almost never
       all pass. A 0.3/10 um NMOS follower with 4 mV sigma gives 2.6% to 3.5%
       per OTA on its own.
     - High. The mismatch rows would fail on most runs.
     - A matching budget of 0.3% sigma per copy from the sensitivities. Both
       copies are fed by both pairs, the MR and followers are sized by area, and
       the mirrors are degenerated by triode MOS devices.
     - Rows gd_ripple_mc_pct and gd_ripple_mc_cold_pct (ff_cold, 60 kHz), and a
       pytest of the sensitivities. The shared copies and the degenerated
       mirrors are drawn in the unit OTA. The normalised model has a gain on
       every output copy, and ``tests/test_model.py`` gives 4.108% with OTA 5's
       feedback copy 1% high. The same copy 1% low gives 5.16%, above the
       review's range, and stays in as a listed miss. The budget's matching
       line takes the ripple's sensitivity to every copy and Gm from the model
       (``tests/test_tuning.py`` holds it to perturbed runs, and the
       root-sum-square spread to a Monte Carlo of the model within 1.5%), and
       each copy's one-sigma error from the kit's mismatch parameters
       (``tests/test_mismatch.py`` holds a pair's current error to an ngspice
       Monte Carlo). The sized OTA's mirror units, with the first OTA's drop
       of 0.07 V, give 2.1% to 2.8% each and 1.3% to 1.7% per copy, and the
       three-sigma ripple comes out at 32.2% at tt and 100 kHz and 42.3% at
       ff_cold and 60 kHz, against 5% (pending ``fosic:budget:matching``). With
       0.3% per copy, the plan's figure, the same estimate gives 8.1%. The rows
       are not built yet (pending ``flf7:spec:gd_ripple_mc_pct``,
       ``flf7:spec:gd_ripple_mc_cold_pct``).
   * - 6
     - The mirrors' excess phase uses up the ripple budget.
     - A mirror node of about 80 fF at 2.25 uS has its pole at 4.5 MHz, which is
       30 fc at 150 kHz and gives 3.1% ripple by itself. Plain mirrors matched to
       0.3% at 0.5 uA put the pole near 1 MHz.
     - High. Plain mirrors cannot meet finding 5 and this one together.
     - Mirrors degenerated by triode MOS devices, so small mirror devices keep
       the pole high while the degeneration sets the matching. The budget asks
       for an equivalent excess pole of at least 40 fc at ss_hot, and the
       capacitor fit removes the rest at tt.
     - Row gd_ripple_pct at 150 kHz and ss_hot, and a pytest of ripple against
       excess pole. The pytest is built: with one excess pole per OTA the
       normalised model gives 3.08% at 30 fc and 2.00% at 40 fc with the boost
       off (``tests/test_model.py``), and the ripple falls as the pole rises.
       At the cell level, row ota_pole_mhz of the OTA bench measures the pole
       (not met, pending ``flf7:spec:ota_pole_mhz``). The budget's excess-phase
       line takes the pole from the noise runs on the OTA's schematic, 7.77 MHz
       at ss_hot and 150 kHz against 6 MHz, with 1.43% ripple in the model, and
       holds, while the extracted cell gives 2.07 MHz. The filter row is not
       built yet (pending ``flf7:spec:gd_ripple_pct``).
   * - 7
     - The tuning current would have to span about five decades.
     - The 1/10 um MR needs a 0.3/10 um follower at 0.02 nA at ff_cold and 0.96 uA
       at ss_hot. Eight followers take 7.7 uA at the top, and at 20 pA the MR
       gate node settles at 2.5 ms per volt.
     - High. The followers cannot be both within the supply and fast enough.
     - A replica servo in the bias cell makes Gm proportional to ``itune``. The
       segments keep the follower current within two decades and above 1 nA.
     - The bias cell bench (tuning law, settling after a step) and the power-up
       bench. Not built yet (pending ``fosic:cell:bias``). At the cell level, the
       design reader holds the follower range of the design file to at most two
       decades and no lower end below 1 nA (pytest of the design reader), and the
       OTA bench measures every ``ota_`` row at both ends of that range. The OTA
       bench showed that 1 nA is too slow for the low end's THD and phase at
       10 kHz and 1.5 MHz, so the sized OTA uses 5 nA to 500 nA. ``fosic size``
       reports the follower current that reaches each end's Gm at every corner
       (11.5 nA to 249 nA for 3.3 uS at code 3, 14.7 nA to 142 nA for 1.08 uS at
       code 0), all inside that range. The low end is still too slow for the THD
       and phase rows (pending ``flf7:spec:ota_thd_pct`` and
       ``flf7:spec:ota_pole_mhz``). The budget's tuning line shows what the
       servo costs. It holds Gm to ``itune`` at every corner, so the corners'
       spread of Gm at a fixed follower current falls on the follower current.
       For the declared ``itune`` range of 0.35 to 0.49 uA the followers run at
       6.1 to 53 nA at ff_cold and 100 to 480 nA at ss_hot, and the replica's
       errors push them out of the 5 to 500 nA range at both ends (pending
       ``fosic:budget:tuning``).
   * - 8
     - The bench tuned on the boosted response.
     - With boost on, the response peaks at 1.32 fc and falls to -3 dB only at
       2.33 fc. A target of 100 kHz lands at 43 kHz, and 60 kHz falls out of
       range.
     - Medium. Every tuned row would be taken at the wrong cut-off, and the fix
       lies in the bench alone.
     - Bisection always runs with boost off, and the boost-on runs reuse that
       tuning.
     - A pytest on a synthetic boosted response, and the filter bench. The
       pytest is built (``tests/test_measure.py``): the cut-off function refuses
       the boosted reference, which a plain search would read at 2.326 fc, and
       the bisection tunes a synthetic filter family on its boost-off runs. The
       filter bench is not built yet (pending
       ``flf7:spec:gd_ripple_boost_pct``, the row taken at the tuning found with
       boost off).
   * - 9
     - The planted fault could move the cut-off up.
     - Narrowing an MR in OTA 3 raises fc 1.73 times with 7 to 9 dB of peaking.
       OTA 5's feedback copy at 0.7 raises it 1.22 times. In both cases
       fc_high_khz still passes and the fault goes unseen.
     - Medium. The fault check could not fail, although the circuit is not
       affected.
     - The patch narrows MR1 of OTA 7, where the cut-off falls whichever copy is
       hit.
     - A pytest on the normalised model, and a ``[[fault]]`` with
       ``fails = "spec:fc_high_khz"``. The pytest is built
       (``tests/test_model.py``): halving OTA 7's Gm takes the boost-off cut-off
       to 0.217 fc. The model does not reproduce a rise for OTA 3 as the
       benches read the cut-off. At 0.8 of its Gm, past its stability edge, the
       response peaks 8.7 dB near 1.60 fc and its last -3 dB point is at 1.73
       fc, but its first one falls to 0.905 fc. That case stays in as a listed
       miss. The fault is not written yet (pending
       ``fosic:fault:missized_degeneration``).
   * - 10
     - The parasitic second pass is not rebuilt on a clean checkout.
     - CI has no extracted netlist, so it sizes without parasitics, while the
       committed schematics came from the corrected pass. ``[[rebuilt]]`` then
       fails on every landing.
     - High. No landing could pass CI.
     - The node capacitances are committed as a generated source, and
       ``fosic parasitics --check`` fails when a node drifts by more than 2% of
       its C_k.
     - The parasitic check in CI. Not built yet (pending ``fosic:parasitics``).
       The ``[[rebuilt]]`` entries already hold the OTA's committed schematic and
       symbol, which need no parasitic pass.

Two observations of the same review went into the plan without a failing row.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Observation
     - What the plan does
     - State
   * - The NMOS follower's threshold does not cancel the MR's. VTn at the
       follower's source bias minus abs(VTp) is 0.17 V to 0.28 V over the corners.
     - The bias cell sets the follower current through the replica servo, so the
       unit Gm follows ``itune`` whatever the threshold difference.
     - Not checked yet. The bias cell bench will show it (pending
       ``fosic:cell:bias``).
   * - A degenerated pair has no common source, so the reference's shared well
       tie does not apply.
     - Each input device gets its own n-well tied to its own source, which
       removes the body effect.
     - Built. Each input device of the unit OTA sits in its own n-well tied to
       its own source.

The review did not analyse the CMFB loop, because the plan gave no topology at the
time. Its phase margin at every corner is a row of the CMFB cell's own bench
(pending ``fosic:cell:cmfb``).

Cases from the second review
----------------------------

A second review of the plan brought five cases, worked by hand from the
plan and the specification. We checked each on the normalised model above with
``python3 doc/review_cases.py``, which prints every figure in the table below. Four
cases hold as stated. Case 2 holds for its stability edge, and the model also shows
an overload that leaves the filter oscillating, but at a lower frequency than the
case gives.

In case 1, the ratio of OTA k is abs(Gm V_k / I_in) with unit Gm and unit feedback
weights. It is the differential current of each output copy of OTA k per unit of
differential input current. The modulation is that ratio times the full-scale
modulation of 0.35, and the class-A OTA clips above 1. In case 2, the OTAs are
limited at their branch current (1/0.35 times the full-scale input) and each node is
clamped at a stated multiple of that limit, which stands for how far the node can
swing past the OTA's linear input range.

.. list-table::
   :header-rows: 1
   :widths: 6 50 22 22

   * - Case
     - Figure
     - The case's value
     - Computed
   * - 1
     - Ratio of OTA 5 at fc
     - 3.3
     - 3.307
   * - 1
     - Modulation of OTA 5 at fc
     - 1.16
     - 1.157
   * - 1
     - Ratio of OTA 4 at 1.5 fc
     - 6.4
     - 6.437
   * - 1
     - Modulation of OTA 4 at 1.5 fc
     - 2.25
     - 2.253
   * - 1
     - Ratios at 1.5 fc of OTAs 2, 3 and 5
     - (not given)
     - 3.729, 5.795, 4.715
   * - 1
     - Largest ratio of any OTA at 10 kHz (0.1 fc)
     - about 1
     - 0.996 (OTA 7)
   * - 1
     - Full scale given up to keep every OTA at 0.35 up to fc, and up to 1.5 fc
     - 10 dB
     - 10.4 dB, 16.2 dB
   * - 2
     - Gm of OTA 4 at which poles reach the jw axis
     - 0.73
     - 0.7300
   * - 2
     - Frequency of those poles
     - 1.15 fc
     - 1.148 fc
   * - 2
     - Gm of OTA 3, and of OTA 2, at which poles reach the jw axis
     - (not given)
     - 0.8245 (1.634 fc), 0.8317 (2.103 fc)
   * - 2
     - Gain of a hard limiter driven to 1.6 times its limit
     - 0.73
     - 0.740 (0.730 at 1.63 times)
   * - 2
     - State over the last 32 of 64 cut-off periods after 20 cycles of full
       scale at 1.5 fc, nodes clamped at 2, 3 and 5 times the limit
     - oscillation near 0.97 fc persists
     - decayed, oscillating at 0.41 fc, oscillating at 0.28 fc
   * - 3
     - beta_5 from coefficient matching
     - F_5 a_2 / b_2
     - F_5 a_2 / b_2
   * - 3
     - Gain at fc with F_5 = 1 and beta_5 = a_2 / b_2
     - +3.0 dB
     - +3.01 dB
   * - 3
     - Gain at fc with F_5 = 0.7 and beta_5 = a_2 / b_2
     - +4.7 dB
     - +4.70 dB
   * - 3
     - Gain at fc with F_5 = 0.7 and beta_5 = F_5 a_2 / b_2
     - (not given)
     - +3.01 dB
   * - 3
     - Group-delay ripple up to fc in all three settings
     - unchanged
     - 0.47%
   * - 4
     - Gm factor V / (V + Vos) for V = 30 mV and Vos = 3 mV
     - 9% low
     - 0.9091 (9.1% low)
   * - 4
     - Top of the tuning range that just reached 150 kHz
     - 136 kHz
     - 136.4 kHz
   * - 4
     - Bottom of the tuning range that just reached 60 kHz, with Vos = -3 mV
     - (not given)
     - 66.7 kHz
   * - 4
     - Ends the design must reach to keep 60 and 150 kHz with 3 mV of offset
     - (not given)
     - 54.0 kHz and 165.0 kHz

.. list-table::
   :header-rows: 1
   :widths: 3 22 30 28 17

   * - No.
     - Case
     - Did it hold?
     - Rule for the part not built yet
     - State
   * - 1
     - Near the cut-off the inner OTAs carry several times the input current, so
       a full-scale tone at fc or an interferer at 1.5 fc clips them. THD is only
       measured at 10 kHz, where no OTA carries more than the input.
     - Held. At fc OTA 5 carries 3.307 times the input (modulation 1.157) and OTA
       4 carries 3.010. At 1.5 fc OTA 4 carries 6.437 times (modulation 2.253),
       and OTAs 2, 3 and 5 also exceed 1/0.35. Keeping every OTA at 0.35 up to fc
       costs 10.4 dB of full scale.
     - Full scale and feedback weights are set from the largest modulation of any
       OTA over the passband and a stated interferer band, and the dynamic range
       is recomputed with them. Raising F_k divides OTA k's swing by F_k, but
       its feedback copy still carries the same current, so that copy's branch
       current must grow by F_k. A two-tone bench near the cut-off checks the
       result.
     - The budget sets the declared full scale from the largest modulation of
       any OTA from DC to fc and reports each OTA's modulation at 1.5 fc
       (``tests/test_budget.py`` holds OTA 5's 1.157 with unit weights). The
       weight search uses ratios of unit devices, and each weight's units
       count in the supply and the capacitors. The two-tone bench is not built
       yet (pending ``fosic:review:passband_modulation``).
   * - 2
     - Clipping lowers an OTA's effective Gm, and at 0.73 of nominal Gm in OTA 4
       the loop reaches the jw axis. An overload could then leave the filter
       oscillating after the input stops.
     - Held for the stability edge (0.7300 at 1.148 fc) and the limiter gain (0.740 at
       1.6 times). OTAs 3 and 2 reach the edge with less loss of Gm, at 0.8245 and
       0.8317 of nominal. In the model, a full-scale burst at 1.5 fc leaves a lasting
       oscillation when the nodes can swing to 3 or 5 times the OTA's limit, and the
       filter recovers at 2 times. The case's figure of 0.97 fc is not reproduced. The
       model oscillates at 0.41 fc and 0.28 fc, with the nodes swinging between their
       clamps.
     - An overload-recovery transient at every corner: bursts at and above full
       scale near and above fc, then zero input, after which the output must
       settle to its quiescent value. Weights or node limiting are chosen so that
       the oscillation always dies out.
     - The normalised model with hard-limited OTAs, a detector at a modulation
       of 0.85 and a reset holds every burst and random start state
       (``tests/test_recovery.py``, finding 16 below). The overload-recovery
       transient of the circuit is not built yet (pending
       ``fosic:review:overload_recovery``).
   * - 3
     - The output weight in the plan leaves out the feedback weight. With a free
       F_5 the boost comes out wrong, and neither the boost row (a minimum only)
       nor the ideal-response test (built from the same beta) would notice.
     - Held. Coefficient matching gives beta_5 = F_5 a_2 / b_2. With F_5 = 0.7
       and beta_5 = a_2 / b_2 the gain at fc is +4.70 dB, against +3.01 dB with
       the correct weight. The group delay does not change (0.47% ripple in every
       setting).
     - beta_k = F_k a_(n-k) / b_(n-k), with the scaler's mirror ratio derived
       from beta_5 rather than fixed at 3:14. The ideal response is compared with
       the original N(s)/D(s), including a case with a non-unit weight.
     - Coefficient matching with beta_k = F_k a_(n-k) / b_(n-k) is built
       (``fosic synth``), and ``tests/test_ideal.py`` holds the ideal response
       with F = 1, 1, 1.5, 2.5, 2.5, 2, 1 to the design file's N(s)/D(s) and
       shows that beta_5 = a_2 / b_2 with F_5 = 0.7 gives +4.70 dB at fc. The
       scaler's ratio is not derived from beta_5 yet, because the boost mirror
       is not built (pending ``fosic:review:output_weight_feedback``).
   * - 4
     - The replica's offset scales every OTA's Gm by V/(V + Vos). No tuning row
       runs with mismatch at the top of the range, and no budget line holds a
       margin at the ends.
     - Held. 3 mV on 30 mV gives 0.9091, so a range that just reached 150 kHz
       stops at 136.4 kHz. An offset of the other sign lifts a range that just
       reached 60 kHz to 66.7 kHz. Only the lower end is tuned under mismatch,
       by gd_ripple_mc_cold_pct at ff_cold and 60 kHz.
     - The replica's three-sigma offset and mirror error go into the tuning
       budget. V, the declared ``itune`` range and the MR segments are sized so
       that 60 and 150 kHz are still reached, which with 3 mV means reaching 54
       and 165 kHz without offset.
     - The budget's tuning line counts the replica's three-sigma offset and
       current errors at both ends of the declared ``itune`` range at every
       corner, from the kit's mismatch parameters and the replica of the design
       file (two unit pairs, V = 50 mV, a 2/40 um NMOS mirror): 9.8% to 13.3%.
       With them no corner reaches 60 kHz (61.2 to 72.1 kHz). The line does
       not hold, and the bias cell and its bench with mismatch samples are not
       built yet (pending ``fosic:budget:tuning``,
       ``fosic:review:replica_offset``).
   * - 5
     - The plan does not say whether the servo's replica follows the coarse code,
       and the two readings give different tuning laws.
     - Held. The plan (Fosic architecture, section Unit OTA) says that the servo makes
       Gm proportional to ``itune`` and that the code keeps the follower current
       within two decades. That reads as a replica that follows ``cs``, since a fixed
       replica sets the follower current from ``itune`` alone. The bias cell (section
       Bias and tuning) takes only ``iref`` and ``itune``, and the tuning rows and the
       overlap budget give each code its own range, which needs a fixed replica. If
       the replica followed ``cs``, idd_ua, which is taken at the highest code, would
       see the lowest follower current. The unit OTA as built takes ``vtune`` and
       ``cs<1:0>`` as separate ports, so it suits either reading.
     - The replica keeps a fixed number of segments whatever ``cs`` is, so the
       cut-off depends on code and ``itune`` and the follower current on
       ``itune`` alone. The datasheet gives the code for each cut-off, and the
       bias cell bench shows the same follower current at every code.
     - The design file declares the replica's fixed segments (two) and the
       band of cut-offs of each code, and the tuning line sets the follower
       current from ``itune`` alone and each code's cut-off from it. The bias
       cell is not built yet (pending ``fosic:review:replica_segments``).

Findings of the review of the changed plan
------------------------------------------

The review of the plan as changed for the cases above reported findings 16 to 20.
Finding 16 is covered in the normalised model, and findings 17 to 19 by lines of
the budget (design note *Budget of the filter*). The figures of those lines come
from ``fosic size`` on git commit b1e9265. The filter bench rows of finding 20
are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 3 20 30 22 25

   * - No.
     - Fault
     - Failing case
     - Fix in the plan
     - Test or run, and its state
   * - 16
     - Weights that raise the full scale leave the filter in a limit cycle,
       whatever a clamp does.
     - With F = 1, 1, 1.5, 2.5, 2.5, 2, 1 a burst of four times full scale at
       fc leaves the OTAs clipping.
     - Active recovery: each OTA detects its overload and a reset zeroes every
       node for a fixed time. Weights are chosen for dynamic range and supply.
     - ``tests/test_recovery.py``: with those weights and the reset, bursts of
       four times full scale at fc and 1.5 fc and 20 random start states
       (fixed seed) decay within 20 cut-off periods; without the reset the
       burst at fc leaves an oscillation (0.595 fc with the nodes bounded at
       twice the linear range, 0.416 fc at three times, 0.267 fc at five). The
       budget reports each OTA's stability edge for the chosen weights. The
       random start states all trip the detector at once, so they show the
       reset but not how close a state below the threshold comes to locking.
       The recovery cell is not built yet (pending ``fosic:cell:recovery``).
   * - 17
     - A fixed clamp cannot follow the linear range over tuning.
     - Ib/Gm is 0.38 V at 60 kHz and 0.15 V at 150 kHz at tt (3.06:1 with the
       MIM corners). A knee at twice the linear range at 60 kHz is five times
       it at 150 kHz, and a knee at 0.30 V leaks about 4 nA, 2.4% of the 175 nA
       signal at 60 kHz, against 0.1%.
     - The node limiter is dropped. The detector's threshold is a fraction of
       each OTA's own branch current, so it follows the tuning and the corners.
     - The budget's recovery-threshold line. At the low setting the pair's
       describing-function Gm expands to about 1.3 before it clips, and OTA 4's
       upper stability edge (1.175) is reached at a modulation of 0.550 at
       ss_hot, so a threshold of 0.85 would fail (0.648 on git commit b1e9265).
       The design file's threshold is now 0.45, above the full scale's
       largest modulation up to fc (0.185) and at 1.5 fc (0.360) and below
       0.550, and the lower edge with the highest factor (OTA 2 at 0.832) is
       reached only above 0.889. The off reset switch leaks 1.45 fA at ss_hot,
       1e-5 of its allowance of 0.1% of a node's signal current.
       ``tests/test_threshold.py`` holds the describing function to a hand
       figure at small signal and to a hard limiter past the clip. The
       overload-recovery rows at 60 and 150 kHz and the recovery cell are not
       built yet (pending ``fosic:review:overload_recovery``,
       ``fosic:cell:recovery``).
   * - 18
     - vcm = 1.5 V leaves no headroom at 3.0 V, and the CMFB at node 1 is sized
       for too few outputs.
     - At ss_hot the tail source has 30 mV of margin and the PMOS output source
       is in triode (464 against 498 nA), so the tail enters triode on every
       full-scale peak. Node 1 takes 11.5 units of feedback current with the
       weights of finding 16, not eight outputs.
     - vcm is chosen by the headroom budget (about 1.3 V) with vcp re-centred.
       The CMFB range is sized from the sum of the feedback units.
     - The headroom line tries vcm from 1.2 V to 1.5 V and vcp from 1.9 V to
       2.4 V below vdd and chooses the pair whose tightest devices have the
       most margin. The design file and the OTA bench now use vcm 1.5 V and vcp
       2.4 V below vdd, which lifts the PMOS output sources from 0.007 V to
       0.15 V. The follower sink at 500 nA stays out of saturation at ss_hot
       (-0.083 V at vcm 1.5 V, worse at lower vcm), and at vcm 1.5 V the tails
       and the output cascodes are 30 mV out of it as well (pending
       ``fosic:budget:headroom``;
       ``tests/test_headroom.py`` holds the margins to the OTA note's operating
       point). The common-mode line sums the imbalance of every unit output
       pair on each node, at rest from the headroom runs and at three sigma
       from the kit's mismatch parameters. Node 1 takes nine pairs with the
       chosen weights (eight feedback units and the input) and needs 67.4 nA
       at ff_cold, so each CMFB's declared 150 nA a side gives 2.2 times it
       and the line holds. The CMFB cell and its bench are not built yet
       (pending ``fosic:cell:cmfb``), and thd_pct at ss_hot waits for the
       filter bench.
   * - 19
     - The replica margin covers its offset but not its current errors.
     - At V = 30 mV the replica's differential signal at the 60 kHz end is 79
       nA, so tail and mirror errors of 0.3% per copy add 11% at three sigma.
       With the offset, the 54 kHz end moves to 63 kHz and the 165 kHz end
       falls to about 148 kHz.
     - The tuning budget counts both terms, and V, the replica devices and the
       ``itune`` range are sized for them.
     - The budget's tuning line counts the offset of the replica's input
       pairs over V, its tails' and mirror's current errors over its signal
       current, and the error of the copy of ``itune``, from the kit's mismatch
       parameters: 9.8% to 13.3% at three sigma with V = 50 mV, two unit pairs
       and a 2/40 um mirror. ``tests/test_tuning.py`` holds each term to a hand
       figure and the sense in which each end moves. The ends are not reached
       with them (finding 1), and the bias cell bench with mismatch samples is
       not built yet (pending ``fosic:budget:tuning``, ``fosic:cell:bias``).
   * - 20
     - The two-tone row could not see a full scale declared too high.
     - The inner nodes peak at fc. With tones at 0.8 fc and 0.9 fc at half
       full scale each, OTA 5 reaches only 0.80 of its limit, so a full scale
       1.9 dB too high passes, and at full scale each tone clips everything.
     - A single tone at fc at full scale, whose gain must stay within 0.1 dB of
       the small-signal gain, and two tones at 0.95 fc and fc at half full
       scale each, whose third-order products must stay 40 dB below a tone,
       both at 60 and 150 kHz.
     - Project rows of the filter bench at 60 and 150 kHz. Not built yet
       (pending ``fosic:review:full_scale_tones``). The budget already sets
       the full scale from every OTA's peak modulation up to fc.

Findings of the review of the resize plan
-----------------------------------------

The review of the plan as changed to resize the OTA by a search on lines that read
ngspice reported findings 21 to 25. Finding 25 is covered by the budget's decks and
the committed wiring of the OTA's layout (design note *Budget of the filter*, on git
commit 1970aa8). Findings 21 to 24 belong to the tuning by code and the search,
which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 3 20 30 22 25

   * - No.
     - Fault
     - Failing case
     - Fix in the plan
     - Test or run, and its state
   * - 25
     - The search would judge excess phase on the schematic while signoff
       judges the extracted cell.
     - The first OTA's pole was 7.77 MHz on the schematic and 2.07 MHz
       extracted (13.8 fc at 150 kHz), from the wiring of the input-drain
       nets.
     - The OTA's internal node capacitances from its extracted layout are
       committed as a generated file with a check, and every candidate's
       noise deck carries them.
     - ``designs/ota_parasitics.toml`` holds every internal net's wiring and
       every coupling of the extraction. Since git commit 9e95f8e ``fosic
       size`` draws and extracts the layout of every sizing that it judges,
       and every deck of its budget carries that layout's own network
       (``tests/test_budget.py``: two MR lengths give two MR gate wirings, and
       a missing or garbled extraction stops the runs with its reason). ``fosic parasitics --check`` in ``make check`` fails when
       a net or a pair moves by more than 10% or 10 fF. At ss_hot the annotated
       schematic's pole is 26.7 MHz at the low setting and 2.06 MHz at the top,
       against 27.8 MHz and 2.07 MHz extracted (``tests/test_parasitics.py``,
       within 20%). With the wiring the budget's excess-phase line fails
       (9.8% of ripple against 2%, pending ``fosic:budget:excess_phase``).

Findings of the review of the layout and phase plan
---------------------------------------------------

The review of the plan for the layout and the low setting's phase reported findings
26 to 30. Finding 26 was rerun in ngspice on the budget's own deck before it was
adopted. Its first fix, the off gates at vdd, is built, and the layout placed by a
floor plan of function groups brings the pair-source and input-drain nets within their
targets; findings 27, 28 and 30 belong to the tuning by code and the search.

.. list-table::
   :header-rows: 1
   :widths: 3 20 30 22 25

   * - No.
     - Fault
     - Failing case
     - Fix in the plan
     - Test or run, and its state
   * - 26
     - The low setting's lead comes from the pair sources, not from the
       followers.
     - At rest the MR carries no current, so its gate does not enter Gm. At
       tt, code 0 and 5 nA the off segments' gate nets, tied to the pair
       sources, hung 100 to 174 fF of wiring each on them: on the budget's
       noise deck with the extracted wiring Gm led by 19.4 degrees at 100 kHz
       and rose 9.9% (build of git commit 1337ed4).
     - The off segments' gates go to vdd; the pair-source nets are held short
       in the layout so that the sources' zero stays above about 33 fc; the
       follower floor comes from the THD row alone.
     - Built: the PMOS switch pulls an off gate to vdd (git commit 798bb79).
       ``tests/test_ota.py`` fails any switch that joins a gate net to a pair
       source, and ``tests/test_noise.py`` holds the reference build's lead
       at tt to 5.71 degrees within 1 degree (design note *Unit OTA*, Off
       segments gated to vdd, with every corner before and after). The
       budget's excess-phase line fell from 9.79% to 5.32%. With the rows
       filled by function and each internal net's trunk over its own devices
       (git commit 3904598) the pair-source nets carry 54 to 70 fF instead of
       117 to 174 fF, the lead at tt is 1.6 degrees and the line 3.67%. With
       the floor plan of function groups (git commits 0ae57eb and 7c6770d) they
       carry 21 to 26 fF, the lead at tt is 0.66 degrees, held by the same
       test, and the line 1.21%, which holds (design note *Budget of the
       filter*). The sources' own zero against 33 fc is not computed yet.
   * - 29
     - 30 fF on the input-drain nets leaves the mirror pole at or below 6 MHz
       at ss_hot.
     - The bare schematic gives 9.7 MHz and the extracted cell 2.07 MHz, so
       the node's own capacitance is near 50 fF; with 30 fF of wiring the pole
       is about 6.0 MHz, or 5.3 MHz if a third of it couples to the
       opposite-phase drain.
     - At most 15 fF on each input-drain net in the differential mode; the
       6 MHz pole at ss_hot a hard constraint of the search.
     - Reached on the reference: with the floor plan of function groups (git
       commits 0ae57eb and 7c6770d) the input-drain nets carry 14.2 to 14.6 fF,
       with no coupling between drains of opposite phase, against 48 to 64 fF
       on git commit 3904598 and 111 to 134 fF before
       (``designs/ota_parasitics.toml``; design note *Unit OTA*, Layout by
       function). The diode node at ss_hot holds 58 fF, 45 fF of it the
       devices' own (``benches/ota_char_probes/diode_node.sh``), and
       ``ota_pole_mhz`` is met at 6.20 MHz at ss_hot, set now by the low
       end's lead; its top end gives 7.66 MHz there. The search's constraint
       is not built.
