.. ----------------------------------------------------------------------
.. primitives.rst  generator cells, their figures and bench costs
.. ----------------------------------------------------------------------

1 Generator cells
=================

The generators of the first step are ``guardring`` and ``respair``, and
step 2 adds ``cappair`` and ``mirror``. Each size in ``lib/`` is drawn by
``make`` and signed off by ``signoff run signoff/primitives.toml``. The
figures come from the run of ``.ci/run`` on a clean clone on 2026-12-20 on
this machine (8 cores), unless a row or a paragraph names another run.

1.1 Cells
---------

The cells and their drawn areas (``CELL.area_um2`` of the sign-off run) are
listed below.

==================================== ============================================ ===========
Cell                                 Parameters                                   Area (µm²)
==================================== ============================================ ===========
guardring_ptap_2x2_w0p5_p0p5         ptap, opening 2 x 2 µm                              9.36
guardring_ptap_20x10_w0p5_p0p5       ptap, opening 20 x 10 µm                          232.92
guardring_ptap_60x40_w1_p0p68        ptap, opening 60 x 40 µm, ring 1 µm               2610.2
guardring_ntap_2x2_w0p5_p0p5         ntap, opening 2 x 2 µm                             13.10
guardring_ntap_20x10_w0p5_p0p5_nw    ntap with n-well, opening 20 x 10 µm              251.22
guardring_ntap_60x40_w1_p0p68_nw     ntap with n-well, opening 60 x 40 µm              2668.9
respair_rppd_10k_w0p5_n4_cc          rppd, 10 kΩ, w 0.5 µm, 4 segments                 129.81
respair_rhigh_200k_w1_n6_id          rhigh, 200 kΩ, w 1 µm, 6 segments                 653.62
respair_rsil_60k_w0p5_n50_cc         rsil, 60 kΩ, w 0.5 µm, 50 segments                6575.3
cappair_200f_a2                      200 fF, 2 x 2 array                               672.84
cappair_600f_a4_dm                   600 fF, 4 x 4 array, dummy ring                   3667.5
cappair_500f_a2                      500 fF, 2 x 2 array, the PPF pair                 1260.6
mirror_w1_l1_f4_r1x1_cc              pair, 1:1, w 1 µm, l 1 µm, 4 fingers              103.16
mirror_w1_l0p5_f4_r1x2x2_id          split, 1:2:2, w 1 µm, l 0.5 µm, 4 fingers         150.84
mirror_w2_l4_f4_r1x1x1_cc            pump, 1:1:1, w 2 µm, l 4 µm, 4 fingers            499.14
ringstage_wn0p15_wp0p3_l0p5_f2_c2    small, l 0.5 µm, 2 fingers, coupling 2            173.24
ringstage_wn0p3_wp0p6_l1_f4_c2       medium, l 1 µm, 4 fingers, coupling 2             331.99
ringstage_wn0p15_wp0p3_l1_f2_c2      cco, l 1 µm, 2 fingers, coupling 2                218.18
==================================== ============================================ ===========

The areas of the ring stages come from ``signoff run
signoff/primitives.toml`` after the ring-stage bench was added (section 5).
Every cell passes DRC and extraction. The resistor pairs, the capacitor
pairs, the mirrors and the ring stages pass LVS.
The six lone rings hold no device, which ``signoff`` does not judge, so
``checks/bare_lvs.sh`` compares their extracted ports with the schematic in
its place (open row in ``signoff/pending``).

1.2 Resistance arithmetic
-------------------------

Each segment is set for its extracted resistance at the typical corner:

    R_segment = rsh l / (w + 2 dw) + 2 ((rz - rqrc) / w + 15 Ω / cuts + 9 Ω)

The first term is the body with the kit's sheet resistance and width bias.
Each head keeps the model's remainder once the netlist is extracted, and
gains its contact cuts and its one Via1 from the extraction. The schematic
simulates with the model's full head (rz / w) instead, so a pair simulated
from its schematic reads low by 2 (15 / cuts + 9 - rqrc / w) a segment
(2.5 % for the PPF pair).

1.3 Capacitor-pair layout
-------------------------

A capacitor pair is a checkerboard of equal square cap_cmim units, each
drawn by the kit's Magic generator, in a 2 x 2 or 4 x 4 array. Units on
the diagonals of the checkerboard belong to A and the others to B, so
every row and column alternates and both capacitors share one centroid.
The units are placed 1.8 µm apart (the kit's 0.6 µm of Metal5 round each
MIM, and 0.6 µm between the Metal5 plates of neighbours). With
``dummies 1`` a ring of dummy units at the same pitch surrounds the array.
Their TopMetal1 patches and their Metal5 plates are joined round the ring,
and one via stack left of the first dummy takes both to SUB, so each dummy
is a shorted device on SUB.

The plates are wired as listed below.

======== =========== =========================================================
Net      Layer       Drawn as
======== =========== =========================================================
A1       TopMetal2   stripe on the left of every column, with TopVia2 cuts on
                     the TopMetal1 patch of each A unit, and a spine below the
                     array
B1       TopMetal2   stripe on the right of every column, cuts on each B unit,
                     spine above the array
A2       Metal4      stripe under the B1 stripe, with Via4 cuts to the Metal5
                     plate of each A unit, spine above the array
