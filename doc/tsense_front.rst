.. ----------------------------------------------------------------------
.. tsense_front.rst  front end of the temperature sensor
.. ----------------------------------------------------------------------

Temperature sensor front end
============================

The front end turns the CCO clock CK4 into the filter's clocks, drives the polyphase filter
(PPF), finds the filter's zero crossing and compares it with the quadrature clock Q. It is
drawn as five xschem schematics built only from the library's generator symbols, with every
size taken from ``sizing/size.py``. The filter, its attenuator and the lock frequency are those
of the document Temperature sensor design. Hazards and findings are those of the lazuli-therm
architecture and its design review.

Every figure below is from the step-5 runs: ``signoff run signoff/tsense.toml`` on the
schematics (2026-12-21, x86_64, 8 cores) and ``python3 sizing/size.py``, on the commit that
added this document. The block benches are listed in ``signoff/tsense.toml``.

1 Blocks
--------

The blocks are listed below. Each has a symbol in ``xschem/blocks/`` and is netlisted by
``make`` into ``build/spice/CELL.spice`` with the generator cells that it uses.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Cell
     - Function
     - Ports
   * - ``tsense_divider``
     - Johnson counter of CK4 into P, PB and Q, arming window W, chop clock
     - CK4, EN in; P, PB, Q, PN, W, CHOP, CHOPB out
   * - ``tsense_drivers``
     - filter drivers for P and PB, and the matched Q path to the PFD
     - P, PB, Q in; DP, DPB, QD out
   * - ``tsense_comparator``
     - attenuator, bias replica, input and output choppers, preamplifier, latch, arming gate
     - O1, O2; PN, W, CHOP, CHOPB, EN in; COMP out
   * - ``tsense_pfd``
     - two D flip-flops with reset, UP and DN
     - COMP, QD, ARM, EN in; UP, UPB, DN, DNB out
   * - ``tsense_front``
     - the four blocks above with the PPF pairs, from CK4 to UP and DN
     - CK4, EN in; UP, UPB, DN, DNB, P out

All blocks take VDD and VSS.

1.1 Divider
~~~~~~~~~~~

P, PB and Q each leave the Q output of their own flip-flop on the same edge of CK4, and each
drives only its driver chain and one tap inverter, so the three edges carry equal delay. The
counter and the window logic run from the taps. PB takes Q, so that it stays the complement of
P. EN low resets every flip-flop, which holds P, PB and Q low. The filter's nodes then sit at
VSS together, so a wake-up moves their common mode but leaves no difference between them on
the attenuator.

The arming window W samples P and not Q on the falling edge of CK4, so that it is high from T/8
to 3T/8 of the P period, about the rising edge of Q. The chop clock toggles on the falling edge
of Q, at 3T/4. The filter crosses zero there in the half period that the comparator ignores, so
the chopper moves almost no charge between the comparator inputs. PN, the tap of P, powers the
comparator.

1.2 Drivers
~~~~~~~~~~~

