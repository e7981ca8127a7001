.. ----------------------------------------------------------------------
.. design_review.rst  review findings, fixes and covering tests
.. ----------------------------------------------------------------------

1 Design review of the plan
===========================

The plan (lazuli-therm architecture) went through one design review before design work began. The review
looked for failures in ordinary operation, in limits, errors and mode changes, and in budgets,
and each case was worked through with closed-form calculations and short ngspice runs on the kit's models. Its twelve
findings are listed in the design review of the plan, and the fix of each is now in the plan. No
requirement was eased. Hazards are numbered as in section 2.4 of the plan, and steps as in its
work order (section 6).

Steps 1 to 3 are built (generator package, device layer, guard rings, resistor, capacitor
and PMOS mirror arrays, the inverter-pair preamplifier and latch, the current-starved ring
stage, the logic gates with the D flip-flop, the geometry check and the primitives signoff
configuration), and so is step 4: the resistor study (``doc/resistor_study.rst``), the
lock-frequency derivation with its checks in ngspice, and the remedy for the swing of the PPF
nodes (``doc/tsense_design.rst``). Of step 5, the front end is built at schematic level: the
sizing code, the divider, drivers, comparator and PFD with their benches in
``signoff/tsense.toml`` (``doc/tsense_front.rst``). The loop blocks and the closed loop are not
built yet, so every other covering test below is named by the step that will add it.