B2       Metal4      stripe under the A1 stripe, cuts to each B unit, spine
                     below the array
SUB      Metal1      the ptap guard ring, and the dummies' via stack
======== =========== =========================================================

The array mirrored about its vertical axis exchanges A and B, and each
plate's stripes face only the other capacitor's, so the wiring adds the
same capacitance to A and B. Every spine spans the whole array, so that
each spine passes the edge of one unit of either capacitor. A1 and B1 are
the top plates. The subcircuit's ports are A1, A2, B1 and B2, and SUB when
the cell has a guard ring or dummies.

Each unit is a square of side s, on a 0.01 µm grid, set so that the two
capacitors hold the requested c at the typical corner as extracted:

    C_unit = 1.5 fF/µm² s² + 2 × 0.04 fF/µm × 2 s + 0.021 fF/µm × 4 (s - 0.4 µm)

The first two terms are the area and edge capacitance of the kit's model
card. The third is the fringe from the edge of the unit's TopMetal1 patch
(0.2 µm inside the MIM) down to the Metal5 margin, which Magic's
extraction adds between the plates. Its coefficient was read from the
extracted cells of ``lib/``, which gave 0.0206 to 0.0216 fF/µm before the
term was added. Without it the three sizes read 0.47 % to 0.79 % high.

The parameters and their bounds are listed below.

============ ================================ ==================================
Parameter    Range                            Note
============ ================================ ==================================
c            whole fF, 1 to 100000            each capacitor
array        2 or 4                           units of a side
dummies      0 or 1                           default 0
guard        0 or 1                           default 1
============ ================================ ==================================

The side s must lie between 6.4 µm and the kit generator's 30 µm. The
least side lets two TopMetal2 stripes of 2 µm at a space of 2 µm land on
one unit's TopMetal1 patch. A 2 x 2 pair therefore holds 126 fF to
2715 fF, and a 4 x 4 pair 503 fF to 10861 fF.

1.4 Mirror layout
-----------------

A mirror is one row of sg13_lv_pmos fingers on one diffusion, drawn by the
kit's Magic generator with the gate contacts at the top only. A unit of
``fingers`` fingers starts and ends on a source column, so the row is a
sequence of two-finger groups, each a drain column between two gates, and
every group belongs to one device. Device k has ``fingers`` times its
ratio entry of fingers, and device 0 is the reference. One dummy finger at
each end has its gate, source and drain on VDD.

A centroid row is a palindrome of groups. The one device with an odd count
of groups, if there is one, takes the middle, so the centroid of every
device lies on the centre of the row. An interdigitated row gives group i
of a device with c groups the place (i + 1/2) n / c among the n groups of
the row, and hands out the places in that order (ties to the lower
device). The rows of the three sizes are listed below, one letter a group
(A for D0).

======= ====================== ==================================
Size    Pattern                Groups, left to right
======= ====================== ==================================
pair    centroid               A B B A
split   interdigitated         B C A B C B C A B C
pump    centroid               A B C C B A
======= ====================== ==================================

The nets are drawn as listed below.

======== ======== =========================================================
Net      Layer    Drawn as
======== ======== =========================================================
G        Metal1   strap over the gate contacts of the active fingers
VDD      Metal3   rail next to the row, tied to the ring's Metal1 at both
                  sides through a Via2 and a Via1
D0 to DN Metal3   one rail each, below the VDD rail
======== ======== =========================================================

Every source and drain column leaves the row on a Metal2 column, with a
Via1 at its contact and a Via2 only at its own rail. D0 is left open in the
cell, so that a cascode can be placed between it and G. The ring is an ntap
ring 0.5 µm wide on VDD with its n-well over the whole cell, 0.5 µm clear
of the row and the rails. Every port is labelled on its metal in the top
cell, and the subcircuit's ports are D0 to DN, G and VDD.

The parameters and their bounds are listed below. An illegal value stops
the generator before anything is drawn, with a message that names the
parameter and the bound.

============ ================================ ==================================
Parameter    Range                            Note
============ ================================ ==================================
w            0.15 to 10 µm on a 0.01 µm grid  finger width
l            0.13 to 10 µm on a 0.01 µm grid  gate length
fingers      2 to 16, even                    fingers of one unit
ratio        2 to 6 entries of 1 to 16        units of each device, reference first
pattern      centroid or interdigitated       default centroid
guard        0 or 1                           default 1
============ ================================ ==================================

A row holds at most 128 fingers besides its dummies, and a centroid row
allows at most one device with an odd count of two-finger groups. The kit's
generator grows each gate by half of w and l from its centre, and Magic's
0.005 µm grid then rounds a half step (w = 0.155 µm is drawn 0.16 µm wide),
so w and l take the 0.01 µm grid.

A cell drawn with guard 0 has no n-well tie of its own. It must be placed
in a tapped n-well on VDD, and alone it fails LVS (its body is a net of its
own) and DRC (LU.a). No size in ``lib/`` uses it.

The symbol ``xschem/lazuli/mirror.sym`` has the pins D0 to D5, G and VDD.
The pins past the last entry of ratio must stay unconnected, and they are
left out of the netlist.

2 Resistor-pair characterisation
================================