Each path is a chain of four inverters: x1, x5, four x8 in parallel, and a last stage of 17 x8
in parallel (136 fingers, NMOS 68 µm and PMOS 136 µm). The Q path is the same chain, and its
last stage drives one capacitor of a 128 fF pair, the load that each driver sees at its edge
(the filter capacitor in series with the attenuator, 115 fF, at the pair's least size).

1.3 Comparator
~~~~~~~~~~~~~~

The coupling and shunt pairs of the hazard-1 remedy divide each filter node onto C1 and C2, and
the 5 MΩ rhigh pair holds their mean at VMID. VMID is the trip point of a replica of the
preamplifier with its inputs tied to its outputs, of the same device sizes and two fingers, so
that it follows the preamplifier over corners and supply. The input chopper of four
transmission gates swaps C1 and C2 on CHOP, and the output chopper selects OUTP or OUTN to
match. The preamplifier is powered while P is high. Its output passes to COMP only while W is
high, so that COMP rises at the crossing, or at T/8 when the crossing came earlier in the half
period, and never otherwise. The cross-coupled latch is enabled by COMP, so that it holds a
decision once made and adds no hysteresis before it.

1.4 PFD
~~~~~~~

UP is set by the rising edge of COMP and DN by the rising edge of QD. Both are cleared once both
are set, after two inverters that set the width of the reset pulse. Both are also held cleared
while ARM (P in the sensor) or EN is low, so that an edge is never paired with one of the period
before. A missing comparator edge leaves DN asserted until P falls. ARM rises an eighth of a
period before the comparator can fire.

2 Sizing
--------

``sizing/size.py`` reads ``sizing/plan.toml`` (the frequency plan, the budgets of plan section
2.5 and the step-4 figures) and ``sizing/kit.toml`` (the on-resistance of one gate finger at the
three CI corners and supplies, written by ``sizing/kit_runs.py``), and writes
``build/sizing/sizes.tcl``, which the schematics read through ``lazuli::size``. It states the
reason for each size and fails with one line that names a budget it cannot meet. The table below
gives its decisions.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Size
     - Rule and result
   * - Driver last stage
     - The share 0.012 % of a step is ΔRo below 0.012 % × 60 kΩ / 2.24 = 3.214 Ω. One finger
       moves by 387.7 Ω at worst (NMOS, ss_hot, 1.08 V to 1.20 V), so with 10 % margin the
       stage needs 134 fingers, 17 units of x8. Ro is then 11.0 Ω and 14.2 Ω (low and high) at
       tt and 1.20 V.
   * - Driver chain
     - the fewest stages of a geometric chain within a fanout of 9, with an even count of
       inversions: x1, x5, x8 four times
   * - Attenuator
     - a = 200 fF / 800 fF = 0.25 holds the inputs 0.165 V inside the rails for the node range
       -1.32 V to +2.64 V
   * - Chopping
     - Chopped. The offset share at a = 1 unchopped (1 mV) is 0.185 mV at the comparator input
       and needs 13247 µm² of gate on each input, beyond the 4000 µm² of circuits, and the
       constant-load bound of that size moves the period 63 % a step against 0.008 %.
   * - Preamplifier
     - The chopped bound of 10 mV at the node is 1.85 mV at the input, and with three sigma for
       the worst of 40 samples it needs 132.5 µm² on each input. A preamplifier of more than
       6 µm² a side does not decide within the arming window, so the size is capped there
       (wn 0.25 µm, wp 0.5 µm, l 2 µm, four fingers) and the offset share is left open. The
       estimate is 2.89 mV sigma at the input and 47 mV worst at the node.
   * - Latch
     - the least device (wn 0.15 µm, l 0.13 µm), 4.6 times the preamplifier's W/L
   * - Q path load
     - max(500 fF in series with 150 fF, 128 fF), one capacitor of a pair
   * - Acquisition clocks
     - half the lock frequency of the slowest corner (1.692 MHz) and 2.4 times that of the
       fastest (18.81 MHz), from the schematic figures of the filter

The offset estimate of the sizing code was compared with the offset bench: 2.13 mV sigma at the
input over its 40 samples, against 2.89 mV by the inverter pair's σ√A of the step-3 preamplifier.

3 Results
---------

Each bench runs its block at the three CI corners, and the supply benches step the supply
through 1.08 V, 1.20 V and 1.32 V inside one run. A step figure is the value at the higher
supply less that at the lower one. The tables below give the figures of the step-5 run, with
the corner where a range is given in the order tt, ss_hot, ff_cold.

3.1 Drivers and divider
~~~~~~~~~~~~~~~~~~~~~~~

The first table gives the drivers' output resistance at 1.20 V and its steps.

===========================  ===========================  ===============  =========
Figure                       tt, ss_hot, ff_cold          Limit            Row
===========================  ===========================  ===============  =========
Ro high                      14.0, 17.3, 10.4 Ω           20 Ω             met
Ro low                       10.9, 13.0, 9.5 Ω            20 Ω             met
Ro high, steps               -2.0 and -1.4 Ω at tt,       ±3.2 Ω           met
                             -2.6 and -1.8 Ω at ss_hot
Ro low, steps                -2.2 and -1.4 Ω at tt,       ±3.2 Ω           met
                             -2.8 and -1.8 Ω at ss_hot
===========================  ===========================  ===============  =========

The second table gives the divider's timing. The skew is the mean delay from CK4 to the DP and
DPB edges less the delay from CK4 to the QD edge, flip-flops and drivers included.

===========================  ===========================  ===============  =========
Figure                       Over corners and supplies    Limit            Row
===========================  ===========================  ===============  =========
P and PB duty cycle          49.996 % to 50.002 %         49.95 % to       met
                                                          50.05 %
Q after P                    90.00° to 90.01°             89.5° to 90.5°   met
Chop period over P period    1.9997 to 1.9999             1.999 to 2.001   met
Chop edge after P            0.752 to 0.755 of a period   0.74 to 0.76     met
W opens, closes              0.1253 to 0.1257, 0.3752 to  0.12 to 0.13,    met
                             0.3755 of a period           0.37 to 0.38
Skew, steps                  1.07 and 0.85 ps at tt,      ±2 ps            open at
                             2.23 and 1.35 at ss_hot,                      ss_hot
                             0.61 and 0.24 at ff_cold
===========================  ===========================  ===============  =========

3.2 PFD and acquisition
~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the PFD's figures over the three corners and supplies, and the mean of UP
less DN, as a share of the supply over the second P period, from the acquisition bench.

===========================  ===========================  ===============  =========
Figure                       Range                        Limit            Row
===========================  ===========================  ===============  =========
Reset pulse                  200 ps to 483 ps             100 ps to 600    met
                                                          ps
UP less DN at coincidence    -0.06 ps to 0.26 ps          ±2 ps            met
Gain about zero, 10 ps       0.89 to 0.96                 0.8 to 1.2       met
Gain about zero, 40 ps       0.93 to 1.02                 0.9 to 1.1       met
Arm skew, steps              0 ps to 0.06 ps              ±1 ps            met
Push from 1.692 MHz          0.124, 0.069, 0.124          at least 0.02    met
Push from 18.81 MHz          -0.248, -0.245, -0.247       at most -0.02    met
===========================  ===========================  ===============  =========

3.3 Comparator
~~~~~~~~~~~~~~

The load bench finds, at each supply, the period at which C1 - C2 of an ideal-RC filter with the
comparator crosses zero a quarter period after P, mean of both chop phases, and prints its shift
from the unloaded filter's closed form. At its last run it also prints the delay from that
crossing to COMP and the comparator's mean current. ``tests/test_load_bench.py`` runs the same
bench with 25 fF on each node in place of the comparator, and the bench lands within 0.0003 %
of the closed form of hazard 6. The table below gives the comparator's figures.

===========================  ===========================  ===============  =========
Figure                       tt, ss_hot, ff_cold          Limit            Row
===========================  ===========================  ===============  =========
Mean current at 1.20 V       7.0, 5.1, 10.1 µA            20 µA            met
Delay, crossing to COMP      11.3, 12.8, 8.7 ns at 1.20   none
                             V
Delay, step 1.08 to 1.20 V   -1378, -2050, -1235 ps       6 ps (4 ps at    open
                                                          ff_cold)
Delay, step 1.20 to 1.32 V   -914, -1249, -771 ps         as above         open
Shift of the locked period   13.2, 14.9, 11.4 %           none
Load, step 1.08 to 1.20 V    -0.0007, -0.0625, 0.0159 %   ±0.008 %         open
Load, step 1.20 to 1.32 V    0.0114, 0.0022, 0.0202 %     ±0.008 %         open
Offset at the node, worst    -28.4 mV (13 of 40 beyond    ±10 mV           open
of 40 samples at tt          10 mV, sigma 10.3 mV)
===========================  ===========================  ===============  =========

The shift of the locked period is mostly the attenuator's own series capacitance, which does not
change with supply.

4 Findings
----------

The cases below were found while the front end was built. The open ones stand in
``signoff/pending``.

- **The comparator's delay follows the supply.** Behind the attenuator the crossing reaches the
  comparator at about 6 mV/ns. The inverter-pair preamplifier's outputs sit far apart before
  the crossing and recover at a rate set by its current, so COMP rises 9 ns to 15 ns after the
  crossing, and that delay falls by 0.8 ns to 2 ns for each 120 mV step. More current shortens
  it (7 ns at l = 1 µm, at 31 µA at ff_cold against the 20 µA share), and a second inverter
  stage lengthened it. A comparator whose delay is matched in the Q path, a replica fed with a
  crossing of the same slope, is the remedy to try next.
- **The offset and the speed cannot both be met.** The chopped offset bound needs 132.5 µm² on
  each input, and a preamplifier above about 6 µm² does not decide within the arming window.
- **The PFD paired an edge with the period before.** At ff_cold and 1.69 MHz the comparator fired
  at the opening of W while the PFD's reset was still held by the same edge. UP was lost, DN
  from the previous Q edge was held, and the loop was pushed down from below lock. The PFD is now
  cleared while P is low, which opens it an eighth of a period before W.
- **A wake-up moves the comparator's common mode.** The filter nodes' common mode steps from 0
  to half the supply when the clocks start, and the attenuator passes a quarter of it to C1 and
  C2, where it settles through the bias pair in about 4 µs. The inverter pair has no
  common-mode rejection, and the loop was pushed the wrong way for several periods at ss_hot.
  The acquisition bench starts the inputs past that step. The closed loop's lock and relock
  benches must show it (``lazuli:case:wakeup_common_mode``).
- **The load bench is not settled.** It runs 0.8 µs, and the attenuator's bias settles in
  4 µs. Its steps at tt read 0.05 % to 0.07 % from the second and third periods and -0.0007 %
  and 0.0114 % from the third and fourth (``lazuli:case:load_bench_settling``).
- **ngspice drops a device's own m under an instance's m.** An X line with m=17 set every device
  of ``gate_inv_x8`` to m=17 where 136 fingers were meant, so the drivers' Ro read eight times
  too high. ``tcl/block.tcl`` writes such an instance as a copy of its cell, CELL__mN, whose
  devices carry N times their m, and ``tests/test_blocks.py`` holds it.

5 Cost of the benches
---------------------

The table below gives the CPU time of each block bench at the three CI corners, from
/usr/bin/time on ``signoff sim signoff/tsense.toml BENCH --schematic`` on this machine (the
offset bench with ``--corner tt --samples 40``).

============================  ============  ==========================================
Bench                         CPU seconds   Contents
============================  ============  ==========================================
drivers                       27            .dc of Ro and one edge at three supplies
divider                       164           175 ns at three supplies, reltol 1e-4, trtol 1
pfd                           34            15 ns of edges at three supplies
comparator_load               145           two or three 0.8 µs runs at each supply
acquisition                   106           two clock frequencies
comparator_offset             53            40 samples of two sweeps
Total                         530
============================  ============  ==========================================

The total is 8.8 CPU minutes, within the 10 CPU minutes that the CI budget gives the front
end's block benches. ``tests/test_sizing.py`` (2 s), ``tests/test_blocks.py`` (2 s) and
``tests/test_load_bench.py`` (2 s) run in ``make test`` as well.