The table below gives, for each finding, the failing case, the severity that the review
assigned, the fix in the design and the test or run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covering test and status
   * - 1
     - Driver resistance counted once
     - Each driver's Ro lies in the R path of one PPF node and in the C path of the other, and
       the period therefore moves by 2.24 ΔRo/R. With Ro = 70 Ω and R = 35 kΩ the drivers alone
       move the reading by 2.2 °C/V at tt and 2.8 °C/V at ss_hot between 1.08 V and 1.20 V,
       against the specification's 2 °C/V.
     - serious
     - R is raised to 60 kΩ. The supply budget is split per 120 mV segment with the 2.24 factor
       and the local temperature coefficient of the period, and ΔRo must stay below 5 Ω. The
       resistor pair of step 1 is drawn at this value (rsil, 60 kΩ).
     - Covered at step 4 for the filter. ``analysis/lock/derive.py`` (in ``make test``) derives
       the move of the drawn filter's period with the drivers' resistance: 1.97 ΔRo/R with the
       comparator's attenuator and 2.16 ΔRo/R without it, at tt (``doc/tsense_design.rst``,
       section 2.3), so ΔRo must stay below 3.7 Ω for each 120 mV step. ``tests/test_lock.py``
       holds the lumped filter's factor within 1 % of the plan's 2.24. At step 5 the
       ``drivers`` bench of ``signoff/tsense.toml`` holds each driver's Ro below 20 Ω and its
       change per 120 mV step within 3.2 Ω at the three CI corners, met on the schematic
       (-2.8 Ω at worst, ss_hot; Temperature sensor front end, section 3.1). The supply figure
       of the reading bench (steps 5 and 7) does not exist yet.
   * - 2
     - Comparator offset missing from the supply budget
     - An input offset Vos moves the period by 0.877 Vos/(a VDD). Its effect therefore changes
       with supply and is not removed by the trim. A worst sample of 6.6 mV gives 1.44 °C/V
       with the whole PPF swing at the comparator (a = 1) and 3.9 °C/V behind an attenuator
       with a = 0.37. The supply row had no Monte Carlo.
     - serious
     - Hazard 6. The input pair is sized for σVos near 1 mV, or the comparator is chopped. A
       locked row ``supply_sensitivity_mc`` holds the supply figure over 40 samples.
     - Added at step 7 (``reading.sens_c_per_v`` over 40 samples). Does not exist yet. Step 3
       sized the comparator's preamplifier (wn 2 µm, wp 4 µm, l 10 µm) for σVos of 0.647 mV
       on its schematic over 200 samples, and the row ``preamp_comparator_offset`` holds the
       extracted cell below 0.91 mV over 30 samples (0.505 mV in the primitives run of step 3).
       At step 5 the comparator is chopped, and the ``comparator_offset`` bench of
       ``signoff/tsense.toml`` refers each of 40 samples to the filter node against 10 mV. It is
       open: -31.6 mV at worst, because the preamplifier is capped at 6 µm² a side for speed
       (Temperature sensor front end, sections 2 and 4).
   * - 3
     - CI time far beyond 60 minutes
     - At about 1.8 CPU s per device for each simulated microsecond, one lock run of 260
       devices over 16.6 µs costs 26 to 128 CPU minutes, depending on the time step, where the
       plan allowed 3.3. The lock-time fault repeats six such runs.
     - serious
     - The CI budget is recast at 180 CPU minutes with a target for each run, measured at
       step 5 before layout. Each short bench form is compared once with its long form. Lock
       stops 30 cycles after settling or at cycle 201, the period finder uses one transient per
       temperature, and the geometry faults move to the primitives configuration.
     - Added at steps 5 and 7 (CPU minutes recorded with each bench), then the CI wall time of
       every landing. The geometry faults run in the primitives configuration since step 2.
       The rest does not exist yet.
   * - 4
     - Charge-pump offset follows VDD
     - V_B follows VDD, and so does the drain voltage of the DN sink. With plain sources DN/UP
       moves by 12 % from 1.08 V to 1.32 V, which shifts the period by 82 ps (1.6 °C/V at
       ff_cold). The open-loop period finder contains no CCO and would not see it.
     - serious
     - Hazard 5. The integral pump is cascoded with a replica-biased branch that keeps DN/UP
       within 1 % for V_B from 0.3 V to 0.9 V. The finder is compared with the closed loop at
       all three supplies.
     - Added at step 5 (charge-pump bench) and step 7 (finder-against-lock test). Does not
       exist yet.
   * - 5
     - Longer NMOS channels leak more in this kit
     - At ff, 85 °C and 1.32 V the kit's NMOS leaks 3.7 nA/µm at L = 0.13 µm and 25.7 nA/µm
       at L = 0.5 µm. With long channels for off devices, as first planned, 78 µm of off NMOS
       would use the whole 2 µA power-down budget.
     - serious
     - Hazard 7. Devices that are off in power-down are minimum-length or stacked NMOS,
       long-channel PMOS headers cut every VDD-to-VSS path, and the sizing code estimates the
       leakage.
     - Added at step 7 (``powerdown.pd_ua`` at -40 °C and 85 °C at every CI corner, with the
       current of each block printed). Does not exist yet. The gates of step 3 draw every NMOS
       at 0.13 µm, and the comparator's footer lies in series with its input pair.
   * - 6
     - Lock frequency without the resistor's own capacitance
     - With the kit's rsil and cap_cmim models a filter of 35 kΩ and 0.5 pF crossed at
       9.76 MHz, which is 11 % below 0.1898/RC, because the rsil model includes the
       resistor's capacitance.
     - moderate
     - The sympy derivation models each resistor as the segment ladder that respair draws, and
       the CCO range is recentred from its result.
     - Covered at step 4. ``analysis/lock/derive.py`` derives f_lock from the drawn filter
       (every segment with the model's own capacitance, the extraction's wiring, and the body
       coupling moved onto the segments' heads) and ``analysis/lock/check.py`` (both in
       ``make test``) holds an .ac run and a transient of ``ppf_lock_tb`` within 0.5 % of it on
       the extracted and the schematic view at tt and at both passive corners. The moves were
       0.0002 % (.ac) and 0.016 % (transient) at most, and the filter locks 28.7 % below
       0.1898/RC at tt (``doc/tsense_design.rst``, section 3). The CCO range is recentred in
       section 4 of that document.
   * - 7
     - A frequency reading cannot meet the residual row
     - With rsil's temperature coefficients and a two-point trim, a straight line fitted to
       frequency leaves 12.0 °C, while one fitted to period leaves 0.38 °C. The residual row
       allows ±1.0 °C.
     - serious
     - The reading is the period. The plan states this, and the datasheet must state it too.
     - Covered at step 4. ``tests/test_resistor_study.py`` (in ``make test``) feeds the
       study's trim arithmetic R(T) with 3100 ppm/K and 0.3 ppm/K² on its 26 temperatures and
       requires the closed-form residuals, -0.378 °C for the period and 12.0 °C for the
       frequency, within 0.02 °C. The resistor study measures the drawn rsil pair at -0.378 °C
       and 11.99 °C at each of res_typ, res_bcs and res_wcs (``doc/resistor_study.rst``,
       section 2).
   * - 8
     - Period finder cannot resolve its share
     - The finder's share of about 6 ps of period is 1.3 ps at the PFD, a change of V_B of
       about 6.5 µV per cycle, which is below ngspice's tolerance on that node.
     - moderate
     - The finder measures the edge gap at the PFD with .meas, and the cross-check with the
       lock bench is tightened to 0.01 %.
     - Added at step 7 (finder-against-lock test). Does not exist yet.
   * - 9
     - PPF nodes swing beyond the rails (found while planning)
     - In the locked state at 1.2 V each PPF node swings from -1.04 V to +2.24 V, beyond the
       kit's limit of 1.65 V on \|VGS\|.
     - serious
     - Hazard 1. No device terminal connects to a PPF node, and the remedy is chosen and
       derived in step 4.
     - Covered at step 4 for the filter. The comparator inputs sit behind a capacitive
       attenuator with a bias pair of rhigh (``doc/tsense_design.rst``, section 2), and
       ``analysis/lock/swing.py`` (in ``make test``) runs ``ppf_swing_tb`` at 1.32 V and the
       three CI corners and fails any MOS device past the kit's 1.6 V. Its devices stay at
       1.52 V or below with the step-3 preamplifier powered or unpowered throughout. With its
       window the preamplifier's own enable edges break the rating, which is listed in
       ``signoff/pending`` for the comparator of step 5. The bench over the whole lock
       transient comes with the closed loop.
   * - 10
     - Lock bench can report lock early
     - A run of fixed length that judges lock against the mean of its own last cycles takes a
       loop that is still settling as locked. For the one-eighth fault of a loop that locks in
       24 cycles (gain 0.03 per cycle, start error 60 %) it reports 194 cycles where the true
       figure is 211, and the fault is missed.
     - serious
     - The final frequency comes from the period finder at the same corner and supply, in the
       same run. A run that has not locked by cycle 200 prints 201, and nominal lock stays
       above 40 cycles at every corner.
     - Added at step 7 (lock-time fault at every CI corner, and a unit test of the lock
       arithmetic on a synthetic slow-settling period sequence). Does not exist yet.
   * - 11
     - Acquisition swing exceeds the locked swing
     - With C_INT starting at VDD the CCO runs at its floor. At half of f_lock and 1.32 V the
       PPF nodes reach -1.31 V and +2.63 V, past the -1.04 V and +2.24 V that the remedy for
       hazard 1 was first sized for.
     - moderate
     - The remedy is sized for -1.32 V to +2.64 V, and the terminal-voltage bench covers the
       whole lock transient from both C_INT rails at 1.32 V.
     - Covered at step 4 for the filter driven at half of f_lock (``analysis/lock/swing.py``):
       the PPF nodes reach -0.86 V and +2.18 V and the comparator inputs stay within 0.42 V to
       0.89 V at 1.32 V and the three CI corners. The attenuator is sized for the plan's
       -1.32 V to +2.64 V. The bench over the lock transient from both C_INT rails comes with
       the closed loop at step 5.
   * - 12
     - One lock run can exceed the bench time-out
     - At ss_hot a lock run lasts up to 260 cycles of 153 ns, which is 40 µs of the extracted
       sensor. At a 200 ps step the ring alone costs 16 CPU minutes and the whole sensor 0.5 to
       1.5 hours, past the 30 minutes that ``signoff`` allows one run.
     - serious
     - As for finding 3. The run also stops at cycle 201 when not locked, the lock bench uses
       capacitance-only extraction, and the bench's ``minutes`` setting is taken from the
       measured cost.
     - Added at step 5 (timed schematic lock run at ss_hot). Does not exist yet.