The testbench ``xschem/benches/respair_tb.sch`` holds all three pairs,
drives A1 and B1 from VDD with A2, B2 and SUB grounded, and prints the
resistance of A, its error against the requested value and the ratio
RA / RB - 1. The results of the sign-off run are listed below.

============================== ============== ================ ==============
Row                            Limit          Result           Where
============================== ============== ================ ==============
small resistance error         ±1 %           +0.082 %         tt
medium resistance error        ±1 %           +0.014 %         tt
PPF resistance error           ±1 %           +0.083 %         tt
small systematic ratio         ±0.02 %        +0.0015 %        ff_cold
medium systematic ratio        ±0.02 %        -0.00025 %       ff_cold
PPF systematic ratio           ±0.02 %        -0.00010 %       ff_cold
small ratio sigma              1.31 %         0.950 %          tt, 30 samples
medium ratio sigma             0.87 %         0.696 %          tt, 30 samples
PPF ratio sigma                0.082 %        0.0607 %         tt, 30 samples
============================== ============== ================ ==============

The PPF pair measured 60050 Ω on the extracted netlist, 0.080 % above the
closed-form 60002 Ω from 50 segments of 85.58 µm (``tests/test_respair_hand.py``
in the same run).

The mismatch limits are 1.4 times the sigma that the kit's mismatch model
gives the schematics over 200 samples (small 0.93 %, medium 0.62 %, PPF
0.059 %), from ``signoff sim`` of the same bench with ``--schematic
--samples 200`` at tt.

3 Capacitor-pair characterisation
=================================

The testbench ``xschem/benches/cappair_tb.sch`` places each size twice.
One copy drives A1 with 1 V AC and senses the current into A2, with B1,
B2 and SUB grounded, and the other does the same for B, so that no other
plate moves while one capacitor is measured. The bench prints C = Im(I) /
2πf at 1 MHz for A and B, the error of A against the requested value, and
the ratio CA / CB - 1. The results of the sign-off run are listed below.

============================== ============== ================ ==============
Row                            Limit          Result           Where
============================== ============== ================ ==============
small capacitance error        ±0.5 %         +0.130 %         tt
medium capacitance error       ±0.5 %         -0.063 %         tt
PPF capacitance error          ±0.5 %         +0.006 %         tt
small systematic ratio         ±0.02 %        0                all three
medium systematic ratio        ±0.02 %        0                all three
PPF systematic ratio           ±0.02 %        0                all three
small ratio sigma              0.174 %        0.128 %          tt, 30 samples
medium ratio sigma             0.092 %        0.0648 %         tt, 30 samples
PPF ratio sigma                0.109 %        0.0751 %         tt, 30 samples
============================== ============== ================ ==============

The systematic ratio is zero to the bench's printed digits, because the
extraction gives A and B equal wiring capacitance. Between the plates of
one capacitor it adds 1.33 fF (small), 4.37 fF (medium) and 2.10 fF (PPF),
and between the two top plates 6.9 fF, 35.6 fF and 8.7 fF. For the PPF the
latter lies between the two filter outputs when the top plates take them.

The mismatch limits are 1.4 times the sigma that the kit's mismatch model
gives the schematics over 200 samples (small 0.124 %, medium 0.066 %, PPF
0.078 %), from ``signoff sim`` of the same bench with ``--schematic
--samples 200`` at tt. These equal 1 % / sqrt(A) for each unit of area A
(µm²), combined over the units of the pair, within the scatter of 200
samples.

``tests/test_cappair_hand.py`` computes the PPF pair from its schematic's
units with the three terms of section 1.3, 500.02 fF, against the 500.03 fF
that the bench measured on the extracted netlist (+0.002 %, limit 0.2 %).

3.1 Further sizes
-----------------

Eight sizes were drawn at random within the parameter bounds (Python's
``random.seed(20261220)``, the side uniform between 6.4 and 30 µm, array,
dummies and guard uniform), and three more were taken at the bounds (the
least 2 x 2 pair, the largest 4 x 4 pair with dummies, and the least
4 x 4 pair with dummies and no guard ring). All eleven were signed off
outside CI with ``signoff run --only drc,lvs,pex,spec`` and a bench of the
same form. Every one passes DRC, LVS and extraction, every capacitance
error lies between -0.093 % and +0.138 % at tt, and every systematic ratio
is zero at all seven corners of the limits file. ``make geometry`` passes
on all eleven, which found that a pair without SUB still named a dummy net
in its description (mended). The results are listed below.

======================== ========== ============ ===============
Cell                     Error      Area (µm²)   Drawn as
======================== ========== ============ ===============
cappair_1096f_a2         -0.037 %   2300.5       random
cappair_4617f_a4         -0.056 %   8409.4       random
cappair_1287f_a2         -0.021 %   2618.3       random
cappair_345f_a2_dm       -0.093 %   3314.5       random
cappair_329f_a2_bare     -0.035 %   755.73       random
cappair_1664f_a2_bare    -0.011 %   2893.5       random
cappair_151f_a2_dm       +0.115 %   1855.2       random
cappair_373f_a2          -0.003 %   1021.5       random
cappair_126f_a2          -0.019 %   506.58       least 2 x 2
cappair_10861f_a4_dm     -0.040 %   39463        largest 4 x 4
cappair_503f_a4_dm_bare  +0.138 %   2910.4       least 4 x 4
======================== ========== ============ ===============

