.. ----------------------------------------------------------------------
.. tsense_design.rst  frequency-setting filter of the temperature sensor
.. ----------------------------------------------------------------------

Temperature sensor design
=========================

This document holds the design of the sensor's frequency-setting filter as it is drawn, the
remedy for the swing of the polyphase filter (PPF) nodes beyond the rails, the lock frequency
derived from the drawn filter, and the frequency plan and supply budget that follow from it.
Hazards, findings and sections of the plan are those of the lazuli-therm architecture and its
design review. Every figure names the run that made it. The runs named "the step-4 runs" are
``analysis/lock/derive.py`` (with ``--residual``), ``analysis/lock/check.py``,
``analysis/lock/swing.py`` and ``study/remedy/compare.py`` on commit 0ea6a62 (2026-12-21,
x86_64, 8 cores).

1 Filter as drawn
-----------------

The filter is built from the cells below, all drawn by the library and signed off in the
primitives configuration. The two resistors run from the clocks P and PB to the PPF nodes O1
and O2, and the two capacitors from the opposite clock to each node. The comparator's inputs C1
and C2 sit behind the attenuator of section 2.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Part
     - Cell
     - Connection and value
   * - PPF resistors
     - ``respair_rsil_60k_w0p5_n48_cc_r8``
     - P to O1 and PB to O2, 48 rsil segments of 89.22 µm each, 60.000 kΩ extracted at tt
   * - PPF capacitors
     - ``cappair_500f_a2``
     - PB to O1 and P to O2, 497.9 fF each on the cmim card
   * - Coupling capacitors
     - ``cappair_200f_a2``
     - O1 to C1 and O2 to C2, top plates on O1 and O2
   * - Shunt capacitors
     - ``cappair_600f_a4_dm``
     - C1 and C2 to VSS
   * - Bias resistors
     - ``respair_rhigh_5M_w0p5_n16_cc``
     - C1 and C2 to VMID, 5 MΩ of rhigh each
   * - Drivers
     - (step 5)
     - P and PB, full swing, output resistance Ro of 30 Ω in the derivation

The cells of the filter are listed in ``analysis/lock/design.toml``, which the derivation, its
checks and the swing bench read. VMID is the mid-rail node of the bias pair. No current flows
into it while the two sides are matched, because C1 and C2 move in opposite directions, so the
divider that makes it in the sensor (step 5) may be of high resistance.

2 Swing of the PPF nodes (hazard 1)
-----------------------------------

2.1 Choice
~~~~~~~~~~

With full-swing drive each PPF node stays within -VDD to 2 VDD at any frequency, because it
jumps by at most one clock step through C and relaxes between edges toward a clock level. At
1.32 V that is -1.32 V to +2.64 V, the range for which the remedy is sized. Three remedies were
weighed:

- Reading the crossing at a tap of each resistor. The only tap that stays within the rails for
  a node range of -VDD to 2 VDD is the midpoint, and with ideal elements the difference of the
  two midpoints is zero when O1 = 0, which falls before a quarter period at every frequency.
  The loop then has no lock point with Q at 90 degrees.
- A reduced drive swing of VDD/3 about mid-rail. The comparator then sits on the PPF nodes, so
  every change of its capacitance reaches the node whole, while its offset is divided by the
  swing ratio of 1/3.
- A capacitive attenuator at the comparator input with a DC bias. Its ratio a divides the
  offset's effect by a but passes a change of the comparator's capacitance to the node reduced
  by about a squared.

The table below compares them on the lumped filter of 60 kΩ and 0.5 pF with 30 Ω drivers
(``study/remedy/compare.py``, step-4 runs). The residual is the error left after a two-point trim
of the period at -40 °C and 85 °C with the kit's temperature coefficients of rsil and rhigh. The
load column is the move of the period for 1 fF of constant load on each comparator input, the
share a is the comparator offset's effect on the period relative to that of a comparator on the
bare PPF nodes, and a²/load measures how much comparator area the offset and load shares of
section 5 leave room for, since the offset falls with the square root of the area and the load
grows with it.