The review left one question open. The cost of closed-loop transistor-level verification
against the 60-minute CI is measured at step 5, before layout, and the plan changes there if
the measurement requires it.

2 Second review of the plan
===========================

A second review read the plan against the specification. Nothing was simulated, and both cases
below are hand calculations. Both concern parts that are not built yet, and both are listed in
``signoff/pending`` until those parts exist.

The table below gives each case and the rule that the part must meet when it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 14 36 28 18

   * - No.
     - Case
     - Failing case
     - Rule for the part
     - Status
   * - 1
     - Period finder nulls the edge gap, so pump leakage and mismatch never reach the reading
     - At ff, 85 °C and 1.32 V, off pump devices that leak a net 1 nA into C_INT against a pump
       current of 2 µA make the real loop settle with an edge gap of 0.05 % of T. This moves
       the period by 4.6 × 0.05 % = 0.23 % (about 0.9 °C), and about 0.5 °C of it remains near
       60 °C after the trim. A finder that searches for zero gap reports none of it, and pump
       mismatch over the 40 samples is lost in the same way. The finder-against-lock
       cross-check is a nominal check only and does not reach this case.
     - The period finder must hold V_B with a source, integrate that source's current over one
       settled period and find the frequency at which the net charge is zero, at every
       temperature, supply and sample, so that leakage and mismatch reach the reading. This
       replaces the zero-gap search adopted for finding 8 of the first review. The
       finder-against-lock comparison must also run at the leakiest hot corner.
     - Not built yet (period finder and reading bench, steps 5 and 7). Listed in
       ``signoff/pending``.
   * - 2
     - Relock bench sleeps for only 10 µs, so it cannot show that C_INT holds V_B between
       readings
     - A C_INT of about 4.5 pF (3000 µm²) with a net leakage of 1 nA at hot droops by 0.22 V
       per ms, which is only 2 mV in the bench's 10 µs, and relock passes. A user who sleeps
       10 ms between readings of 1 ms wakes with V_B near a rail and needs a full acquisition
       of up to 200 cycles. The sensor has no lock output, so a count that starts after a
       datasheet relock figure of 30 cycles includes cycles before lock.
     - The datasheet must state a maximum sleep time of realistic length. The droop of V_B
       over that time must be measured at the leakiest hot corner, and the relock bench must
       start from that drooped V_B and print the sleep time beside ``relock_cycles``.
     - Not built yet (relock bench, step 9). Listed in ``signoff/pending``.