4 Current-mirror characterisation
=================================

The testbench ``xschem/benches/mirror_tb.sch`` holds all three mirrors.
Each reference is diode-connected (D0 to G) and fed by a current source
IREF, and each output drain is held at the reference's drain voltage by a
unity-gain VCVS behind a 0 V source that measures its current. IREF sets a
moderate overdrive, 2 ID/gm of about 0.17 V at tt, as listed below. VSG is
the bench's figure in the sign-off run, and 2 ID/gm comes from the change
of VSG for a ±1 % step of IREF on the schematic in ngspice.

======= ======= ============ ==============
Size    IREF    VSG at tt    2 ID/gm at tt
======= ======= ============ ==============
pair    4 µA    0.485 V      0.168 V
split   8 µA    0.501 V      0.171 V
pump    2 µA    0.482 V      0.172 V
======= ======= ============ ==============

The bench prints each output's current ratio I(Dk)/I(D0) and its error
against the ratio of finger counts in %. The results of the sign-off run
are listed below.

============================== ============== ================ ==============
Row                            Limit          Result           Where
============================== ============== ================ ==============
pair D1 ratio error            ±0.2 %         -0.028 %         ff_cold
split D1 ratio error           ±0.2 %         +0.020 %         ff_cold
split D2 ratio error           ±0.2 %         +0.011 %         ff_cold
pump D1 ratio error            ±0.2 %         -0.024 %         ff_cold
pump D2 ratio error            ±0.2 %         -0.028 %         ff_cold
pair D1 ratio sigma            2.78 %         1.96 %           tt, 30 samples
split D1 ratio sigma           3.44 %         2.20 %           tt, 30 samples
split D2 ratio sigma           3.39 %         2.28 %           tt, 30 samples
pump D1 ratio sigma            0.99 %         0.602 %          tt, 30 samples
pump D2 ratio sigma            1.00 %         0.716 %          tt, 30 samples
============================== ============== ================ ==============

Extracted with capacitance only, the mirrors give the schematics' ratio
errors (at most 0.004 % at tt), so the rest of the error with ``rc``
parasitics (up to 0.028 %) is the drop on the wiring. The ratio
limit of 0.2 % is a third of the smallest mismatch sigma, and one finger
more or less moves a ratio of these sizes by at least 12 %. At the four
crossing corners (``signoff sim`` of the same bench) the largest ratio
error was -0.027 % (pair at ss_cold and ss_rc_fast).

The mismatch limits are 1.4 times the sigma that the kit's mismatch model
gives the schematics over 200 samples (pair 1.98 %, split 2.45 % and
2.42 %, pump 0.708 % and 0.714 %), from ``signoff sim`` of the same bench
with ``--schematic --samples 200`` at tt.

``tests/test_mirror_hand.py`` compares each ratio of the tt run with the
ratio of summed W/L from the schematic's finger counts, within 0.5 %, which
is less than one finger of the largest device that the generator accepts.
The worst output of the sign-off run was pump D2 at -0.024 %.

4.1 Further sizes
-----------------

Six further sizes were drawn at random within the parameter bounds
(Python's ``random.Random(20261220)``, w and l log-uniform, guard 1, draws
that the check refuses drawn again) and signed off outside CI with
``signoff run --only drc,lvs,pex``. All six pass DRC, LVS and extraction
with ``rc`` parasitics.

========================================= ==========
Cell                                      Area (µm²)
========================================= ==========
mirror_w0p25_l8p67_f8_r8x5x1_cc              6290.4
mirror_w3p09_l0p27_f8_r1x12_cc                593.23
mirror_w0p55_l1p4_f16_r3x3_id                1014.5
mirror_w0p83_l0p2_f4_r16x1x11_cc              455.66
mirror_w0p86_l0p37_f4_r11x2x7_cc              427.1
mirror_w0p44_l0p19_f16_r7x1_cc                432.08
========================================= ==========

Seven sizes at the edges of the bounds (w 0.15 µm with l 0.13 µm, w and l
of 10 µm, 128 fingers of w and l of 10 µm, six devices, 16-finger units)
pass DRC, LVS and extraction in the same way.

5 Ring-stage characterisation
=============================

A ring stage is one current-starved pseudo-differential delay cell. Its
devices are listed below, each a row of fingers of the same w and l.

====== ============ ======= ===== ======= ========== ===================
Device Type         Drain   Gate  Source  Fingers    Role
====== ============ ======= ===== ======= ========== ===================
MNP    sg13_lv_nmos OUTP    INP   VSS     fingers    inverter P
MPP    sg13_lv_pmos OUTP    INP   VS      fingers    inverter P
MNN    sg13_lv_nmos OUTN    INN   VSS     fingers    inverter N
MPN    sg13_lv_pmos OUTN    INN   VS      fingers    inverter N
TNP    sg13_lv_nmos OUTN    VDD   INP     coupling   gate from INP
TPP    sg13_lv_pmos OUTN    VSS   INP     coupling   gate from INP
TNN    sg13_lv_nmos OUTP    VDD   INN     coupling   gate from INN
TPN    sg13_lv_pmos OUTP    VSS   INN     coupling   gate from INN
====== ============ ======= ===== ======= ========== ===================