=======================  ==========  ============  ===========  =========  =======  =======
Variant                  f_lock      Residual      Load         Ro factor  Share a  a²/load
                         (MHz)       (°C)          (%/fF)
=======================  ==========  ============  ===========  =========  =======  =======
direct, full swing       6.3206      -0.378        0.11211      2.243      1.000    8.92
reduced drive swing      6.3206      -0.378        0.11211      2.243      0.333    0.99
attenuator, rsil 1 GΩ    5.4641      -0.378        0.00529      1.903      0.212    8.48
attenuator, rsil 60 kΩ   8.5663      -0.378        0.04473      1.368      0.228    1.17
attenuator, rhigh 2 MΩ   5.6139      +0.128        0.00848      1.879      0.207    5.04
attenuator, rhigh 5 MΩ   5.6267      -0.016        0.00873      1.874      0.206    4.88
attenuator, rhigh 10 MΩ  5.6134      -0.018        0.00841      1.872      0.206    5.07
=======================  ==========  ============  ===========  =========  =======  =======

The first row breaks hazard 1 and stands only as the reference. The reduced drive swing keeps
the load of the bare node and divides the offset share by three, which leaves a ninth of the
room. The attenuator keeps most of it, so it is chosen. Its DC bias decides the rest.

- A 1 GΩ bias (rsil, with its temperature coefficient) behaves as no bias at all and shows what
  the attenuator alone gives. Such a resistor cannot be drawn.
- An rsil bias that can be drawn (60 kΩ, the area of a second PPF pair) tracks the PPF resistors
  over temperature, so it adds no residual, but its high-pass corner near the lock frequency
  raises f_lock and lets the comparator's capacitance into the phase.
- A bias switch that resets C1 and C2 to mid-rail once a period leaves its on-resistance in
  series with the coupling capacitor while O1 moves. In an ngspice run of the lock bench with a
  reset pulse ending at the falling edge of Q and a ``gate_tg_x4`` switch, the lock frequency
  at the corners moved by about 1 % against the derivation. The move is a delay of
  Ron Ca / a (2.2 ns for 2.75 kΩ, 200 fF and a = 1/4) that follows Ron with the supply, far
  beyond the delay share. A small refresh capacitor shrinks the delay but settles the bias
  only over tens of periods, which acquisition cannot wait for. Both were probes outside the
  committed runs.
- An rhigh bias of a few megohms has a high-pass corner far below f_lock. Its resistance falls
  with temperature while rsil's rises, so the shift it gives the period bends opposite to
  rsil's own second-order coefficient. Near 5 MΩ the two nearly cancel, and the residual of the
  lumped filter falls from -0.378 °C to -0.016 °C.

The remedy is therefore the capacitive attenuator with a bias pair of 5 MΩ of rhigh to mid-rail.
The pair takes 3616 µm² (``area_um2`` of the primitives run), and every capacitor of the
attenuator can sit above other circuits, because the MIM lies between Metal5 and TopMetal1.

2.2 Sizing
~~~~~~~~~~

The attenuation a = Ca/(Ca + Cb) is 0.25 with the lib's 200 fF and 600 fF pairs. A comparator
input then stays within VMID ± a (3 VDD/2), which is 0.165 V to 1.155 V at 1.32 V for the node
range of -1.32 V to +2.64 V. The shunt capacitor may grow, but the coupling capacitor may not
grow beyond a = 1/3, where the inputs reach the rails. The parasitics of the drawn cells and
the bias line lower the ratio at f_lock to 0.2126 (``capacitive_a`` of derive.py, step-4 runs).

2.3 Effect on the offset and driver terms
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the moves of the lock period of the drawn filter at tt, with and without
the attenuator, against the plan (derive.py, step-4 runs). The offset factor is the move of the
period per unit of Vos/VDD, the plan's 0.877/a, and the load factor the move per unit of
C_L/C for a constant load on each comparator input.

=====================  =============  ========  ==========  ========
Figure                 Plan           Bare PPF  Attenuated  Attenuated
                                                            over bare