3 Review of the period-finder and relock changes
================================================

The period-finder and relock rules of section 2 were read once more against the specification
and the whole plan. The cases below were worked by closed-form calculation and by three short
ngspice probes on the kit's models (a switched 2 µA pump, off-state current against voltage at
ff and 85 °C, and an ideal-filter model). The plan (sections 4.2, 4.3 and 4.8) now holds each
rule. All of them concern parts that are not built yet, and each is listed in
``signoff/pending`` until its part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 14 36 28 18

   * - No.
     - Case
     - Failing case
     - Rule for the part
     - Status
   * - 3
     - ngspice cannot resolve the net charge at its default tolerances
     - Four one-period windows that must agree gave 1219 to 1261 aC, and lengthening UP by
       1.72 ps read -115 to -131 aC where +7 aC was expected. The finder's share of 0.1 °C is
       265 to 390 ppm of the period, about 9 aC per period at 6.3 MHz and 2 µA.
     - The finder's deck sets reltol = 1e-5, abstol = 1e-15, chgtol = 1e-19 and vntol = 1e-8,
       and the finder fails when two consecutive settled periods differ by more than 1 aC. A
       finder test with a planted 1.7 ps UP extension must read within 1 aC of the
       closed-form figure.
     - Not built yet (period finder, steps 5 and 7). Listed in ``signoff/pending``.
   * - 4
     - An ideal V_B removes the closed loop's ripple and proportional kick
     - A 1 nA leak puts a 42 µV sawtooth on 4.5 pF at ff and 85 °C, which at a CCO gm/I of
       7 /V moves the loop 127 ppm from the finder's answer. The proportional path moves it by
       1730 ppm for each unit of proportional-to-CCO current ratio.
     - The finder-against-lock check at 100 ppm also runs at the leakiest corner and for the
       sample with the largest pump ratio. A behavioural CCO driven by the real C_INT is the
       fallback.
     - Not built yet (finder-against-lock test, step 7). Listed in ``signoff/pending``.
   * - 5
     - The closed-loop V_B is not known where the finder runs
     - At ff and 85 °C the off current of a 1 µm NMOS rises by 1.17 nA/V with V_B and that of a
       1 µm PMOS falls by 2.05 nA/V, so with 1 µm of each V_B must be right within 6.7 mV,
       while it moves about 60 mV from -40 °C to 85 °C.
     - The finder takes V_B at each temperature, supply and sample from a short
       transistor-level CCO run of the same sample, and the reading bench prints it beside the
       lock bench's at the same corner.
     - Not built yet (reading bench, steps 5 and 7). Listed in ``signoff/pending``.
   * - 6
     - One secant step is too few
     - The gap curve's curvature leaves 22 ppm from a start 1 % off, 80 ppm from 2 % and
       450 ppm from 5 %, and a model slope 10 % off leaves 1000 ppm.
     - The finder iterates until a transient at its answer shows less than 1 aC, fails after
       the fourth transient at one point, and prints its iteration count in every run. The
       reading runs are budgeted at 1.0 CPU minute each.
     - Not built yet (period finder, step 5). Listed in ``signoff/pending``.
   * - 7
     - Relock at constant temperature
     - The period moves 0.31 %/K, so 0.33 K of change during sleep already exceeds the 0.1 %
       lock window. Setting V_B on the whole net hides charge sharing with the disconnected
       line (13 mV for each 0.1 pF held at a rail).
     - The relock bench steps the temperature by the datasheet's largest allowed change during
       sleep, sets the charge on C_INT alone, and prints the step beside the figure.
     - Not built yet (relock bench, step 9). Listed in ``signoff/pending``.