The NMOS widths are wn and the PMOS widths wp. NMOS bodies are on VSS and
PMOS bodies on VDD. The ports are listed below in subcircuit order.

====== ========= ===========================================================
Port   Direction Description
====== ========= ===========================================================
INP    input     inverter P, from OUTP of the stage before
INN    input     inverter N, from OUTN of the stage before
OUTP   output    to INP of the stage after
OUTN   output    to INN of the stage after
VS     supply    starved source of both inverters' PMOS, fed by a current
VDD    supply    PMOS bodies, gates of the NMOS coupling devices
VSS    supply    NMOS sources and bodies, gates of the PMOS coupling devices
====== ========= ===========================================================

The parameters and their bounds are listed below.

============ ================================ ==================================
Parameter    Range                            Note
============ ================================ ==================================
wn, wp       0.15 to 10 µm on a 0.01 µm grid  finger widths
l            0.13 to 10 µm on a 0.01 µm grid  gate length of every device
fingers      2 to 16, even                    fingers of each inverter device
coupling     2 to 16, even                    fingers of each coupling device
============ ================================ ==================================

The check accepts wp from 0.15 µm, but the device layer stops on a PMOS
finger of 0.15 µm to 0.17 µm (open row in ``signoff/pending``). No size in
``lib/`` uses one.

5.1 Testbench
-------------

The testbench ``xschem/benches/ringstage_tb.sch`` holds a nine-stage ring
of each size. Stage k takes OUTP and OUTN of stage k - 1 on INP and INN,
and stage 1 takes those of stage 9, so each path is a ring of nine
inverters. The VS pins of a ring are joined and fed from VDD by an ideal
current source. Each ring starts from node voltages of 0 V and 0.6 V in
turn round the ring. A first transient of 1.1 µs (0.5 ns step) runs every
ring at its floor current, and a second one of 0.8 µs runs it at its
largest current.

In each run the bench measures OUTP of stage 9 from 0.55 µs (0.4 µs in the
second run). Five rising crossings of its mean level give the frequency
over four periods. The swing over those four periods must be at least
0.1 V and at least 90 % of the swing over the four periods before, or the
frequency is printed as -1. A ring that gives fewer than five crossings
leaves a measurement undefined, and ngspice's error voids the run, so
every row of the bench fails. The figures are listed below, for run R
(floor or max) and size S.

======================== ======= ============================================
Figure                   Unit    Meaning
======================== ======= ============================================
i_R_S_ua                 µA      current of the source
f_R_S_mhz                MHz     frequency, or -1
swing_R_S_v              V       swing of OUTP of stage 9
vs_R_S_v                 V       mean V(VS)
range_S                  1       f_max_S_mhz / f_floor_S_mhz
======================== ======= ============================================

5.2 Sizes and currents
----------------------

The start current of a ring is the least source current at which it holds
a steady swing of 0.1 V. It was found by bisection of the source current
outside CI, with ngspice on the extracted netlists of the sign-off run and
the bench's criterion over 2 µs, and each figure below lies within 10 %
above the true start. Every ring needs the most current at ff_cold, where
the coupling gates are strongest. Each floor current is about 1.45 times
the start current at ff_cold. The CCO's largest current is 20 µA, which
leaves 5 µA of the 25 µA budget of the CCO and level shifter to the level
shifter, and the other sizes run at twice their floor. The sizes and
currents are listed below.

======= ====== ====== ====== ======= ======== ======= ======= ===============
Size    wn     wp     l      fingers coupling Floor   Largest Start, ff_cold
======= ====== ====== ====== ======= ======== ======= ======= ===============
small   0.15   0.3    0.5    2       2        24 µA   48 µA   16.3 µA
medium  0.3    0.6    1      4       2        22 µA   44 µA   15.1 µA
cco     0.15   0.3    1      2       2        13 µA   20 µA   9.2 µA
======= ====== ====== ====== ======= ======== ======= ======= ===============

The start currents at tt and ss_hot were 9.3 µA and 4.8 µA (small),
8.9 µA and 5.2 µA (medium), and 5.1 µA and 2.8 µA (cco).

5.3 Results
-----------

The figures of the sign-off run are listed below (extracted netlists,
wiring capacitance only).

======= ======== ============ ============ ============ ============ =======
Size    Corner   f at floor   Swing        f at largest Swing        Range
======= ======== ============ ============ ============ ============ =======
small   tt       26.70 MHz    0.521 V      42.49 MHz    0.861 V      1.59
small   ss_hot   23.55 MHz    0.793 V      42.59 MHz    1.024 V      1.81
small   ff_cold  41.63 MHz    0.265 V      47.74 MHz    0.582 V      1.15
medium  tt       12.27 MHz    0.426 V      18.32 MHz    0.711 V      1.49
medium  ss_hot   10.35 MHz    0.655 V      19.01 MHz    0.842 V      1.84
medium  ff_cold  17.59 MHz    0.241 V      20.94 MHz    0.494 V      1.19
cco     tt       11.66 MHz    0.498 V      14.42 MHz    0.716 V      1.24
cco     ss_hot   9.99 MHz     0.772 V      14.37 MHz    0.918 V      1.44
cco     ff_cold  17.80 MHz    0.256 V      19.13 MHz    0.428 V      1.07
======= ======== ============ ============ ============ ============ =======