=====================  =============  ========  ==========  ========
Driver, per ΔRo/R      2.24           2.157     1.970       0.91
Delay, per Δt          4.6            4.791     4.930       1.03
Offset, per Vos/VDD    0.877 (a = 1)  0.995     5.386       5.41
Load, per C_L/C        0.56           0.398     0.0345      0.087
=====================  =============  ========  ==========  ========

The share a of the PPF swing that reaches the comparator is therefore 0.185 for the offset. A
comparator offset moves the period by 0.877 Vos/(0.185 VDD) in the plan's terms, so every
offset figure of hazard 6 stated at a = 1 shrinks by 0.185 at the comparator (1 mV becomes
0.185 mV, 10 mV becomes 1.85 mV). The load of the comparator reaches the period 11.5 times
weaker than on the bare nodes. The driver term falls from 2.24 to 1.97 ΔRo/R, because the
attenuator's capacitance loads the nodes and lengthens the period while Ro stays in series
with the same clocks.

2.4 Swing bench
~~~~~~~~~~~~~~~

``xschem/benches/ppf_swing_tb.sch`` drives the extracted filter, the attenuator and the step-3
comparator preamplifier (``preamp_wn2_wp4_l10_f2_en`` on C1 and C2) from ideal square sources
through 30 Ω at 1.32 V, at half of f_lock (acquisition) and at f_lock (lock) of each CI corner,
with the preamplifier powered throughout, unpowered throughout, and powered for an eighth of
the period around the rising edge of Q. ``swing.py`` measures every pair of terminals of every
device of those cells over the last two of four periods and judges each MOS device against the
kit's rating for its 1.2 V devices. The kit's model parameters (the SG13G2 device library,
PSP 103.6, low-voltage MOS transistors) set VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and
VSB_MAX to 1.6 V for every 1.2 V device, which is below the 1.65 V that the plan quotes, and the
bench takes the least of them. The rsil, rhigh and cmim devices carry no such rating and are
reported only.

The table below gives the extremes over both frequencies and both steady powering states at
each CI corner (swing.py, step-4 runs).

=======  =============  ============  ===============  ===================
Corner   O1 (V)         C1 (V)        Largest MOS (V)  Largest passive (V)
=======  =============  ============  ===============  ===================
tt       -0.852, 2.172  0.443, 0.875  1.515            2.169
ss_hot   -0.864, 2.184  0.435, 0.882  1.518            2.182
ff_cold  -0.839, 2.158  0.424, 0.891  1.509            2.155
=======  =============  ============  ===============  ===================

The largest MOS voltage is the preamplifier's input PMOS from its drain (the unloaded output)
to its bulk at VDD, 5 % below the rating. The nodes swing less than the ideal -1.32 V to
+2.64 V, because the resistors' own capacitance and the attenuator load them. With the window,
the preamplifier's enable edges drive its own source nodes to 10.3 V to 11.8 V in the kit's
quasi-static models, which no remedy at its inputs can prevent. That is the comparator block's
to mend at step 5 and stays listed in ``signoff/pending``
(``lazuli:case:comparator_enable_kick``), and ``swing.py`` prints those runs as that listed miss.

3 Lock frequency
----------------

3.1 Derivation
~~~~~~~~~~~~~~

For a filter with the transfer function H(s) = d + Σ r_k/(s - p_k) from the differential clock
to the comparator input, the steady-state output a quarter period after the P edge under
square drive of amplitude U is U (d + Σ (r_k/p_k)(sech(p_k T/4) - 1)). The lock period T is the
root of that sum. ``derive.py`` derives it in sympy, and for one resistor segment without
driver resistance or attenuator it returns exactly 1/(4 ln(2 + √3) R C), which
``tests/test_lock.py`` requires.

The drawn filter has about 300 nodes, so its modes are found numerically. ``derive.py`` builds
the node matrices from the netlists of the cells: every rsil and rhigh segment with the kit's
resistance at the corner and temperature and the model card's own capacitance at its two ends,
every cmim unit from the cmim card, every wiring resistor and capacitor of the extraction, and
the body-to-body coupling that the resistor study kept, moved from Magic's floating body nodes
onto the segments' heads (``attach.py``, including the 39 fF from A to B). The periodic steady
state is then exact in the eigenbasis of the capacitance and conductance matrices, and the
period is found where the comparator input crosses zero a quarter period after the P edge. The
same engine matches the sympy crossing condition of a filter with driver resistance and load
to 1e-6 in ``tests/test_lock.py``.

