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

Every figure below is from ``signoff run signoff/tsense.toml`` on the schematics (2026-12-21,
x86_64, 8 cores) and ``python3 sizing/size.py``, on the commit that holds the comparator's
decision in a latch, unless a section names another run. The block benches are listed in
``signoff/tsense.toml``.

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
     - attenuator, bias replica, input and output choppers, preamplifier, latch, arming gate,
       decision latch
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
the attenuator. The front end as drawn, with no header on its drivers, already draws more than
2 µA with EN low at ff, 85 °C and 1.32 V, the limit of ``tsense:spec:powerdown_current``; this
comes from one transient of the front end with P, PB and Q held low, run outside the benches,
and the power-down bench of step 7 is still to hold it.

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
match. The preamplifier is powered while P is high. The selected output SEL sets a latch of two
NAND gates only while W is high, and W low clears it, so that COMP rises once a period, at the
crossing or at T/8 when the crossing came earlier in the half period, and never otherwise.
Whatever SEL does after that edge, COMP stays high until W falls. The cross-coupled latch on the
preamplifier's outputs is enabled two inverters after COMP, once the NAND latch holds the
decision, so that it adds no hysteresis before the decision and cannot undo it. The inverter
pair has no common-mode rejection, so with C1 and C2 below its trip point both outputs are high
when SEL rises, and the cross-coupled latch may then resolve against SEL after the decision.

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
     - Chopped, because the offset share at a = 1 unchopped (1 mV) is 0.185 mV at the
       comparator input and needs 13247 µm² of gate on each input, beyond the 4000 µm² of
       circuits, and the constant-load bound of that size moves the period 63 % a step against
       0.008 %. Both chop phases sense C2, each through the other inverter, so chopping
       alternates only the difference between the two inverters; their mean offset against the
       replica stays in every period.
   * - Preamplifier
     - The sizing code takes the chopped bound of 10 mV at the node, 1.85 mV at the input, which
       holds only for the difference between the two inverters; the mean offset against the
       replica falls under the unchopped 0.185 mV. For the chopped bound, with three sigma for
       the worst of 40 samples, it needs 132.5 µm² on each input. A preamplifier of more than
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

The offset estimate of the sizing code was compared with the offset bench: 2.20 mV sigma at the
input over its 40 samples, against 2.89 mV by the inverter pair's σ√A of the step-3 preamplifier.

3 Results
---------

Each bench runs its block at the three CI corners, and the supply benches step the supply
through 1.08 V, 1.20 V and 1.32 V inside one run. A step figure is the value at the higher
supply less that at the lower one. The decision bench also runs at ss_cold. The tables below
give the figures, with the corner where a range is given in the order tt, ss_hot, ff_cold
(and ss_cold).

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
Push from 1.692 MHz          0.125, 0.066, 0.125          at least 0.02    met
Push from 18.81 MHz          -0.248, -0.245, -0.247       at most -0.02    met
===========================  ===========================  ===============  =========

3.3 Comparator
~~~~~~~~~~~~~~

The load bench finds, at each supply, the period at which C1 - C2 of an ideal-RC filter with the
comparator crosses zero a quarter period after P, mean of both chop phases, and prints its shift
from the unloaded filter's closed form. At its last run it also prints the delay from that
crossing to COMP and the comparator's mean current. ``tests/test_load_bench.py`` runs the same
bench with 25 fF on each node in place of the comparator, and the bench lands within 0.0004 %
of the closed form of hazard 6. The table below gives the comparator's figures.

===========================  ===========================  ===============  =========
Figure                       tt, ss_hot, ff_cold          Limit            Row
===========================  ===========================  ===============  =========
Mean current at 1.20 V       7.2, 5.3, 10.3 µA            20 µA            met
Delay, crossing to COMP      11.6, 13.1, 9.0 ns at 1.20   none
                             V
Delay, step 1.08 to 1.20 V   -1402, -2064, -1205 ps       6 ps (4 ps at    open
                                                          ff_cold)
Delay, step 1.20 to 1.32 V   -869, -1217, -799 ps         as above         open
Shift of the locked period   13.2, 14.9, 11.4 %           none
Load, step 1.08 to 1.20 V    -0.0011, -0.0608, 0.0165 %   ±0.008 %         open
Load, step 1.20 to 1.32 V    0.0126, 0.0018, 0.0188 %     ±0.008 %         open
Offset at the node, worst    -31.6 mV (14 of 40 beyond    ±10 mV           open
of 40 samples at tt          10 mV, sigma 10.6 mV)
===========================  ===========================  ===============  =========

The shift of the locked period is mostly the attenuator's own series capacitance, which does not
change with supply.

3.4 Decisions near lock
~~~~~~~~~~~~~~~~~~~~~~~

The decision bench drives the whole front end from an ideal CK4 a fifth below and a quarter
above its lock frequency, which it takes as 0.115 / (R C) from copies of the filter pairs at the
corner. The front end's zero lay at 0.108 to 0.122 of 1 / (R C) over the four corners. A pull on
the common mode of C1 and C2 alone holds it at the bias replica's trip point, and then 8 mV below
it, where both preamplifier outputs are high when SEL rises. The pull is strong in the first P
period and weak after it. The bench counts the comparator's rising edges in each of the next two
P periods and averages UP less DN over them, one chop cycle. A last run starts from EN low a
quarter above lock with no pull, and counts the edges in the first four P periods after EN
rises. The table below gives its figures in the order tt, ss_hot, ff_cold, ss_cold.