The rows that each ring oscillates at its floor current pass at all three
corners. In every run the swings over the two windows agreed to within
0.1 %, so no ring was still settling.

When a ring oscillates, the oscillation is cleanly differential. The
fundamental of each of the 18 nodes of the extracted CCO ring at 20 µA
and tt (2 µs transient outside CI) has the same amplitude within 0.1 %,
OUTN of every stage lies 179.9° to 180.1° from its OUTP, and each stage
delays by 200°, as a ring of nine inverters must.

5.4 Coupling gates
------------------

The coupling gates of stage k join OUTP of stage k - 1 to OUTN of stage k,
and OUTN of stage k - 1 to OUTP of stage k. In a ring of nine stages these
joins chain all 18 nodes into one loop. The gates see the whole supply on
their gates, while the inverters run from V(VS), which lay between
0.665 V and 1.050 V in the sign-off run. At a low current the gates
therefore pull each node towards its neighbours in the loop harder than
the inverters drive it, and the ring rests at the one voltage where every
inverter's input equals its output. Below its start current the extracted
CCO ring held all 18 nodes at 0.251 V with V(VS) at 0.736 V (6 µA,
ff_cold). The first CCO size of ``lib/`` (wn 0.5 µm, wp 1 µm, l 0.5 µm, 2
fingers, coupling 2) held all nodes at 0.283 V on its schematic at 10 µA
and tt, stayed at one DC point at 20 µA, and oscillated at 40 µA
(92.6 MHz, swing 0.26 V).

Above the start current the swing grows with the current, and the
frequency follows slowly. From the floor to the largest current the CCO
ring's frequency rises by 7 % at ff_cold and 44 % at ss_hot.

The parallel tracks of the cell lower every frequency further. The
wiring capacitance between the tracks of INP and INN, and of OUTP and
OUTN, joins nodes that move in opposite directions. It is listed below for
each size, with the whole wiring capacitance of one node weighted as in
section 5.6. On its schematic the CCO size ran at 36.0 MHz at 13 µA and
tt, 3.1 times its extracted frequency.

======= ============ ============== ==================
Size    INP to INN   OUTP to OUTN   Weighted, one node
======= ============ ============== ==================
small   5.4 fF       4.5 fF         29.4 fF
medium  11.8 fF      7.9 fF         56.6 fF
cco     6.3 fF       5.2 fF         34.0 fF
======= ============ ============== ==================

5.5 CCO range
-------------

The CCO runs at 4 f_lock, which is 17 MHz to 41 MHz before rsil's own
capacitance lowers it by 10 % to 20 %, so the CCO must cover 13.6 MHz to
36.9 MHz at every corner. The rows leave about 10 % beyond each end, as
listed below.

=========================== =============== ============================ ======
Row                         Limit           Result                       Status
=========================== =============== ============================ ======
ringstage_cco_low_end       at most 12 MHz  9.99 MHz (ss_hot) to 17.80   fails
                                            MHz (ff_cold) at 13 µA       at ff_cold
ringstage_cco_high_end      at least 41 MHz 14.37 MHz (ss_hot) to 19.13  fails
                                            MHz (ff_cold) at 20 µA       at all
=========================== =============== ============================ ======

Both rows are open in ``signoff/pending``. Of the five sizes extracted
during the sizing, the CCO size reaches the highest frequency at 20 µA
among those whose floor at ff_cold lies below 20 µA. None of 21 sizes simulated on their schematics during
the sizing (wn 0.15 µm to 0.5 µm, l 0.13 µm to 3 µm, 2 to 16 fingers)
covered both ends within 20 µA even at tt. A shorter gate length raises
the start current (16.3 µA at l 0.5 µm against 9.2 µA at l 1 µm, both
extracted at ff_cold), and a longer one lowers the frequency (17.9 MHz at
16 µA for wn 0.15 µm, wp 0.15 µm, l 2 µm, on its schematic at tt), so the
limit comes from the circuit rather than from the size. The circuit is
left to the lead engineer.

5.6 Hand calculation
--------------------

``tests/test_ringstage_hand.py`` estimates the frequency of the medium
ring at its largest current at ss_hot from the stage delay:

    f = 1 / (2 N t_d),  t_d = C V / I

N is the number of stages (9), V the bench's swing, and I the source
current, which charges one node at a time. C is the charge per volt on one
node. Its device part comes from an operating point of one schematic
stage at the corner with every port held (INP at 0 V and OUTP at V(VS), then the
reverse), as the mean of the PSP charge derivatives (cgg, cdd, css, cjd,
cjs) of the terminals on the node, with the inverters' gate-drain terms
counted twice. Its wiring part comes from the extracted cell, with each
capacitor weighted 2 to a node that moves the opposite way, 1 to a rail,
and 0 to the node that a coupling gate ties it to. The sign-off run gave
58.6 fF of devices, 56.6 fF of wiring, a swing of 0.842 V and 44 µA, so
t_d = 2206 ps and the estimate is 25.19 MHz against the bench's 19.01 MHz
(-24.5 %, limit ±35 %). A bench figure off by a factor of 2 would lie at
+51 % or -62 %.