4 Findings while building step 3
================================

The cases below were found while the preamplifier, ring stage and gate generators were built,
by their benches, by the random sizes of section 1.5 of the cell document and by sign-off runs
of sizes outside ``lib/``. Each is fixed in the generator, and the run that shows the fix is
named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 16 36 26 18

   * - No.
     - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - Flip-flop set by the release of its reset
     - The first flip-flop kept the master's NOR2 with R in the forward path. With R high and
       CK high the master stored the level that sets Q, so R falling while CK was still high
       made Q rise at once (1.19 V 0.3 ns after R fell, tt). A PFD resets while both clocks
       are high and would set again at once.
     - The master's inverter now runs forward and its NOR2 with R sits in the feedback, so R
       forces the stored node low.
     - Fixed. The release row of the gate bench gives 1 at every CI corner.
   * - 2
     - Kit fingers of w 0.16 µm against M1.b
     - The kit's generator draws an NMOS or PMOS finger of w 0.16 µm and l 0.3 µm or more with
       its gate contact's Metal1 0.14 µm below the contact columns. A lone finger fails M1.b,
       and so did a random ring stage of wp 0.16 µm and l 4.06 µm.
     - ``preamp`` and ``ringstage`` refuse that width at those lengths.
     - Fixed. Parameter tests in ``tests/unit``.
   * - 3
     - Narrow long mirrors
     - Below w 0.18 µm at l 0.3 µm or more the kit's PMOS finger ends at its n-well rather
       than at its gate contact, so ``mirror`` stopped on its own frame check, and below
       w 0.24 µm the mirror's gate strap lay less than 0.18 µm above the contact columns.
     - The finger frames follow the n-well, and ``mirror`` refuses w below 0.24 µm at l 0.3 µm
       or more.
     - Fixed. Mirrors at the edges of the rule passed DRC, LVS and extraction.
   * - 4
     - Interdigitated mirror off its centre
     - A 1:2:3:4:5:6 mirror of two-finger units placed D0 one group off the row's centre,
       because three devices wanted the middle place, and the geometry check failed it.
     - Devices with fewer groups are placed first, pairs of places are swapped toward the
       centre, and a size left more than one finger pitch off is refused.
     - Fixed. The size passes the geometry check, and ``tests/unit/netlist.test`` covers
       every row of two or three devices of 1 to 8 groups.
   * - 5
     - Cells without a ring could not stand alone
     - A resistor pair drawn with ``guard 0`` had no shape for its SUB port, and such a
       mirror had an n-well without a tie (LU.a).
     - A bare pair carries one ptap labelled SUB, and a bare mirror an ntap strip in its
       n-well tied to VDD.
     - Fixed. One bare size of each is in ``lib/``, and 18 more passed outside CI.
   * - 6
     - Ring stuck at one DC level
     - The first ring stage gave its always-on coupling gates the inverters' own w and l.
       Their gates see the whole supply while the inverters run from V(VS), so at a low
       current they held every node of a nine-stage ring at one level (0.283 V at 10 µA and
       tt on the schematic of the first CCO size), and extraction lowered every frequency
       about threefold through the side-by-side tracks of opposite phase.
     - The coupling gates have their own width and length (wc 0.15 µm, lc 2 µm to 3 µm), and
       the ring stage orders its tracks by phase.
     - Fixed. Every ring oscillates from 4 µA to its largest current at the three CI
       corners.
   * - 7
     - CCO short of the top of its range
     - The CCO size reaches 31.9 MHz at ff_cold at 23 µA on its extracted netlist, against
       41 MHz for 4 f_lock at the fast passive corner with 10 % margin, and 36.9 MHz before
       the margin.
     - Open for the CCO block of step 5 (less wiring, more current or a larger R).
     - Open in ``signoff/pending`` (``ringstage_cco_high_end``).
   * - 8
     - Comparator input capacitance
     - The comparator's preamplifier loads each input with 1.41 pF at its trip point at tt
       (1.23 pF to 1.56 pF over the CI corners), nearly three times the PPF's 0.5 pF, because
       an offset near 1 mV needs 120 µm² of gate for each input.
     - The comparator sits behind the attenuator of step 4, is chopped, and its preamplifier
       is 6 µm² a side at step 5. Its effect is measured as the shift of a locked period.
     - Superseded at step 5 by the ``comparator_load`` bench of ``signoff/tsense.toml``, whose
       rows stand open in ``signoff/pending`` with their figures.