===========================  ===========================  ===============  =========
Figure                       Four corners                 Limit            Row
===========================  ===========================  ===============  =========
R and C of one filter arm    58.5, 78.6, 40.0, 52.8 kΩ;   none
                             498, 547, 448, 547 fF
Lower, upper frequency       3.16, 2.14, 5.12, 3.18 MHz;  none
                             4.93, 3.34, 8.01, 4.97 MHz
Edges in a P period          1 in every period            exactly 1        met
Push a fifth below           0.065, 0.061, 0.068, 0.043   at least 0.01    met
Push a quarter above         -0.039, -0.045, -0.035,      at most -0.01    met
                             -0.071
Push below, held 8 mV low    0.074, 0.071, 0.077, 0.053   at least 0.01    met
Push above, held 8 mV low    -0.023, -0.029, -0.021,      at most -0.01    met
                             -0.054
Common mode when held        -8.4, -8.1, -9.0, -8.7 mV    none
(below), against VMID
Edges after EN rises         0 in the first period, then  at most 1        met
                             1, at every corner
Push after EN rises          0.033 at every corner        none
===========================  ===========================  ===============  =========

The push after EN rises has the wrong sign for a frequency above lock, because C1 and C2 are
still settling from their power-down level below VMID (``lazuli:case:wakeup_common_mode``).

The bench was also run once outside CI on 40 mismatch samples at ss_cold (``signoff sim
signoff/tsense.toml decision --schematic --corner ss_cold --samples 40``). In the 36 samples that
ran, the comparator fired once in every P period, and the pushes were 0.032 to 0.053 below and
-0.088 to -0.056 above lock at the trip point, and 0.042 to 0.063 and -0.072 to -0.039 held 8 mV
below it. Four samples stopped on a too-small timestep (``lazuli:case:decision_mismatch_timestep``).

4 Findings
----------

The cases below were found while the front end was built. The open ones stand in
``signoff/pending``.

- **The comparator's delay follows the supply.** Behind the attenuator the crossing reaches the
  comparator at about 6 mV/ns. The inverter-pair preamplifier's outputs sit far apart before
  the crossing and recover at a rate set by its current, so COMP rises 8 ns to 16 ns after the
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
- **A wake-up starts the comparator inputs below VMID.** The bias replica is off while EN is
  low, so when EN rises C1 and C2 start below the new VMID by most of VMID. They settle through
  the 5 MΩ bias pair, whose time constant against the 800 fF of the attenuator on each input is
  about 4 µs, so settling takes tens of P periods. The inverter pair has no common-mode
  rejection, and until C1 and C2 settle the loop is pushed up, above lock too: the decision
  bench's run from EN low a quarter above lock pushes it up by 0.033 over the first four P
  periods at every corner, while the comparator fires at most once a period (section 3.4). The
  acquisition bench starts the inputs past that step. The closed loop's lock and relock benches
  must show it (``lazuli:case:wakeup_common_mode``).
- **The load bench is not settled.** It runs 0.8 µs, and the attenuator's bias has a time
  constant of about 4 µs. Its steps at tt read 0.05 % to 0.07 % from the second and third
  periods and -0.0011 % and 0.0126 % from the third and fourth
  (``lazuli:case:load_bench_settling``).
- **ngspice drops a device's own m under an instance's m.** An X line with m=17 set every device
  of ``gate_inv_x8`` to m=17 where 136 fingers were meant, so the drivers' Ro read eight times
  too high. ``tcl/block.tcl`` writes such an instance as a copy of its cell, CELL__mN, whose
  devices carry N times their m, and ``tests/test_blocks.py`` holds it.

5 Cost of the benches
---------------------

The table below gives the CPU time of each block bench at its corners, from /usr/bin/time on
``signoff sim signoff/tsense.toml BENCH --schematic`` on this machine (the offset bench with
``--corner tt --samples 40``). The comparator's rows were timed on the commit that holds its
decision in a latch, and the others on the commit that added this document.

============================  ============  ==========================================
Bench                         CPU seconds   Contents
============================  ============  ==========================================
drivers                       27            .dc of Ro and one edge at three supplies
divider                       164           175 ns at three supplies, reltol 1e-4, trtol 1
pfd                           34            15 ns of edges at three supplies
comparator_load               130           two or three 0.8 µs runs at each supply
acquisition                   106           two clock frequencies
comparator_offset             74            40 samples of two sweeps at a 200 ps step
decision                      762           four runs of 3.4 P periods and one of 4.9 at
                                            a 200 ps step, at four corners
Total                         1297
============================  ============  ==========================================

The total is 21.6 CPU minutes, above the 10 CPU minutes that the CI budget gives the front
end's block benches, and the decision bench alone takes 12.7 (``lazuli:case:front_end_cpu_budget``).
``tests/test_sizing.py`` (2 s), ``tests/test_blocks.py`` (2 s), ``tests/test_load_bench.py``
(2 s) and ``tests/test_decision_bench.py`` (4 s) run in ``make test`` as well.