The estimate leaves out the inverters' crowbar current and the current
through the coupling gates. At the other 17 points of the same run the
bench lay 37 % to 68 % below it, most at ff_cold and at the floor
currents, where the swing is smallest and the gates strongest, so the
check is made at this one point. The cases in
``tests/cases/ringstage_hand/`` hold figures just inside and just past
the limit on both sides, a factor of 2, a stopped ring (-1), missing,
garbled, repeated and non-finite figures, and missing or garbled probe
and extraction input. Every case that must fail does.

6 Geometry check
================

``geometry/check.py`` reads each built GDS beside its matched-group
description (``build/groups/CELL.json``), flattens the cell named in the
description, traces its nets with KLayout and names them from the labels
on datatype 25 of each metal. ``make geometry`` runs it on every cell of
``lib/``, and ``make test`` runs it with its cases
(``tests/test_geometry.sh``). It prints one ``PASS`` or ``FAIL`` line for
each group and each ring, and exits non-zero when any line is not a
``PASS``. A missing, unreadable or incomplete GDS or description, a label
that the description names but the cell lacks, and an unknown device kind
each give a ``FAIL`` line.

6.1 Units and members
---------------------

The unit devices are found from the device layers alone, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 34 26 26

   * - Device
     - Unit
     - w and l
     - Terminals
   * - rsil
     - rectangular poly body under RES
     - width across, length between the heads
     - GatPoly head at each end
   * - rppd
     - body under PolyRes, pSD and SalBlock, without nSD
     - as rsil
     - as rsil
   * - rhigh
     - body under PolyRes, pSD, nSD and SalBlock
     - as rsil
     - as rsil
   * - cap_cmim
     - MIM rectangle wholly over one Metal5 plate
     - x extent, y extent
     - top plate through Vmim, Metal5 plate
   * - sg13_lv_pmos
     - gate (GatPoly over Activ) inside NWell, without ThickGateOx
     - width along the diffusion edges, length between them
     - gate, both diffusions
   * - sg13_lv_nmos
     - gate outside NWell, without ThickGateOx
     - as sg13_lv_pmos
     - as sg13_lv_pmos

A resistor member holds the bodies of the series chain from its first net
to its second, and every step of the chain must find exactly one unused
body that leads on. A cap_cmim member holds every MIM whose top and bottom
plates lie on its two nets, top first. A MOS member holds every gate that
touches all of its nets. When a gate touches the nets of several members,
it goes to the one member whose nets lie on its diffusions alone, so that
a diode-connected reference does not claim the other fingers through
their gates. A dummy is a unit outside every member whose terminals, the
gate included, all lie on the dummy nets.

6.2 Limits
----------

The limits of a group are listed below. The grid step is 0.005 µm, the
kit's drawing grid, and a centroid is the mean of its units' centres.

====================== ===========================================================
Item                   Passes when
====================== ===========================================================
count                  each member and the dummies hold as many units as described
claim                  every unit of the group's device kind is in exactly one
                       member or in the dummies
size                   w and l of every member and dummy unit are within 0.005 µm
                       of the description
centroid pattern       no two member centroids lie more than 0.005 µm apart
interdigitated pattern every member centroid lies within one unit pitch of the
                       centroid of all member units
====================== ===========================================================

The unit pitch is the least distance between the centres of two member
units in the layout. Note that two blocks of two units each (A A B B) also
meet the interdigitated limit, at exactly one pitch.

6.3 Guard rings
---------------

The band of a ring is the area between its opening and the opening grown
by the ring's width, and its centre line is the opening grown by half the
width. A ring passes when:

* Activ, Metal1 and the ring's implant (pSD for ptap, NWell for ntap)
  cover the whole band, and NWell (ptap) or pSD (ntap) lies nowhere on it,
* the Activ over the band is one polygon with exactly one hole, and the
  hole holds the opening,
* no stretch of the centre line between two neighbouring contact centres
  is longer than twice the pitch less one grid step, each contact centre in
  the band being taken to its nearest point on the centre line,
* the Metal1 at the middle of each side is on the net that the record
  names.

The contact limit follows the generator, which places contacts at the
pitch from one corner of each side and leaves the rest of the side to its
last stretch. That stretch reaches twice the pitch less one grid step
(0.995 µm at a pitch of 0.5 µm), and one missing contact makes a stretch
of two pitches, which fails.

6.4 Results
-----------

The lines of ``make geometry`` for the cells of ``lib/`` are listed below,
from the clean-clone run of ``.ci/run`` (under 0.5 s of wall time for all
fifteen cells).