5 Findings while building step 4
================================

The first case below was found by the resistor study, which measured the extracted PPF pair in
an .ac run of the filter, and the others while the remedy for the swing of the PPF nodes and
its benches were built. The run that shows each state is named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 16 36 26 18

   * - No.
     - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - Coupling between A and B in the PPF pair
     - Neighbouring rsil bodies couple by 6.3 fF to 6.5 fF, which a closed-form estimate from
       the layer figures of the SG13G2 Process Specification brackets. In the ABBA columns of the 50-segment pair A met
       B at 50 boundaries (313 fF), and A and B carry opposite phases in the filter, so the
       coupling lowered its -90° frequency by 19.9 % at tt. Magic extracts every body as a
       floating node, so the extracted netlist keeps none of this coupling, and its
       body-to-substrate capacitance repeats the model card's own.
     - ``respair`` takes a run of columns, and the PPF pair is drawn with 48 segments in
       groups of 8 A, 16 B and 8 A, so A meets B at 6 boundaries (39 fF). The move is 3.3 %
       and the coefficient of the period stays within 0.01 %.
     - Fixed for the pair (``doc/resistor_study.rst``, section 6). The extraction's floating
       bodies stay open in ``signoff/pending`` (``lazuli:case:extracted_body_coupling``).
       The lock-frequency derivation and the PPF benches of step 4 move the coupling onto
       the heads (``analysis/lock/attach.py``).
   * - 2
     - A reset switch as the attenuator's bias
     - Resetting the comparator inputs to mid-rail once a period, released at the falling
       edge of Q, leaves the switch's on-resistance in series with the coupling capacitor
       while the PPF node moves. In ngspice runs of the lock bench with a ``gate_tg_x4``
       switch, the lock frequency at the passive corners moved by about 1 % against the
       derivation, a delay of Ron Ca / a that follows the supply through Ron.
     - The bias is a pair of 5 MΩ rhigh resistors to mid-rail, whose high-pass corner lies far
       below f_lock. Its temperature coefficient bends the period against rsil's own
       curvature.
     - Fixed in the design (``doc/tsense_design.rst``, section 2.1). The probes that showed
       the move were run outside the committed scripts.
   * - 3
     - Enable edges of the step-3 comparator preamplifier
     - Powered for an eighth of the period with 100 ps edges in the PPF swing bench, the
       preamplifier drives its own source nodes to 10.3 V to 11.8 V in the kit's quasi-static
       models at 1.32 V and every CI corner, and alone to 6.3 V, 4.0 V and 0.83 V at 100 ps,
       1 ns and 3 ns edges at tt.
     - Open for the comparator block of step 5.
     - Open in ``signoff/pending`` (``lazuli:case:comparator_enable_kick``). ``swing.py``
       prints the windowed runs as that listed miss and fails if they stop breaking the
       rating while the row stands.

6 Hazards covered at steps 4 and 5
==================================