3.2 Results
~~~~~~~~~~~

The table below gives f_lock at the three conditions of plan section 2.3 (derive.py, step-4
runs). The ideal figure is 1/(4 ln(2 + √3) R C) with the same view's resistor and capacitor.

=========================  ============  ============  ============
Condition                  tt, 27 °C     res and cap   res and cap
                                         bcs, -40 °C   wcs, 85 °C
=========================  ============  ============  ============
Ideal, extracted R and C   6.3274 MHz    10.1046 MHz   4.3206 MHz
Extracted, bare PPF        4.9260 MHz    7.6809 MHz    3.4314 MHz
Extracted, attenuated      4.5105 MHz    7.0305 MHz    3.1434 MHz
Schematic, attenuated      4.9220 MHz    7.8391 MHz    3.3840 MHz
=========================  ============  ============  ============

The attenuated filter locks 28.7 % below the ideal figure at tt. The segment ladder and the
extraction's coupling take 22.1 % and the attenuator's load a further 8.4 %. Extraction moves
f_lock by -8.4 % at tt against the schematic view, which holds neither the wiring resistance
nor the coupling.

3.3 Check in ngspice
~~~~~~~~~~~~~~~~~~~~

``xschem/benches/ppf_lock_tb.sch`` holds the filter with the attenuator, driven by ideal square
sources through 30 Ω. ``check.py`` runs it on the extracted cells (with the coupling on the
heads) and on the schematic view, at the three conditions. The .ac run finds the frequency at
which the phase of C1 - C2 equals the derivation's phase at f_lock. The transient runs four
periods at f_lock and at f_lock/1.01, takes the mean of the rising zero after the third rising
edge and the falling zero after the third falling edge (which cancels what remains of the bias
pair's slow settling), and interpolates the frequency at which the zero falls a quarter period
after the edge. Both must lie within 0.5 % of the derivation. The table below gives their moves
(check.py, step-4 runs).

=========  ===========  ==============  ===============
View       Condition    .ac move (%)    Transient move (%)
=========  ===========  ==============  ===============
extracted  tt           -0.0000         -0.0122
extracted  bcs, -40 °C  +0.0001         -0.0164
extracted  wcs, 85 °C   -0.0002         -0.0088
schematic  tt           -0.0002         -0.0069
schematic  bcs, -40 °C  +0.0001         -0.0094
schematic  wcs, 85 °C   -0.0000         -0.0074
=========  ===========  ==============  ===============

Note that ngspice's default solver, Sparse 1.3, takes about 0.2 s for each time point of the
extracted pairs, about 60 times longer than KLU, and that ``reset`` restores it, so both benches
select KLU after every reset.

3.4 Trim residual
~~~~~~~~~~~~~~~~~

Over -40 °C to 85 °C in 5 °C steps at res_typ and cap_typ, a two-point trim of the derived
period at the ends leaves +0.023 °C at 40 °C with the attenuator, against -0.390 °C at 25 °C
for the bare extracted PPF (derive.py ``--residual``, step-4 runs). The rhigh bias pair bends
the period against rsil's second-order coefficient, as in section 2.1.

4 Frequency plan
----------------

The CCO runs at 4 f_lock. The table below gives that frequency for the attenuated extracted
filter (derive.py, step-4 runs).

=============================  ===========
Condition                      4 f_lock
=============================  ===========
res and cap wcs, 85 °C         12.57 MHz
tt, 27 °C                      18.04 MHz
res and cap bcs, -40 °C        28.12 MHz
=============================  ===========

The span is 2.24 to 1. With 10 % margin at both ends the CCO must run from 11.3 MHz at its
fastest corner up to 30.9 MHz at its slowest one and supply, which with the ring's own spread
across the MOS corners (35.3 MHz at tt, 36.6 MHz at ss_hot and 31.9 MHz at ff_cold at 23 µA,
primitives run of step 3) is a range of at least 3 to 1. The ring of step 3 reaches 31.9 MHz at
ff_cold, above the 30.9 MHz that the derived plan asks at the fast passive corner. The project
row ``ringstage_cco_high_end`` still holds the plan's 41 MHz and stays open until the CCO block
of step 5 settles it.

5 Supply budget
---------------

The shares of plan section 2.5 are fractions of the period and do not change. The factors that
turn them into circuit figures now stand as derived for the attenuated filter at tt, and the
table below gives the resulting bounds for each 120 mV step (derive.py, step-4 runs, with the
factors at tt, the period of 221.7 ns at tt and 142.2 ns at the fast passive corner). The offset
bound follows plan hazard 6, whose term changes by 0.0926 of itself between 1.08 V and 1.20 V.

==========================  ======  =============================  ===============================
Contributor                 Share   Factor (plan)                  Bound per 120 mV step
==========================  ======  =============================  ===============================
Driver resistance           0.012   1.97 ΔRo/R (2.24 ΔRo/R)        ΔRo below 3.7 Ω at 60 kΩ
                            %
Comparator and PFD delay    0.018   4.93 Δt (4.6 Δt)               8.1 ps at tt, 5.2 ps at the
against the Q path          %                                      fast passive corner
Comparator offset           0.008   0.877 Vos/(a VDD), a = 0.185   a worst-sample offset below
                            %                                      0.16 mV unchopped (the plan's
                                                                   1 mV at a = 1)
Comparator load             0.008   0.0345 C_L/C at the inputs     1.2 fF of constant input load
                            %       (0.56 at the node)             at C = 497.9 fF
Charge-pump offset          0.004   unchanged                      DN/UP within 0.8 %
                            %
Leakage on V_B              0.007   4.93 ΔI_leak/I_pump            0.028 nA at a 2 µA pump
                            %       (4.6)
Margin                      0.0066
                            %
==========================  ======  =============================  ===============================

The load bound grows sixteen-fold against the plan's 0.07 fF, and the offset bound shrinks by
the share a. Hazard 6 chops the comparator. Both chop phases sense C2, each through the other
inverter, so chopping alternates only the difference between the two inverters; their mean
offset against the replica stays in every period. The chopped bound of about 10 mV at a = 1,
about 1.85 mV at the comparator, holds for that difference alone, and the mean offset falls
under the unchopped bound of the table.

6 Open items
------------

- The drivers, the comparator with its window and chopper, and VMID from a replica of the
  preamplifier are drawn at step 5 (Temperature sensor front end). The drivers meet the bound of
  section 5, and the comparator's delay, offset and load steps are open there.
- Supply sensitivity (``tsense:spec:supply_sensitivity`` and ``supply_sensitivity_mc``): the
  front end as drawn already misses this row, because its comparator delay falls by 0.8 ns to
  2 ns a 120 mV step against the 8.1 ps share (Temperature sensor front end, section 3.3).
- The step-3 preamplifier's enable edges break the rating (section 2.4), listed as
  ``lazuli:case:comparator_enable_kick``.
- The bias pair is signed off for DRC, LVS and extraction, but no bench row of the primitives
  configuration measures its resistance yet. The lock bench measures it only inside the filter.

7 Cost of the runs
------------------

The table below gives the CPU time of each run that ``make test`` adds at step 4, from
/usr/bin/time on its own run on this machine (step-4 runs).

=============================  ============  ==========================================
Run                            CPU seconds   Contents
=============================  ============  ==========================================
tests/test_lock.py             2             closed forms, design file, attach, checks
analysis/lock/derive.py        24            f_lock in both views, moves of the period
analysis/lock/check.py         51            six ngspice runs of the lock bench
analysis/lock/swing.py         183           eighteen ngspice runs of the swing bench
=============================  ============  ==========================================

``derive.py --residual`` (85 CPU seconds) and ``study/remedy/compare.py`` (15 CPU seconds) run
outside CI.