==================================== ======== ====================================================
Cell                                 Item     Figures
==================================== ======== ====================================================
cappair_200f_a2                      pair     A 2, B 2, dummies 0, centroid distance 0 µm
cappair_200f_a2                      ring1    204 contacts, longest stretch 0.690 µm
cappair_600f_a4_dm                   pair     A 8, B 8, dummies 20, centroid distance 0 µm
cappair_600f_a4_dm                   ring1    478 contacts, longest stretch 0.970 µm
cappair_500f_a2                      pair     A 2, B 2, dummies 0, centroid distance 0 µm
cappair_500f_a2                      ring1    280 contacts, longest stretch 0.670 µm
guardring_ptap_2x2_w0p5_p0p5         ring1    20 contacts, longest stretch 0.500 µm
guardring_ptap_20x10_w0p5_p0p5       ring1    124 contacts, longest stretch 0.500 µm
guardring_ptap_60x40_w1_p0p68        ring1    298 contacts, longest stretch 1.160 µm
guardring_ntap_2x2_w0p5_p0p5         ring1    20 contacts, longest stretch 0.500 µm
guardring_ntap_20x10_w0p5_p0p5_nw    ring1    124 contacts, longest stretch 0.500 µm
guardring_ntap_60x40_w1_p0p68_nw     ring1    298 contacts, longest stretch 1.160 µm
mirror_w1_l1_f4_r1x1_cc              mirror   D0 4, D1 4, dummies 2, centroid distance 0 µm
mirror_w1_l1_f4_r1x1_cc              ring1    82 contacts, longest stretch 0.600 µm
mirror_w1_l0p5_f4_r1x2x2_id          mirror   D0 4, D1 8, D2 8, dummies 2, centroid offset
                                              0.880 µm at a pitch of 0.880 µm
mirror_w1_l0p5_f4_r1x2x2_id          ring1    106 contacts, longest stretch 0.660 µm
mirror_w2_l4_f4_r1x1x1_cc            mirror   D0 4, D1 4, D2 4, dummies 2, centroid distance 0 µm
mirror_w2_l4_f4_r1x1x1_cc            ring1    278 contacts, longest stretch 0.650 µm
respair_rppd_10k_w0p5_n4_cc          pair     A 4, B 4, dummies 2, centroid distance 0 µm
respair_rppd_10k_w0p5_n4_cc          ring1    86 contacts, longest stretch 0.650 µm
respair_rhigh_200k_w1_n6_id          pair     A 6, B 6, dummies 2, centroid offset
                                              0.740 µm at a pitch of 1.480 µm
respair_rhigh_200k_w1_n6_id          ring1    198 contacts, longest stretch 0.990 µm
respair_rsil_60k_w0p5_n50_cc         pair     A 50, B 50, dummies 2, centroid distance 0 µm
respair_rsil_60k_w0p5_n50_cc         ring1    646 contacts, longest stretch 0.980 µm
ringstage_wn0p15_wp0p3_l0p5_f2_c2    nmos     P 2, N 2, TP 2, TN 2, dummies 0, centroid distance
                                              0 µm
ringstage_wn0p15_wp0p3_l0p5_f2_c2    pmos     P 2, N 2, TP 2, TN 2, dummies 0, centroid distance
                                              0 µm
ringstage_wn0p3_wp0p6_l1_f4_c2       nmos     P 4, N 4, TP 2, TN 2, dummies 0, centroid distance
                                              0 µm
ringstage_wn0p3_wp0p6_l1_f4_c2       pmos     P 4, N 4, TP 2, TN 2, dummies 0, centroid distance
                                              0 µm
ringstage_wn0p15_wp0p3_l1_f2_c2      nmos     P 2, N 2, TP 2, TN 2, dummies 0, centroid distance
                                              0 µm
ringstage_wn0p15_wp0p3_l1_f2_c2      pmos     P 2, N 2, TP 2, TN 2, dummies 0, centroid distance
                                              0 µm
==================================== ======== ====================================================

The ring-stage lines come from ``make geometry`` after the ring-stage sizes
were added. Every line passes. The primitives configuration holds two faults that only
this check can catch. ``signoff`` plants each in a copy of the project,
rebuilds the layouts and runs ``make geometry``:

* ``guardring_segment_gap`` draws each ring without its right side, and
  the check fails with "not one closed loop" on every ring,
* ``cappair_centroid_swap`` trades the first A unit of every capacitor pair
  with its B neighbour in the first row, which keeps the counts, DRC and
  LVS clean, and the check fails with "centroids lie" on every pair.

7 Bench cost
============

The cost of each bench is listed below. The respair figure comes from
``signoff run signoff/primitives.toml --only spec``, and those of cappair,
mirror and ringstage from ``/usr/bin/time`` on ``signoff sim`` of the bench
alone at the three corners (and over the 30 samples where a row asks for
them), on this machine (8 cores).

============ ==================================== ============ ===========
Bench        Runs                                 CPU minutes  Wall time
============ ==================================== ============ ===========
respair      3 corners and 30 samples at tt       3.3          30 s
cappair      3 corners and 30 samples at tt       0.48         10 s
mirror       3 corners and 30 samples at tt       0.40         8 s
ringstage    3 corners                            3.6          80 s
============ ==================================== ============ ===========

The ring-stage bench ran while other flows shared the machine. Its
extracted rings hold 504 devices (the extracted cells split every finger
into its own device), and its two transients take 2209 and 1609 time
points, so it costs about 37 µs of CPU per device per time point.

A whole ``.ci/run`` on a clean clone of step 2 took 76 s of wall time and
5.2 CPU minutes. Its sign-off run spent 30 s on the benches, 10 s on DRC
and 7 s on the two faults.