The hazards of section 2.4 of the plan that steps 4 and 5 cover are listed below with the run
that covers each. Step-4 figures are from the runs named in ``doc/tsense_design.rst``, and
step-5 figures from the step-5 runs of ``doc/tsense_front.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 20 74

   * - Hazard
     - Subject
     - Covering run and status
   * - 1
     - PPF swing beyond the rails
     - Capacitive attenuator with an rhigh bias pair at the comparator inputs, sized for
       -1.32 V to +2.64 V at the PPF nodes. ``analysis/lock/swing.py`` in ``make test``
       (section 2.4 of the design document) at 1.32 V, both frequencies and the three CI
       corners. The bench over the whole lock transient comes with the closed loop.
   * - 2
     - Delay sensitivity
     - ``analysis/lock/derive.py`` in ``make test`` gives the drawn filter's move of the period
       as 4.93 Δt with the attenuator and 4.79 Δt without it, against the plan's 4.6. At step 5
       the Q path is the drivers' own chain with a matched load, and the ``divider`` bench
       holds the skew of the drive edges against QD, flip-flops included, within 2 ps a step
       (open at ss_hot, 2.23 ps). The ``comparator_load`` bench gives the comparator's delay
       step as -0.8 ns to -2 ns against 6 ps, open (front-end document, section 4). The
       ``pfd`` bench holds the arms' skew step within 1 ps (0.06 ps at worst).
   * - 3
     - Acquisition outside the window
     - The ``acquisition`` bench of ``signoff/tsense.toml`` drives the front end from an ideal
       clock at half the slowest lock frequency and at 2.4 times the fastest, chopped as built,
       and the mean of UP less DN pushes towards lock from both ends at every CI corner
       (+0.066 at worst, -0.245 at worst). It found the PFD pairing an edge with the period
       before, which the PFD's clear while P is low now prevents.
   * - 3
     - One decision a period
     - A NAND latch cleared by W holds the comparator's first edge, and the cross-coupled latch
       is enabled after it. The ``decision`` bench holds one edge a period and the push's sign
       near lock at four corners.
   * - 6
     - Comparator offset and input load
     - ``derive.py`` gives the offset's move as 0.877 Vos/(a VDD) with a = 0.185 and a constant
       input load's as 0.0345 C_L/C. The sizing code chops the comparator and converts both
       shares through the attenuator. The ``comparator_load`` bench measures the windowed,
       chopped comparator's shift of the locked period, and ``tests/test_load_bench.py`` holds
       the bench to the closed form with 25 fF (0.0004 %). Its steps (0.0126 % at tt, 0.0608 %
       at ss_hot, against 0.008 %) and the ``comparator_offset`` bench's worst sample are open.
   * - 6
     - What chopping removes
     - Both chop phases sense C2, each through the other inverter, so chopping alternates only
       the difference between the two inverters; their mean offset against the replica stays
       in every period, and no bench row measures it.

7 Review of the comparator's load
=================================

The cases below come from the review of the comparator's load share (findings 20 to 24 of the
design review of the plan). The covering benches are those of ``signoff/tsense.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 50

   * - No.
     - Case
     - Fix in the plan
     - Covering run and status
   * - 20
     - The load was taken in the wrong state
     - The comparator's effect is measured as the shift of the locked period of an ideal-RC
       filter with its real window, at three supplies.
     - ``comparator_load`` bench, at the three CI corners, with its window, chop clock and the
       attenuator. Rows ``comparator_load_step_low`` and ``_high`` are open with their figures,
       and the bench is not yet settled (``lazuli:case:load_bench_settling``).
   * - 21
     - The load share was stated at the wrong node
     - The share is stated at the PPF node and converted by the sizing code.
     - ``sizing/size.py`` converts the offset share by a = 0.185 and the load share by a² =
       0.087 and prints both, and ``tests/test_sizing.py`` holds each conversion against a
       hand figure. The load bench judges the share at the node.
   * - 22
     - Chopping breaks the period finder
     - The finder integrates over chop cycles of two periods.
     - Not built yet (period finder, reading bench). The chop clock toggles at 3T/4, so every
       chop cycle is two whole periods from a rising edge of P.
   * - 23
     - A chopped comparator sized for load alone fails the lock row
     - The alternation stays below 0.05 %, which bounds the worst sample near 10 mV at a = 1,
       and the lock bench runs on the worst-offset sample.
     - ``comparator_offset`` bench over 40 fixed-seed samples at tt, row ``comparator_offset``
       at 10 mV. Open: -31.6 mV at worst, because speed caps the preamplifier (front-end
       document, section 4). The lock bench on that sample comes with the closed loop.
   * - 24
     - The supply budget had no margin at 85 °C
     - Shares with 10 % margin at 85 °C, and a leakage share on V_B.
     - ``sizing/plan.toml`` holds the shares of plan section 2.5, and ``sizing/size.py`` sizes
       the drivers from the driver share with 10 % margin. The charge-pump and leakage rows
       come with the loop blocks.
