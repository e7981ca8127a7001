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

============================================ ============================================ ===========
Cell                                         Parameters                                    Area (µm²)
============================================ ============================================ ===========
guardring_ptap_2x2_w0p5_p0p5                 ptap, opening 2 x 2 µm                              9.36
guardring_ptap_20x10_w0p5_p0p5               ptap, opening 20 x 10 µm                          232.92
guardring_ptap_60x40_w1_p0p68                ptap, opening 60 x 40 µm, ring 1 µm               2610.2
guardring_ntap_2x2_w0p5_p0p5                 ntap, opening 2 x 2 µm                             13.10
guardring_ntap_20x10_w0p5_p0p5_nw            ntap with n-well, opening 20 x 10 µm              251.22
guardring_ntap_60x40_w1_p0p68_nw             ntap with n-well, opening 60 x 40 µm              2668.9
respair_rppd_10k_w0p5_n4_cc                  rppd, 10 kΩ, w 0.5 µm, 4 segments                 129.81
respair_rhigh_200k_w1_n6_id                  rhigh, 200 kΩ, w 1 µm, 6 segments                 653.62
respair_rsil_60k_w0p5_n48_cc_r8              rsil, 60 kΩ, w 0.5 µm, 48 segments, run 8         6575.1
respair_rppd_10k_w0p5_n4_id_bare             rppd, 10 kΩ, w 0.5 µm, 4 segments, bare            86.02
respair_rsil_1k913_w2p17_n6_cc               rsil, 1913 Ω, w 2.17 µm, 6 segments               3441.0
respair_rsil_1k006_w2p11_n6_id               rsil, 1006 Ω, w 2.11 µm, 6 segments               1703.6
respair_rsil_1k379_w1p17_n4_cc               rsil, 1379 Ω, w 1.17 µm, 4 segments                935.89
respair_rhigh_4k083_w1p77_n4_cc              rhigh, 4083 Ω, w 1.77 µm, 4 segments               188.17
cappair_200f_a2                              200 fF, 2 x 2 array                               672.84
cappair_600f_a4_dm                           600 fF, 4 x 4 array, dummy ring                   3667.5
cappair_500f_a2                              500 fF, 2 x 2 array, the PPF pair                 1260.6
mirror_w1_l1_f4_r1x1_cc                      pair, 1:1, w 1 µm, l 1 µm, 4 fingers              103.16
mirror_w1_l0p5_f4_r1x2x2_id                  split, 1:2:2, w 1 µm, l 0.5 µm, 4 fingers         150.84
mirror_w2_l4_f4_r1x1x1_cc                    pump, 1:1:1, w 2 µm, l 4 µm, 4 fingers            499.14
mirror_w0p5_l0p5_f4_r1x2_cc_bare             bare, 1:2, w 0.5 µm, l 0.5 µm, 4 fingers           54.02
preamp_wn1_wp2_l0p5_f2                       small, wn 1, wp 2, l 0.5 µm, 2 fingers             83.84
preamp_wn2_wp4_l10_f2_en                     comparator, wn 2, wp 4, l 10 µm, enable           1046.1
preamp_wn1_wp2_l0p13_f2_en_latch             latch, wn 1, wp 2, l 0.13 µm, enable              117.12
ringstage_wn0p15_wp0p3_l0p5_wc0p15_lc2_f2_c2 small, l 0.5 µm, lc 2 µm                          254.18
ringstage_wn0p3_wp0p6_l0p3_wc0p15_lc3_f2_c2  medium, l 0.3 µm, lc 3 µm                         302.67
ringstage_wn0p5_wp1_l0p13_wc0p15_lc2_f2_c2   cco, l 0.13 µm, lc 2 µm                           257.80
gate_inv_x1                                  inverter, drive 1                                  17.96
gate_inv_x4                                  inverter, drive 4                                  45.16
gate_nand2_x1                                NAND2, drive 1                                     27.94
gate_nor2_x1                                 NOR2, drive 1                                      27.94
gate_tg_x1                                   transmission gate, drive 1                         18.87
gate_dff_x1                                  D flip-flop with reset, drive 1                   249.05
============================================ ============================================ ===========

The PPF pair's area comes from the sign-off run of ``make test`` on commit
033cb7d (2026-12-20), which drew it with 48 segments at run 8
(section 1.2). Every cell passes DRC and extraction, and every cell that
holds a device passes LVS. The six lone rings hold no device, which
``signoff`` does not judge, so ``checks/bare_lvs.sh`` compares their
extracted ports with the schematic in its place (open row in
``signoff/pending``).
The two cells without a ring (``guard 0``) are described in section 1.6,
which also names the run of their areas.

1.2 Resistance arithmetic
-------------------------

Each resistor is set for its extracted resistance at the typical corner,
its segments and their heads together with its wiring:

    R = nseg R_segment + R_wiring

    R_segment = rsh l / (w + 2 dw)
                + 2 ((rz - rqrc) / w + 15 Ω / cuts + 0.0448 Ω/µm (w - 0.38 µm) + 9 Ω)

    R_wiring = 0.110 Ω/sq L_metal1 / 0.3 µm + 0.088 Ω/sq L_metal2 / 0.3 µm

The first term of R_segment is the body with the kit's sheet resistance
and width bias. Each head keeps the model's remainder once the netlist is
extracted, and gains from the extraction its contact cuts, the Metal1
strip over them (section 2.2) and its one Via1. L_metal1 is the length of
the Metal1 stubs from each head's contacts to its Via1 on a routing row
(0.45 µm for the near row, 1.05 µm for the far one and 1.65 µm for the
pins), and L_metal2 that of the Metal2 links and straps between those
vias, both 0.3 µm wide, at Magic's sheet resistance. The segment length
is set from (r - R_wiring) / nseg and rounded to 0.01 µm, the grid that
the kit's centred resistor needs. That rounding is the largest error left
(section 2.3). The schematic simulates with the model's full head
(rz / w) and no wiring instead, so a pair simulated from its schematic
reads low by 2 (15 / cuts + 0.0448 Ω/µm (w - 0.38 µm) + 9 - rqrc / w) a
segment and by its wiring (2.5 % for the PPF pair, which read 2.48 % low
at tt in the schematic run on commit 033cb7d that section 2 names).

The two resistors of a pair are wired alike. A's links lie on the near
row at the top and on the far row at the bottom, and B's the other way
round. A enters its first column at the bottom and B at the top, so that
each has as many links on the near rows as the other. In the
interdigitated pattern every link spans two column pitches. In the
centroid pattern at run 1, A's columns lie one pitch outside B's at both
ends, so B takes its first and its last pair of columns in reverse, which
lengthens its links by the two pitches that A's span more. A centroid
pair of two segments has no pair to reverse, and B's two pins stand one
pitch out from their columns, at the ends of Metal2 straps as wide as the
links. Both resistors then have the same Metal1 and Metal2 lengths, vias
and contact cuts. A pin over its own column has a Metal2 pad 0.4 µm
square, and a pin at the end of a strap has none, so that the strap's
squares are the ones counted.

With ``run`` k above 1 (default 1), each resistor takes k columns side by
side in the centroid pattern. The columns are placed in groups of k
columns of A, 2k of B and k of A, so that a pair reads
D A^k B^2k A^2k B^2k ... A^k D, and every group has A and B centred on its
own middle. A pair then has nseg / k boundaries between a column of A and
a column of B, in place of nseg at run 1. The parameter check refuses a
centroid nseg that is not a multiple of 2k, and every run above 1 with
the interdigitated pattern, because the geometry check allows an
interdigitated member centroid only one pitch from the group's
(section 8.2). The cell name gains ``_rK`` after the pattern tag when k is
above 1, and a pair of run 1 keeps its name and its views.

B's columns lie k pitches inside A's at both ends, so B's links would span
2k pitches fewer than A's. B takes its first and its last pair of columns
in reverse as at run 1, which gains two pitches. A longer reversal gains
nothing more, because a chain that turns back across more than one column
lays two of its links on one routing row over each other. B makes up the
other 2 (k - 1) pitches in Metal2 straps along its pin row at the top,
k - 1 pitches at each terminal. Only B's pins lie on that row, so the
straps meet no other Metal2.

The PPF pair (48 segments, run 8) has 6 boundaries between A and B, where
the former pair of 50 segments in ABBA groups had 50, and B's straps are
7 pitches (4.76 µm) long at each terminal. A and B carry anti-phase
signals in the sensor's polyphase filter, so each boundary couples them
through the bodies on either side. The extraction of the sign-off run
couples neighbouring bodies of the PPF pair by 6.54 fF (6.26 fF for the
former pair's shorter segments, from ``signoff run --only pex`` on commit
7cf643f), which gives 39 fF between the bodies of A and B in place of
313 fF.

``tests/unit/arithmetic.test`` checks the wiring at 301 sizes of run 1
and at 300 centroid sizes with runs of 2 to 12 (seed 48), each drawn at
random within the parameter bounds. At every size both resistors have the
same Metal1 and Metal2 lengths and vias, as many links on the near rows,
and no two links of one chain on one row that meet.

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
device lies on the centre of the row. An interdigitated row is filled one
device at a time, the devices with fewer groups first, and group i of a
device with c groups takes the free place nearest to (i + 1/2) n / c - 1/2
of the n places (the lower one on a tie). Pairs of places are then
swapped while a swap lowers the largest distance of a device's mean place
from the row's centre. A size whose interdigitated row still leaves a
device more than one finger pitch from the centre is refused (two lone
groups in an odd count of places, for example). Handing out the places in
the order of the wishes alone, as the first drawing did, left D0 of a
1:2:3:4:5:6 row of two-finger units one group off the centre, which the
geometry check failed. The rows of the three sizes are listed below, one letter a group
(A for D0).

======= ====================== ==================================
Size    Pattern                Groups, left to right
======= ====================== ==================================
pair    centroid               A B B A
split   interdigitated         C B A B C C B A B C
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
w            0.15 to 10 µm on a 0.01 µm grid  finger width, 0.24 µm or more
                                              where l is 0.3 µm or more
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

A cell drawn with guard 0 has no ring, and its n-well is tied to VDD by an
ntap strip 0.5 µm high above the gate strap. The strip spans the
diffusion, is contacted every 0.5 µm and keeps 0.22 µm from the strap,
because both are wide Metal1 on a long parallel run (M1.e). The row's
n-well is extended to enclose the strip by 0.31 µm. The outer source
columns of the two end dummies reach up to the strip on Metal1, so the
strip lies on the VDD rail through their Via1 and Via2. The farthest point
of the diffusion lies 10.66 µm from the strip (at w = 10 µm), within the
20 µm of LU.a at any length of row.

The symbol ``xschem/lazuli/mirror.sym`` has the pins D0 to D5, G and VDD.
The pins past the last entry of ratio must stay unconnected, and they are
left out of the netlist.

1.5 Row layout of the preamplifier, ring stage and gates
---------------------------------------------------------

``preamp``, ``ringstage`` and ``gate`` share one layout, drawn by
``tcl/lazuli/cmos.tcl``. Each generator defines its circuit once as a
table of devices, and writes the subcircuit and the layout from that table
by separate code. Every finger is one sg13_lv_nmos or sg13_lv_pmos device
of one gate (nf 1) from the kit's Magic generator. The NMOS fingers form
one row over a ptap strip on VSS, with their gate contacts on top, and the
PMOS fingers form one row under an ntap strip on VDD, with their gate
contacts below, in one n-well that holds the PMOS row and the ntap strip.
Both strips are 0.5 µm high and contacted every 0.5 µm.

A source or drain on its row's rail is joined to the strip by Metal1. Every
other terminal leaves its finger on a Metal2 stub, with a Via1 at the
contact column or on a landing over the gate contact, and reaches a Metal3
track of its net through a Via2. The tracks lie in four channels, listed
below from the bottom.

======= ============================================= ======================
Channel Stubs                                         Between
======= ============================================= ======================
A       NMOS sources and drains off VSS               ptap strip, NMOS row
Bn      NMOS gates                                    NMOS row, Bp
Bp      PMOS gates                                    Bn, PMOS row
C       PMOS sources and drains off VDD               PMOS row, ntap strip
======= ============================================= ======================

A stub never leaves its channel, so the stubs of the two rows never meet,
and the stubs within one channel are at least 0.51 µm apart because they
come from distinct contact columns or gates. A channel's tracks are packed
left edge first, one net a track, 0.5 µm apart. A generator may give an
order of nets instead, and each net then takes a level of its own in that
order, with an empty level where two nets that are not quiet would
otherwise run side by side across a break in the order. A net with tracks in two or
more channels is joined by one Metal4 connector with a Via3 at each of its
tracks, and VDD or VSS with a track has a connector down or up to its strip
through a via stack. Connectors are placed near the middle of their net's
pins and kept 0.42 µm apart, which is the only rule that Metal4 has to
meet. Ports are labelled on the strips (VDD, VSS) and on each net's lowest
track, and every other net carries a plain label there for the geometry
check.

The finger figures (contact columns, gate contact, box) come from
``lazuli::kit::mos_unit``, which reproduces the kit's generator at every
width and length of the parameter ranges: below a width of 0.30 µm the
diffusion widens at the contacts, and a PMOS finger below 0.18 µm with a
length of 0.30 µm or more is lifted by up to 0.01 µm so that its n-well
clears the gate contact. Each finger's box is compared with the figures as
it is drawn, and the generator stops when they differ. The kit's generator
draws a finger of w 0.16 µm and l 0.3 µm or more with its gate contact's
Metal1 too close to the contact columns (M1.b, seen on the lone finger), so
``preamp`` and ``ringstage`` refuse that width at those lengths. The
mirror's gate strap runs over the contact columns, and below w 0.24 µm at
l 0.3 µm or more, where the diffusion has no dogbone, the columns come
closer than 0.18 µm to it, so ``mirror`` refuses those widths.
``tests/unit/cmos.test`` compares the figures with fingers measured on the
kit's generator, and checks the channel plan of 50 preamplifier and ring
sizes drawn at random over the parameter ranges (seed 20261220) and of
every gate at drive 1 and 8.

The sizes of ``tests/cases/random/step3.tcl`` (twelve of each generator,
drawn by ``tests/cases/random/draw.py 2 12``) were built with ``lib/``
replaced by that file. All 35 cells (two of the gates coincide) passed
DRC, LVS and extraction in ``signoff run --only drc,lvs,pex``, and the
geometry check passed on all 24 preamplifiers and ring stages among them
(run of 2026-12-20, after the ring stage gained wc and lc). Four mirrors
at the edges of the mirror's width rule (w 0.24 µm and l 0.3 µm, w 0.23 µm
and l 0.29 µm, w 0.15 µm and l 0.29 µm, w 0.24 µm and l 2 µm) passed the
same checks in an earlier run of the same day. Before the width rules
above, an earlier draw had found the M1.b violations of a ring stage of
wp 0.16 µm and l 4.06 µm and of two mirrors.

The preamplifier's and the ring stage's rows are palindromes, so every
member of a row has its centroid on the row's centre (section 8). The
preamplifier alternates the fingers of inverters A and B as ABBA, with
half of the enable fingers at each end. The ring stage spreads the halves
of its four members (the inverters P and N and the transmission gates TP
and TN) over the left half and mirrors them, and it orders its tracks by
phase (section 6.4). The gates place each device's
fingers side by side, in the order of the circuit table.

1.6 Cells without a guard ring
------------------------------

``respair`` and ``mirror`` take ``guard 0`` for a cell that is placed
inside a larger ring. Such a cell has no ring, but carries the least tie
that lets it pass DRC, LVS and extraction alone. A resistor pair gets one
ptap square 0.5 µm wide with one contact, its Metal1 labelled as the port
SUB. The square is placed under the left dummy within the routing rows,
0.6 µm below the array, which is the space that the ring's opening keeps
beside the array, so it adds no area to the cell. The dummies keep their
own nets (DUMMYL and DUMMYR) in the layout, the subcircuit and the
description. A mirror gets the ntap strip of section 1.4.

Without these ties every size below failed alone. A pair stopped in LVS
and extraction at the port SUB, which had no label, and a mirror failed
LU.a in DRC and LVS, because its n-well was a net of its own.

The eighteen sizes of ``tests/cases/random/bare.tcl`` (nine of each
generator, picked to span the parameter ranges) were built with ``lib/``
replaced by that file, signed off with ``signoff run --only drc,lvs,pex``
and ``rc`` parasitics, and given to the geometry check. Each passes DRC,
LVS and extraction. The areas (µm²) from that run, those from the same run
on the generators without the ties, and the geometry check are listed
below.

======================================== ============== ============ ==============
Cell                                        Without tie     With tie Geometry check
======================================== ============== ============ ==============
respair_rsil_2k_w0p5_n1_id_bare                  432.71       432.71 passes
respair_rsil_60k_w0p5_n50_cc_bare                6194.6       6194.6 passes
respair_rsil_380r_w10_n2_cc_bare                  15206        15206 passes
respair_rppd_10k_w0p5_n4_cc_bare                  80.19        80.19 passes
respair_rppd_500k_w2_n40_id_bare                  20324        20324 passes
respair_rppd_3k3_w0p75_n3_id_bare                 70.76        70.76 passes
respair_rhigh_20k_w0p5_n2_cc_bare                 38.51        38.51 passes
respair_rhigh_200k_w1_n6_id_bare                 538.50       538.50 passes
respair_rhigh_10M_w0p5_n40_cc_bare               6483.4       6483.4 passes
mirror_w0p15_l0p13_f2_r2x2_cc_bare                18.87        25.69 passes
mirror_w1_l1_f4_r1x1_cc_bare                      52.26        67.42 passes
mirror_w10_l0p5_f4_r1x3_id_bare                  210.34       227.60 passes
mirror_w0p5_l2_f16_r4x4_cc_bare                  946.48       1266.1 passes
mirror_w0p3_l0p3_f2_r1x2x3x4x5x6_id_bare         161.91       193.68 fails
mirror_w0p24_l0p3_f2_r2x1_cc_bare                 19.29        26.33 passes
mirror_w2_l4_f4_r1x1x1_cc_bare                   320.54       384.64 passes
mirror_w10_l10_f2_r1x1_id_bare                   793.16       858.26 passes
mirror_w0p2_l0p2_f8_r1x4_cc_bare                  79.23       107.86 passes
======================================== ============== ============ ==============

The tie adds no area to a pair and 1.03 µm to the height of a mirror. The
geometry check fails the interdigitated mirror of six devices (ratio
1:2:3:4:5:6, 2 fingers), whose D0 lies one two-finger group left of the
row's centre, a centroid offset of 1.36 µm at a pitch of 0.68 µm. D0, D2
and D4 all want the middle place of the 21 groups, and the spread gives the
first of their three places to the lowest device, D0. The same size with
guard 1 fails in the same way, so the fault lies in the interdigitated
spread and not in the tie. It is open in ``signoff/pending``.

After the pairs were rerouted (section 1.2), the nine pairs of that file
were built again in the same way on 2026-12-20, and each passed DRC, LVS,
extraction and the geometry check. Their areas changed with B's pins,
which now lie on their own row at the top, and with the segment lengths:
432.16 µm² (rsil 2 kΩ), 6231.5 µm² (rsil 60 kΩ), 14704 µm² (rsil 380 Ω),
86.02 µm² (rppd 10 kΩ), 20442 µm² (rppd 500 kΩ), 69.69 µm² (rppd
3.3 kΩ), 41.70 µm² (rhigh 20 kΩ), 550.88 µm² (rhigh 200 kΩ) and
6531.6 µm² (rhigh 10 MΩ).

One bare size of each generator is in ``lib/`` and is signed off in CI
with the other cells. Their areas in section 1.1 come from ``signoff run
signoff/primitives.toml`` of the CI run that section 1 names.

2 Resistor-pair characterisation
================================

The testbench ``xschem/benches/respair_tb.sch`` holds the seven pairs of
``lib/`` that have a ring: small, medium and PPF, and four sizes that were
once drawn at random within the parameter bounds (rsil 1913 Ω, 1006 Ω and
1379 Ω, rhigh 4083 Ω), at which the pairs missed their rows while the
segment length left out the wiring and the two resistors were wired
unequally. It drives A1 and B1 from VDD with A2, B2 and SUB grounded, and
prints the resistance of each resistor, the error of A against the
requested value and the ratio RA / RB - 1. The results of the sign-off
run are listed below; a ratio is the largest in size of the three
corners. The PPF rows come from the sign-off run of ``make test`` on
commit 033cb7d (48 segments at run 8), which gave every other row the
figure listed.

============================== ============== ================ ==============
Row                            Limit          Result           Where
============================== ============== ================ ==============
small resistance error         ±1 %           +0.082 %         tt
medium resistance error        ±1 %           +0.014 %         tt
PPF resistance error           ±1 %           -0.00039 %       tt
1913 Ω resistance error        ±1 %           -0.0072 %        tt
1006 Ω resistance error        ±1 %           -0.0100 %        tt
1379 Ω resistance error        ±1 %           +0.0049 %        tt
4083 Ω resistance error        ±1 %           -0.0089 %        tt
small systematic ratio         ±0.02 %        +1.4e-11 %       ff_cold
medium systematic ratio        ±0.02 %        +2.3e-10 %       tt
PPF systematic ratio           ±0.02 %        +1.0e-10 %       tt
1913 Ω systematic ratio        ±0.02 %        +0.00024 %       ff_cold
1006 Ω systematic ratio        ±0.02 %        -0.00022 %       ff_cold
1379 Ω systematic ratio        ±0.02 %        +2.4e-11 %       ff_cold
4083 Ω systematic ratio        ±0.02 %        +2.7e-6 %        ff_cold
small ratio sigma              1.31 %         0.950 %          tt, 30 samples
medium ratio sigma             0.87 %         0.696 %          tt, 30 samples
PPF ratio sigma                0.082 %        0.0487 %         tt, 30 samples
============================== ============== ================ ==============

The four further sizes have no mismatch row: their limits would need the
schematic's sigma over 200 samples, which has not been run for them.

``tests/test_respair_hand.py`` adds up resistor A of two pairs from the
kit's figures, the segment lengths of the pair's schematic and the routing
of section 1.2, in four parts: bodies, heads, links (their heads' cuts,
strips and vias, Metal1 stubs and Metal2) and the two port straps (each
port's head cuts, strip and via, and its stub to the pin row). A holds
both end columns and runs left to right at every run, so its links span
2 nseg - 1 pitches in the centroid pattern and it has no Metal2 strap. In
the run of ``make test`` on commit 033cb7d the test's sum was 60000.15 Ω
for the PPF pair against 59999.80 Ω on the extracted netlist (-0.001 %),
and 1005.95 Ω for the 1006 Ω pair against 1005.90 Ω (-0.005 %), with a
limit of 0.3 %. The bench lies 2.5 % above the 1006 Ω pair's sum without
its port straps, and the test fails if that figure would pass its own
limit, so a hand calculation that drops a port strap (1.2 % at 1 kΩ)
cannot pass. ``tests/test_respair_hand_cases.sh``
holds the test's cases: figures just inside and just past 0.3 % on both
sides, a doubled and a halved one, a figure without the straps, a view
whose straps are too small a share to be caught, and missing, empty,
garbled, doubled and non-numeric inputs.

The mismatch limits are 1.4 times the sigma that the kit's mismatch model
gives the schematics over 200 samples (small 0.93 %, medium 0.62 %, PPF
0.059 %), from ``signoff sim`` of the same bench with ``--schematic
--samples 200`` at tt. That command on commit 033cb7d gave 0.0590 % for
the PPF pair of 48 segments at run 8, so its limit stands.

2.1 Wiring of the two resistors
-------------------------------

Before the routing of section 1.2, the 1913 Ω pair measured 1925.1 Ω for
A and 1924.2 Ω for B on its extracted netlist at tt. Each port reached its
resistor through 12.2 Ω (2.5 Ω of six contact cuts, 9 Ω of Via1 and 0.7 Ω
of Metal1), which the head term already held, apart from the Metal1. What
the segment length left out was the Metal1 of every stub, the Metal2 of
every link and the strips over the contacts (section 2.2), 12 Ω in all. B was 0.94 Ω lower than A, because
B's links spanned two column pitches less Metal2 (1.38 Ω) and B had two
more stubs to the far row (0.44 Ω the other way). The interdigitated
1006 Ω pair had equal Metal2 but the same surplus of far stubs in B, and
read -0.043 %. Both faults are planted in CI on the 1006 Ω pair:
``respair_chain_unequal`` lets B enter at the bottom as A does, and must
fail its ratio row, and ``respair_wiring_dropped`` leaves the wiring out
of the segment length, and must fail its resistance row.

2.2 Head strip
--------------

The kit draws a head's contact cuts under a Metal1 strip 0.16 µm tall, and
the generator's stub, 0.3 µm wide, meets that strip at its middle. The
extraction gives the strip a resistance that grows with the head's width.
It was measured on one-segment pairs of rsil and rppd (same figures for
both) at ten widths, each with ``signoff run --only lvs,pex`` and ``rc``
parasitics on a copy of the project whose ``lib/`` held only them
(2026-12-20). The port resistance was read from the wiring resistor of
port A1 in each extracted netlist and compared with 15 Ω / cuts + 9 Ω and
the stub to the pin row (0.605 Ω).

====== ===== ============== ============= =============
w (µm) Cuts  Port (Ω)       Excess (Ω)    Fit (Ω)
====== ===== ============== ============= =============
0.5    1     24.6055        0.0005        0.0054
0.64   2     17.1134        0.0084        0.0116
1      3     14.6354        0.0304        0.0278
1.5    4     13.3919        0.0369        0.0502
2      6     12.1776        0.0726        0.0726
3      8     11.5879        0.1079        0.1174
4      11    11.1366        0.1680        0.1622
5      14    10.8901        0.2137        0.2070
7.5    22    10.6233        0.3365        0.3190
10     29    10.5534        0.4312        0.4310
====== ===== ============== ============= =============

The fit, 0.0448 Ω/µm (w - 0.38 µm), passes through the points at 2 and
10 µm and meets the others within 0.018 Ω. Without it a pair of rsil
10 µm wide and one segment read +4.1 % at 21 Ω.

2.3 Smallest resistance
-----------------------

``study/respair_signoff.sh respair_low`` builds, for each type and for seven shapes
(w 0.5 µm with one segment, two centroid, two interdigitated and four
centroid; w 2 µm with two centroid; w 10 µm with one segment and with two
centroid), the smallest whole resistance that the parameter check accepts
and 1.5, 2, 4 and 10 times it where the check accepts that too: 103 pairs.
It judges each with the resistance row (1 %, tt) and the systematic-ratio
row (0.02 %, the three CI corners) on its extracted netlist, through
``signoff run --only drc,lvs,pex,spec`` of a copy of the project whose
``lib/`` holds only those sizes, after the geometry check of each. In its
run of 2026-12-20 all 103 pairs passed DRC, LVS and extraction and all 207
rows held, with resistance errors from -0.45 % to +0.91 % and ratios
within ±0.0002 %. Its run of 2026-12-21 on commit 9f29442, with the run
parameter in the generator, gave the same errors and ratios, and every
pair and ring passed the geometry check. So each type
holds both rows down to the smallest resistance that the generator
accepts:

====== ========================== =============== ===================== ================
Type   Smallest accepted          Error there     Largest error, sweep  Largest ratio
====== ========================== =============== ===================== ================
rsil   22 Ω (w 10 µm, 1 segment)  +0.005 %        -0.115 %              -0.00020 %
rppd   41 Ω (w 10 µm, 1 segment)  -0.057 %        +0.609 %              -0.00012 %
rhigh  105 Ω (w 10 µm, 1 segment) -0.153 %        +0.914 %              -0.000049 %
====== ========================== =============== ===================== ================

At w 0.5 µm the smallest accepted values are 56 Ω (rsil), 423 Ω (rppd)
and 1955 Ω (rhigh) with one segment. The errors grow at the shortest
segments of rppd and rhigh, where rounding l to 0.01 µm moves a segment by
up to 0.005 µm of a 0.5 µm body: for rhigh 0.5 µm wide that is 0.82 % of
a segment, and the 1955 Ω pair read +0.91 %. The run of 2026-12-20 took
64 s of wall time and 5.6 CPU minutes (297 s user, 40 s system) with 8
jobs. It is not run in CI.

2.4 Pairs with a run
--------------------

``study/respair_signoff.sh respair_run`` builds eight centroid pairs with
a run above 1, drawn by ``study/respair_run/sizes.tcl`` (Tcl's
``srand(2048)``): each takes the next type in turn, a width of 0.5, 0.8, 1,
2 or 3.5 µm, a run of 2 to 8, one to three groups and a segment from 2 to
120 µm. Its run of 2026-12-21 on commit 9f29442 passed DRC, LVS,
extraction and the geometry check for every pair and held all 16 rows.
The errors and the largest ratio of the three CI corners are listed below.

======================================  ==========  ============  ==========
Cell                                    Error (tt)  Worst ratio   Area (µm²)
======================================  ==========  ============  ==========
respair_rsil_2k943_w0p8_n8_cc_r2        -0.0051 %   +4.8e-06 %    898.2
respair_rppd_264k011_w0p5_n12_cc_r3     +0.0051 %   +8.5e-08 %    1352.4
respair_rhigh_479k648_w0p8_n8_cc_r4     -0.0102 %   -2.4e-08 %    949.1
respair_rsil_21k102_w1_n30_cc_r5        +0.0049 %   -1.4e-06 %    7876.9
respair_rppd_177k659_w3p5_n24_cc_r6     +0.0016 %   -3.9e-06 %    21292.7
respair_rhigh_1M855217_w1_n42_cc_r7     +0.0040 %   -1.0e-08 %    4695.2
respair_rsil_2k321_w3p5_n16_cc_r8       +0.0043 %   +3.6e-04 %    8568.2
respair_rppd_293k087_w0p8_n8_cc_r2      -0.0010 %   +3.8e-08 %    2995.5
======================================  ==========  ============  ==========

The run took 19 s of wall time and 1.0 CPU minute with 4 jobs, beside
the run of ``respair_low``. It is not run in CI.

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
of the finished step 3 are listed below, after the interdigitated row of
the split size was reordered (section 1.4).

============================== ============== ================ ==============
Row                            Limit          Result           Where
============================== ============== ================ ==============
pair D1 ratio error            ±0.2 %         -0.028 %         ff_cold
split D1 ratio error           ±0.2 %         +0.001 %         ff_cold
split D2 ratio error           ±0.2 %         +0.030 %         ff_cold
pump D1 ratio error            ±0.2 %         -0.024 %         ff_cold
pump D2 ratio error            ±0.2 %         -0.028 %         ff_cold
pair D1 ratio sigma            2.78 %         1.96 %           tt, 30 samples
split D1 ratio sigma           3.44 %         2.01 %           tt, 30 samples
split D2 ratio sigma           3.39 %         2.46 %           tt, 30 samples
pump D1 ratio sigma            0.99 %         0.602 %          tt, 30 samples
pump D2 ratio sigma            1.00 %         0.716 %          tt, 30 samples
============================== ============== ================ ==============

Extracted with capacitance only, the mirrors give the schematics' ratio
errors (at most 0.004 % at tt), so the rest of the error with ``rc``
parasitics (up to 0.030 %) is the drop on the wiring. The ratio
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
The worst output of the sign-off run was split D2 at +0.026 %.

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

5 Preamp characterisation
=========================

A preamp is a pair of matched inverters in one NMOS row and one PMOS row.
Inverter A drives OUTN from INP and inverter B drives OUTP from INN, so
OUTP - OUTN rises with INP - INN. With ``enable 1`` a footer NMOS (gate
EN) and a header PMOS (gate ENB) of the pair's own w, l and fingers join
the sources of both inverters, on the nodes SN and SP, to the rails. With
``cross 1`` each inverter takes the other's output, and the cell is a
latch without INP and INN. The three sizes of ``lib/`` are listed below,
with their areas.

========== ==================================== ====================================== ==========
Size       Cell                                 Parameters                             Area (µm²)
========== ==================================== ====================================== ==========
small      preamp_wn1_wp2_l0p5_f2               wn 1, wp 2, l 0.5 µm, 2 fingers             83.84
comparator preamp_wn2_wp4_l10_f2_en             wn 2, wp 4, l 10 µm, 2 fingers, enable     1046.1
latch      preamp_wn1_wp2_l0p13_f2_en_latch     wn 1, wp 2, l 0.13 µm, 2 fingers,          117.12
                                                enable, cross
========== ==================================== ====================================== ==========

All three pass DRC, LVS and extraction, and the geometry check finds the
centroids of A, B and the enable devices equal in both rows. The
comparator and the latch are the sensor's comparator (section 5.2).

The symbol ``xschem/lazuli/preamp.sym`` has the pins INP, INN, OUTP,
OUTN, EN, ENB, VDD and VSS and the attributes wn, wp, l, fingers, enable
and cross. A latch has no INP and INN, and a cell without enable has no
EN and ENB. Those pins must stay unconnected, and they are left out of
the netlist. A wired pin that the cell lacks stops the netlist with an
error that names the pin.

5.1 Testbench
-------------

The testbench ``xschem/benches/preamp_tb.sch`` holds the three sizes. The
trip point of an inverter is the input at which its output equals its
input, and the offset vos is the trip point of A less that of B. The
figures are found as follows:

* For the trip points of the small size and the comparator, INP and INN
  are swept together, in 5 mV steps over the supply and then in 20 µV
  steps from 5 mV below the lower coarse trip point to 5 mV above the
  higher one. Each trip point is the crossing of the output and the input.
* For the gain of the small size and the comparator, INP is swept over
  ±1 mV in 10 µV steps about each inverter's trip point while a VCVS moves
  INN by the opposite amount, and the gain is -dVout/dVin at zero. Driven
  in antiphase, as in the comparator, the shared nodes SN and SP stay
  still.
  Note that INP and INN swept together give the comparator's schematic a
  gain of 73.5 at tt instead of 80.0, because SN and SP then follow the
  input.
* In the latch, OUTP and OUTN are held at one swept voltage, each through
  its own 0 V source. The trip point of A is the voltage at which the source
  on OUTN carries no current, and that of B is where the source on OUTP
  carries none. The gain of A is -(dI/dV(OUTP))/(dI/dV(OUTN)) of the
  current on OUTN, each derivative from steps of ±0.1 mV of one node with
  the other held. This is the gain that A shows with OUTP forced and OUTN
  free, and B's gain is found in the same way.
* The comparator has its own supply source, which is read with both
  inputs at the mean of the two trip points, first with EN high and ENB
  low and then with EN low and ENB high. The bench also prints the
  input capacitance of INP at 1 MHz (``cin_comp_ff``) with EN high and the
  inputs in antiphase at the same point.

A latch node cannot be forced alone to find a trip point. With OUTP swept
at tt, OUTN stays above 1.15 V up to 0.65 V and falls to 1.4 mV within the
next 10 mV step, past the trip point of 0.612 V, because the current of B
moves SN and SP and with them the sources of A. The latch's gain therefore
includes the current of the other inverter through SN and SP, and it
varies widely with the corner (7.50 at ff_cold, 21.0 at ss_hot, 521 at
ss_cold). At ss_cold the output conductance that this current leaves is
near zero, and the gain changes sign between mismatch samples, so the
gain rows are judged at the CI corners only.

5.2 Comparator sizing
---------------------

The sensor's comparator is the comparator preamp followed by the latch.
Its input offset must be near 1 mV sigma ("lazuli-therm architecture",
section 2.4, hazard 6), and the whole comparator may draw 20 µA at the
worst CI corner while it is enabled. At its trip point the preamp draws
the crossover current of both inverters. The sizes tried are listed
below, each with enable 1. Sigma is that of vos over 200 samples of the
schematic at tt, and the current is the supply current at the trip point,
both from ``signoff sim`` of a study deck with the bench's trip-point
method (schematic, ``--samples 200 --corner tt``, and each corner without
samples).

======== ======== ======= ======== ============ ============= ==============
wn (µm)  wp (µm)  l (µm)  Fingers  Sigma (mV)   Current at tt Current at
                                                (µA)          ff_cold (µA)
======== ======== ======= ======== ============ ============= ==============
4        8        1       4        0.92         193           359
1        2        4       4        1.0          13.8          25.6
1        2        6       4        0.87         9.4           17.3
1        3        6       4        0.81         11.8          22.1
2        4        3       4        0.68         35.6          65.6
1        2        8       4        0.74         7.2           13.1
0.5      1        10      8        1.0          6.0           11.2
1.5      3        8       2        0.77         5.3           9.7
2        4        8       2        0.70         7.0           12.8
2        5        10      2        0.61         6.5           11.9
2        4        10      2        0.66         5.7           10.3
3        6        10      2        0.48         8.5           15.4
======== ======== ======= ======== ============ ============= ==============

The first size of ``lib/`` (first row) met the offset but drew 18 times
the budget. The current at the trip point follows W/L, and the offset
falls with the gate area through the kit's threshold terms (3.9 mV µm for
sg13_lv_nmos, 2.2 mV µm for sg13_lv_pmos). The kit's width term
(4 nm) is drawn once for each device line whatever its m, so narrow
fingers lose at equal area (1.0 mV at wn 0.5 µm and 0.66 mV at wn 2 µm,
both 40 µm² of NMOS gate for each inverter). The size wn 2, wp 4, l 10,
2 fingers was chosen. Over the bench's own 200 samples (section 5.3) it
gives 0.647 mV, and it draws 10.2 µA at ff_cold, within the 12 µA that the
preamp is given of the budget.

The extracted cell gives each finger its own device line, so its width
term averages over the fingers. Over 200 samples of the extracted
comparator at tt (the same ``signoff sim`` without ``--schematic``) sigma
is 0.589 mV (3.38 mV for the small size, 7.37 mV for the latch).

Note that the comparator loads each input with 1.41 pF at its trip point
at tt (1.23 pF at ss_hot, 1.56 pF at ff_cold, ``cin_comp_ff`` of the
sign-off run), nearly three times the PPF's 0.5 pF. It grows with the
120 µm² of gate that each input drives, which the offset target sets.

The latch follows the preamp, so its offset reaches the comparator's input
divided by the preamp's gain. The latch sizes tried are listed below, from
a study deck of the same form. The current is drawn with both nodes at the
trip point, and only while the latch resolves.

======== ======== ======= ======== ============ ============= ==============
wn (µm)  wp (µm)  l (µm)  Fingers  Sigma (mV)   Current at tt Current at
                                                (µA)          ff_cold (µA)
======== ======== ======= ======== ============ ============= ==============
1        2        0.13    2        7.9          63            136
1        2        0.5     2        5.3          41            79
2        4        0.5     2        3.3          82            155
======== ======== ======= ======== ============ ============= ==============

The latch was kept at the least length, where it resolves fastest,
because its offset adds little at the comparator's input. Its sigma over
the bench's 200 samples is 8.22 mV, which is 0.11 mV at the comparator's
input at the preamp's least CI-corner gain of 76.1. Added to the
preamp's 0.647 mV it gives 0.656 mV.

5.3 Results
-----------

The bench prints the trip points (``trip_TAG_a_v``, ``trip_TAG_b_v``),
the gains (``gain_TAG_a``, ``gain_TAG_b``), the offsets (``vos_TAG_mv``)
and the comparator's supply currents (``idd_comp_on_ua``,
``idd_comp_off_na``), where TAG is small, comp or latch. The trip points
at tt are 0.520 V (small), 0.445 V (comparator) and 0.612 V (latch). The
results are listed below, each with its worst value and where it
occurred. They come from ``signoff run signoff/primitives.toml`` once the
preamp rows were added, in which every row of spec was met, and so do the
areas of the cells above.

============================== ============== ================ ===============
Row                            Limit          Result           Where
============================== ============== ================ ===============
small gain, A and B            at least 25    31.8             ss_hot
comparator gain, A and B       at least 60    76.1             ss_hot
latch gain, A and B            at least 6     7.50             ff_cold
small offset sigma             4.75 mV        3.07 mV          tt, 30 samples
comparator offset sigma        0.91 mV        0.505 mV         tt, 30 samples
latch offset sigma             11.5 mV        7.45 mV          tt, 30 samples
comparator current, EN high    12 µA          10.2 µA          ff_cold
comparator current, EN low     1 nA           0.161 nA         ss_hot
============================== ============== ================ ===============

Each gain limit is the least gain of the schematic over the CI corners
less 20 %. The comparator's limit also keeps the latch's offset below
0.14 mV at the comparator's input. Each offset limit is 1.4 times the
sigma of the schematic over 200 samples (small 3.39 mV, comparator
0.647 mV, latch 8.22 mV), from ``signoff sim signoff/primitives.toml
preamp --schematic --samples 200 --corner tt``, as for the resistor pairs.
The comparator's 0.91 mV holds the target of about 1 mV. At the four
crossing corners (``signoff sim`` of the same bench) the least gains were
27.3 (small), 71.2 (comparator) and 6.17 (latch), the largest EN-high
current 8.24 µA and the largest EN-low current 0.353 nA, all at
ff_rc_slow except the comparator's gain (ff_hot_low). The latch's 6.17
lies close to its limit there.

5.4 Hand calculation
--------------------

``tests/test_preamp_hand.py`` compares the gain of inverter A of each
size with (gm_n + gm_p)/(gds_n + gds_p) of its two devices at the trip
point, within 2 %. The operating point comes from the testbench
``xschem/benches/preamp_op_tb.sch``, which repeats the trip-point search
and the gain of A and then prints gm and gds of the devices. Its @
vectors name the schematic's devices, so it runs only on the schematic
(``signoff sim signoff/primitives.toml preamp_op --schematic --corner
tt``, which ``make test`` runs before the test). It has no row. The
results are listed below.

========== ============ ============ ==========
Size       Formula      Bench        Error
========== ============ ============ ==========
small      32.687       32.688       +0.000 %
comparator 79.966       79.966       +0.000 %
latch      16.975       10.510       -38.1 %
========== ============ ============ ==========

The latch is printed but not judged, because its gain includes the other
inverter's current through SN and SP (section 5.1), which the formula
leaves out.

6 Ring-stage characterisation
=============================

A ring stage is one current-starved pseudo-differential delay cell. Its
devices are listed below.

====== ============ ======= ===== ======= ========== ======== ===================
Device Type         Drain   Gate  Source  Fingers    Size     Role
====== ============ ======= ===== ======= ========== ======== ===================
MNP    sg13_lv_nmos OUTP    INP   VSS     fingers    wn, l    inverter P
MPP    sg13_lv_pmos OUTP    INP   VS      fingers    wp, l    inverter P
MNN    sg13_lv_nmos OUTN    INN   VSS     fingers    wn, l    inverter N
MPN    sg13_lv_pmos OUTN    INN   VS      fingers    wp, l    inverter N
TNP    sg13_lv_nmos OUTN    VDD   INP     coupling   wc, lc   gate from INP
TPP    sg13_lv_pmos OUTN    VSS   INP     coupling   wc, lc   gate from INP
TNN    sg13_lv_nmos OUTP    VDD   INN     coupling   wc, lc   gate from INN
TPN    sg13_lv_pmos OUTP    VSS   INN     coupling   wc, lc   gate from INN
====== ============ ======= ===== ======= ========== ======== ===================

NMOS bodies are on VSS and PMOS bodies on VDD. Each coupling gate joins
one inverter's input to the other inverter's output. In differential
operation the two nodes carry the same phase, so the gate helps the
transition, and in common mode they carry opposite phases, so the gate
damps it. The ports are listed below in subcircuit order.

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

The parameters and their bounds are listed below. A finger of w 0.16 µm
at a length of 0.3 µm or more is refused (section 1.5).

============ ================================ ==================================
Parameter    Range                            Note
============ ================================ ==================================
wn, wp       0.15 to 10 µm on a 0.01 µm grid  inverter finger widths
l            0.13 to 10 µm on a 0.01 µm grid  inverter gate length
wc           0.15 to 10 µm on a 0.01 µm grid  coupling finger width, both types
lc           0.13 to 10 µm on a 0.01 µm grid  coupling gate length
fingers      2 to 16, even                    fingers of each inverter device
coupling     2 to 16, even                    fingers of each coupling device
============ ================================ ==================================

The description for the geometry check holds four groups: the inverter
fingers and the coupling fingers of each row, each a centroid group of
its own size. The symbol ``xschem/lazuli/ringstage.sym`` has the seven
ports as pins and the six parameters as attributes.

6.1 Testbench
-------------

The testbench ``xschem/benches/ringstage_tb.sch`` holds a nine-stage ring
of each size. Stage k takes OUTP and OUTN of stage k - 1 on INP and INN,
and stage 1 takes those of stage 9, so each path is a ring of nine
inverters. The VS pins of a ring are joined and fed from VDD by an ideal
current source. Each ring starts from node voltages of 0 V and 0.6 V in
turn round the ring. A first transient of 3 µs (1 ns step) runs every
ring at its floor current, and a second one of 0.8 µs (0.5 ns step) runs
it at its largest current.

In each run the bench measures OUTP of stage 9 from 1.2 µs (0.4 µs in the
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

6.2 Sizes and currents
----------------------

Every ring runs at a floor of 4 µA, where the CCO ring at ff_cold still
swings by 0.18 V. The CCO's largest current is 23 µA, which leaves 2 µA
of the 25 µA budget of the CCO and level shifter to the level shifter,
and the other two sizes run up to 30 µA. The sizes are listed below.

======= ====== ====== ====== ====== ====== ======= ======== ======= =======
Size    wn     wp     l      wc     lc     fingers coupling Floor   Largest
======= ====== ====== ====== ====== ====== ======= ======== ======= =======
small   0.15   0.3    0.5    0.15   2      2       2        4 µA    30 µA
medium  0.3    0.6    0.3    0.15   3      2       2        4 µA    30 µA
cco     0.5    1      0.13   0.15   2      2       2        4 µA    23 µA
======= ====== ====== ====== ====== ====== ======= ======== ======= =======

6.3 Results
-----------

The figures of the sign-off run are listed below (extracted netlists,
wiring capacitance only).

======= ======== ============ ============ ============ ============ =======
Size    Corner   f at floor   Swing        f at largest Swing        Range
======= ======== ============ ============ ============ ============ =======
small   tt       7.06 MHz     0.287 V      32.83 MHz    0.903 V      4.65
small   ss_hot   5.04 MHz     0.511 V      32.63 MHz    1.014 V      6.48
small   ff_cold  10.98 MHz    0.147 V      31.96 MHz    0.771 V      2.91
medium  tt       5.22 MHz     0.425 V      36.26 MHz    0.760 V      6.95
medium  ss_hot   5.38 MHz     0.541 V      36.49 MHz    0.814 V      6.78
medium  ff_cold  6.87 MHz     0.273 V      35.44 MHz    0.704 V      5.16
cco     tt       6.53 MHz     0.342 V      35.31 MHz    0.657 V      5.41
cco     ss_hot   5.52 MHz     0.526 V      36.56 MHz    0.690 V      6.63
cco     ff_cold  9.66 MHz     0.184 V      31.86 MHz    0.626 V      3.30
======= ======== ============ ============ ============ ============ =======

Every ring oscillates at its floor and at its largest current at all
three corners. The frequency follows the current closely, and it moves
little with the corner at the largest current (31.9 MHz to 36.6 MHz for
the CCO), because a starved ring's delay is set by its node capacitance,
its swing and its current.

6.4 Coupling gates and wiring
-----------------------------

The coupling gates of stage k join OUTP of stage k - 1 to OUTN of stage k,
and OUTN of stage k - 1 to OUTP of stage k, so in a ring of nine stages
they chain all 18 nodes into one loop. Their gates see the whole supply,
while the inverters run from V(VS) (0.54 V to 1.01 V in the sign-off
run). The first drawing gave the coupling gates the inverters' own w and
l. At a low current they then pulled each node towards its neighbours
harder than the starved inverters drove it, and the ring rested at one DC
level: the first CCO size (wn 0.5 µm, wp 1 µm, l 0.5 µm) held all 18 nodes
at 0.283 V on its schematic at 10 µA and tt, and started only near 40 µA.
Above its start current the frequency hardly followed the current. The
coupling gates now have their own width wc and length lc, and at
wc 0.15 µm and lc 2 µm or more they are weak against the inverters, so
every ring oscillates down to 4 µA.

Extraction lowered the first sizes' frequencies about threefold, because
the tracks of INP and INN, and of OUTP and OUTN, ran side by side and
joined nodes that move in opposite directions (9.2 fF between INP and INN
and 7.5 fF between OUTP and OUTN in one stage). The ring stage now orders
its tracks by phase in every channel (INP and OUTN, then the quiet nets
VDD, VSS and VS or an empty level, then OUTP and INN). Together with the
narrow coupling gates this raised the CCO size from 11.1 MHz (coupling
gates of the inverters' widths at lc 3 µm, tracks unordered, 22 µA, tt)
to 35.3 MHz (23 µA, tt).

6.5 CCO range
-------------

The CCO runs at 4 f_lock, which is 17 MHz to 41 MHz before rsil's own
capacitance lowers it by 10 % to 20 %, so the CCO must cover 13.6 MHz to
36.9 MHz at every corner. The rows leave about 10 % beyond each end, as
listed below.

=========================== =============== ============================ ==========
Row                         Limit           Result                       Status
=========================== =============== ============================ ==========
ringstage_cco_low_end       at most 12 MHz  9.66 MHz (ff_cold) at 4 µA   met
ringstage_cco_high_end      at least 41 MHz 31.86 MHz (ff_cold) to 36.56 fails at
                                            MHz (ss_hot) at 23 µA        all three
=========================== =============== ============================ ==========

The high end stays open in ``signoff/pending``. The CCO ring gives about
1.4 MHz for each µA at ff_cold, so it would need about 29 µA to reach
41 MHz there, more than the 25 µA of the CCO and level shifter. The CCO
block of step 5 must close the gap with a CCO layout that carries less
wiring, with more current, or with a larger R, which the sizing code may
raise to 80 kΩ and which lowers 4 f_lock by a quarter. The sizes tried
for the CCO, each extracted in ``signoff sim signoff/primitives.toml
ringstage`` at 4 µA and at 22 µA or 23 µA, are listed below.

========================================= ========= ================ ================
Size (wn, wp, l, wc, lc in µm)            Largest   f at floor,      f at largest,
                                                    ff_cold (MHz)    ff_cold (MHz)
========================================= ========= ================ ================
0.5, 1, 0.13, wn and wp, 3               22 µA     no oscillation   no oscillation
0.5, 1, 0.13, 0.15, 1.5                   22 µA     13.54            31.27
0.3, 0.6, 0.13, 0.15, 2.5                 22 µA     7.97             29.00
0.15, 0.3, 0.13, 0.15, 2.5                22 µA     8.43             28.10
0.3, 0.6, 0.13, 0.15, 4                   22 µA     4.75             24.85
0.5, 1, 0.13, 0.15, 2 (chosen)            23 µA     9.66             31.86
0.5, 1, 0.13, 0.2, 2                      23 µA     11.43            27.18
========================================= ========= ================ ================

The first row has coupling gates of the inverters' widths and unordered
tracks, and the ring at ff_cold held a swing below 0.1 V at both
currents. Stronger coupling gates raise the top
frequency and the floor frequency together, so lc 2 µm is the longest
that still keeps the floor below 12 MHz at ff_cold.

6.6 Hand calculation
--------------------

``tests/test_ringstage_hand.py`` estimates the frequency of the medium
ring at its largest current at ss_hot from the stage delay:

    f = 1 / (2 N t_d),  t_d = C V / I

N is the number of stages (9), V the bench's swing, and I the source
current, which charges one node at a time. C is the charge per volt on one
node. Its device part comes from an operating point of one schematic
stage at the corner with every port held (INP at 0 V and OUTP at V(VS),
then the reverse), as the mean of the PSP charge derivatives (cgg, cdd,
css, cjd, cjs) of the terminals on the node, with the inverters'
gate-drain terms counted twice. Its wiring part comes from the extracted
cell, with each capacitor weighted 2 to a node that moves the opposite
way, 1 to a rail, and 0 to the node that a coupling gate ties it to. The
sign-off run gave 15.4 fF of devices, 32.8 fF of wiring, a swing of
0.814 V and 30 µA, so t_d = 1309 ps and the estimate is 42.45 MHz against
the bench's 36.49 MHz (-14.0 %, limit ±35 %). A bench figure off by a
factor of 2 would lie at +72 % or -57 %.

The estimate leaves out the inverters' crowbar current and the current
through the coupling gates, which are least at ss_hot and at the largest
current, so the check is made at this one point. The cases in
``tests/cases/ringstage_hand/`` hold figures just inside and just past
the limit on both sides, a factor of 2, a stopped ring (-1), missing,
garbled, repeated and non-finite figures, and missing or garbled probe
and extraction input. Every case that must fail does.

7 Gate characterisation
=======================

The generator ``gate`` draws five kinds of static CMOS cell on the shared
row engine, an NMOS finger row over a ptap strip and a PMOS finger row
under an ntap strip. Every device is built of unit fingers, an
sg13_lv_nmos of w 0.5 µm and an sg13_lv_pmos of w 1.0 µm, both of l
0.13 µm, and ``drive`` sets the fingers of each device. In the flip-flop
it sets only the two output inverters, and every other device has one
finger. Every NMOS stays at the kit's minimum length, because an NMOS that
is off in power-down leaks more at a longer channel in this kit (3.7 nA/µm
at 0.13 µm against 25.7 nA/µm at 0.5 µm, at ff, 85 °C and 1.32 V, from
the lazuli-therm architecture, section 2.4).

The kinds and their ports, in subcircuit order, are listed below.

======= ======================== =============================================
Kind    Ports                    Function
======= ======================== =============================================
inv     A Y VDD VSS              Y = not A
nand2   A B Y VDD VSS            Y = not (A and B), NMOS in series
nor2    A B Y VDD VSS            Y = not (A or B), PMOS in series with that of
                                 A on the VDD side
tg      A B C CB VDD VSS         A joined to B while C is high and CB low
                                 (NMOS gate C, PMOS gate CB)
dff     D CK R Q QN VDD VSS      Q takes D on the rising edge of CK, and R high
                                 forces Q low and QN high at once
======= ======================== =============================================

The flip-flop is a master and a slave latch of transmission gates. The
master is open while CK is low and the slave while CK is high, and one
inverter of one finger makes CKB. The master stores MA through an
inverter forward to MB and a NOR2 of MB and R in its feedback, and the
slave stores SA through a NOR2 of SA and R forward to SB and an inverter
in its feedback. R high therefore forces SB low at once, and forces MA low
through the master's feedback while CK is high, so Q stays low when R
falls while CK is high. QN and Q come from two inverters of ``drive``
fingers, so the cell holds 26 devices.

The parameters are listed below. An illegal value stops the generator
before anything is drawn, with a message that names the parameter and the
bound.

============ ================================ ==================================
Parameter    Range                            Note
============ ================================ ==================================
kind         inv, nand2, nor2, tg or dff      required
drive        1 to 8, whole numbers            default 1
============ ================================ ==================================

Each kind has its own symbol, ``xschem/lazuli/gate_KIND.sym``, with the
attribute ``drive``. The kind is fixed in the symbol's format, which
netlists the cell that the generator names for that kind and drive. The
pins are listed in the subcircuit's port order, and ``tests/test_symbols.sh``
compares them with the generator's ports. A gate holds no matched group,
so it writes no description, and ``make geometry`` checks only the cells
that ``tcl/cells.tcl grouped`` lists.

7.1 Cells
---------

The cells of ``lib/gate.tcl`` are listed below with their drawn area
(``CELL.area_um2``) and the wiring capacitance that the extraction adds
(``CELL.wiring_fF``), both from the sign-off run of section 7.3. Every
cell passes DRC, LVS and extraction.

============== ======= ======= ============ ============
Cell           Kind    Drive   Area (µm²)   Wiring (fF)
============== ======= ======= ============ ============
gate_inv_x1    inv     1             17.956         1.81
gate_inv_x4    inv     4             45.158         5.04
gate_nand2_x1  nand2   1             27.936         3.60
gate_nor2_x1   nor2    1             27.936         3.47
gate_tg_x1     tg      1             18.865         3.19
gate_dff_x1    dff     1             249.05        40.38
============== ======= ======= ============ ============

7.2 Testbench
-------------

The testbench ``xschem/benches/gate_tb.sch`` runs one transient of 23 ns
and one DC sweep at each corner, on the extracted cells. Every source edge
takes 50 ps. A logic figure counts 1 when each of its sampled outputs lies
within 10 % of VDD of the expected rail, and 0 otherwise.

The inputs A and B of the static gates step through ten windows of 1 ns,
with A B equal to 11, 00, 11, 01, 00, 01, 11, 10, 00 and 10. An inverter,
a NAND2 and a NOR2, each of drive 1, take them. One transmission gate of
drive 1 is driven from A at its A side and read at B, and a second one is
driven from A at its B side and read at A, both with C on VDD and CB on
VSS. Each entry is sampled 0.2 ns before the end of a window whose
previous window drove the output to the other rail, so that an output
left floating by a missing or misplaced device keeps the wrong level. The
samples are listed below.

============= ====== ============ ========
Figure        A B    Sampled at   Output
============= ====== ============ ========
inv_a0        0 -    1.8 ns       high
inv_a1        1 -    2.8 ns       low
nand2_ab00    0 0    1.8 ns       high
nand2_ab11    1 1    2.8 ns       low
nand2_ab01    0 1    3.8 ns       high
nand2_ab10    1 0    7.8 ns       high
nor2_ab00     0 0    1.8 ns       high
nor2_ab11     1 1    2.8 ns       low
nor2_ab01     0 1    5.8 ns       low
nor2_ab10     1 0    9.8 ns       low
tg_ab_0       0 -    1.8 ns       low at B
tg_ab_1       1 -    2.8 ns       high at B
tg_ba_0       0 -    1.8 ns       low at A
tg_ba_1       1 -    2.8 ns       high at A
============= ====== ============ ========

The bench prints each entry and one figure for each table (``inv_table``,
``nand2_table``, ``nor2_table``, ``tg_ab`` and ``tg_ba``), which is 1 only
when every entry of that table is 1. Note that an inverter or a
transmission gate made of one device type alone passes one level only to
within a threshold voltage of the rail, so it fails the 10 % margin.

The flip-flop has drive 1, and each of Q and QN drives the input of one
inverter of drive 4. A second flip-flop of drive 1 without load shares D
and CK, and only its reset (R2) differs. CK has a period of 4 ns and rises at 1, 5, 9, 13, 17
and 21 ns. R is high until 7.5 ns and again from 19.3 ns. D is high until
10 ns, low from 10 ns to 14 ns and high after. Q and QN are sampled as
listed below.

================ ============================= ================================
Figure           Sampled at                    Condition
================ ============================= ================================
dff_reset        2.5, 4.5, 6.5, 20.8, 22.8 ns  Q low and QN high
dff_capture_1    10.8, 12.8, 18.8 ns           Q high and QN low
dff_capture_0    14.8, 16.8 ns                 Q low and QN high
dff_complement   8.8 to 18.8 ns, every 2 ns    Q and QN at opposite rails
dff_release      10.8, 12.8, 14.8 ns           Q2 low and QN2 high
================ ============================= ================================

The samples of dff_reset fall after CK edges with D high, on both phases
of CK, and at 20.8 ns, 1.5 ns after R rose with no CK edge between. Those
of dff_capture_1 include 10.8 ns, after D fell while CK was high, and
12.8 ns, while D is low and CK is low, so a latch that is transparent at
either phase fails. dff_capture_0 samples the same two cases with D
rising. dff_complement starts at 8.8 ns, after R fell at 7.5 ns and before
the next CK edge. R2 is high until 10.5 ns and so falls while CK is high,
as the reset of a PFD does. Q2 must then stay low until a rising edge of
CK finds D high, and the edge of 13 ns finds D low.

The clock-to-output delays are taken from CK rising through 50 % of VDD to
Q crossing 50 % of VDD, rising at the CK edge of 9 ns and falling at the
edge of 13 ns. The trip point is the input voltage at which the output of
a further inverter of drive 1 equals its input, from a DC sweep of its
input from 0 V to VDD in 1 mV steps.

7.3 Results
-----------

The results of ``signoff run signoff/primitives.toml`` on the finished
step 3 are listed below. Every row is judged at tt, ss_hot and ff_cold,
and the result is the worst of the three.

============================== ============== ================ ==============
Row                            Limit          Result           Where
============================== ============== ================ ==============
inverter table                 1              1                all three
NAND2 table                    1              1                all three
NOR2 table                     1              1                all three
transmission gate, A to B      1              1                all three
transmission gate, B to A      1              1                all three
flip-flop reset                1              1                all three
flip-flop captures 1           1              1                all three
flip-flop captures 0           1              1                all three
flip-flop Q and QN opposite    1              1                all three
flip-flop release, CK high     1              1                all three
CK to Q rising                 1000 ps        684 ps           ss_hot
CK to Q falling                1000 ps        707 ps           ss_hot
============================== ============== ================ ==============

The delays and trip points at each corner are listed below. The
schematic delays come from ``signoff sim signoff/primitives.toml gate
--schematic`` on the same bench, and the extraction adds 38 % to 58 % to
them. The trip point is a DC figure, so the schematic gives the same
value.

========= ============== ============== ============== ============== ==================
Corner    CK to Q rise   CK to Q fall   Schematic      Schematic      Inverter trip point
          (ps)           (ps)           rise (ps)      fall (ps)
========= ============== ============== ============== ============== ==================
tt        422            436            295            288            0.621 V (51.8 %)
ss_hot    684            707            462            448            0.557 V (51.6 %)
ff_cold   275            284            200            196            0.686 V (52.0 %)
========= ============== ============== ============== ============== ==================

The delay limit follows from the sensor's fastest clock. The CCO runs at
most at 41 MHz (a 24 ns period at ff_cold), and the quadrature divider and
the PFD hold four flip-flops. Even if all four lay in one chain and each
needed a setup time equal to its delay, 1 ns each would use 8 ns of the
period, a margin of three. The same limit holds at the slower corners,
where the CCO runs slower. The fall delay at ss_hot leaves 29 % to the
limit with this load, so a flip-flop of drive 1 should not drive more than
one inverter of drive 4 from each output.

On copies of the schematic cells at tt, each of the following changes
turned its figures to 0 in this bench: the PMOS of the transmission gate
removed (tg_ab and tg_ba), the PMOS of B in the NAND2 gated by A
(nand2_table), the NMOS of B in the NOR2 removed (nor2_table), the PMOS
of the inverter removed (inv_table), the R NMOS of the slave NOR2 removed
(dff_reset), and the master latch opened while CK is high
(dff_capture_1 and dff_capture_0).

The bench takes 0.57 CPU minutes and 15 s of wall time for the three
corners (section 9).

7.4 Reset released while CK is high
-----------------------------------

The first drawing of the flip-flop had the master's NOR2 with R in the
forward path and its inverter in the feedback. R high then forced MB low,
and while CK was high the feedback gate drove MA high, so when R fell with
CK still high the open slave passed MB low to SA and Q rose at once. The
release row caught it at every corner: at tt Q2 reached 1.19 V by
10.8 ns, 0.3 ns after R2 fell, and stayed high until the edge of 13 ns. A
PFD built from it would set again as soon as its reset fell. The master's
NOR2 and inverter were exchanged, and the release row now gives 1 at every
corner (``signoff sim signoff/primitives.toml gate``, 2026-12-20).

8 Geometry check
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

8.1 Units and members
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

A cell may describe several groups of one device kind, each of its own w
and l (the ring stage's inverter and coupling fingers). Each group then
leaves out the units that another group of the same kind claims, and a
unit that two groups claim fails both. Every other unit of the kind must
still be a member or a dummy of some group. Two groups may not share a
name.

8.2 Limits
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

8.3 Guard rings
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

8.4 Results
-----------

The lines of ``make geometry`` for the 26 cells of ``lib/`` that carry a
description are listed below, from the run of ``make geometry`` after the
four resistor pairs of section 2 were added (2026-12-20), apart from the
PPF pair's two lines, which come from ``make geometry`` in the run of
``make test`` on commit 033cb7d. Every line passes. The six gates hold no
matched group and no ring, so they write no description and the check
has nothing to judge on them.

============================================ ============= ====================================================
Cell                                         Item          Figures
============================================ ============= ====================================================
cappair_200f_a2                              pair          A 2, B 2, dummies 0, centroid distance 0 µm
cappair_200f_a2                              ring1         204 contacts, longest stretch 0.690 µm
cappair_600f_a4_dm                           pair          A 8, B 8, dummies 20, centroid distance 0 µm
cappair_600f_a4_dm                           ring1         478 contacts, longest stretch 0.970 µm
cappair_500f_a2                              pair          A 2, B 2, dummies 0, centroid distance 0 µm
cappair_500f_a2                              ring1         280 contacts, longest stretch 0.670 µm
guardring_ptap_2x2_w0p5_p0p5                 ring1         20 contacts, longest stretch 0.500 µm
guardring_ptap_20x10_w0p5_p0p5               ring1         124 contacts, longest stretch 0.500 µm
guardring_ptap_60x40_w1_p0p68                ring1         298 contacts, longest stretch 1.160 µm
guardring_ntap_2x2_w0p5_p0p5                 ring1         20 contacts, longest stretch 0.500 µm
guardring_ntap_20x10_w0p5_p0p5_nw            ring1         124 contacts, longest stretch 0.500 µm
guardring_ntap_60x40_w1_p0p68_nw             ring1         298 contacts, longest stretch 1.160 µm
mirror_w1_l1_f4_r1x1_cc                      mirror        D0 4, D1 4, dummies 2, centroid distance 0 µm
mirror_w1_l1_f4_r1x1_cc                      ring1         82 contacts, longest stretch 0.600 µm
mirror_w1_l0p5_f4_r1x2x2_id                  mirror        D0 4, D1 8, D2 8, dummies 2, centroid offset 0.0000
                                                           µm at a pitch of 0.8800 µm
mirror_w1_l0p5_f4_r1x2x2_id                  ring1         106 contacts, longest stretch 0.660 µm
mirror_w2_l4_f4_r1x1x1_cc                    mirror        D0 4, D1 4, D2 4, dummies 2, centroid distance 0 µm
mirror_w2_l4_f4_r1x1x1_cc                    ring1         278 contacts, longest stretch 0.650 µm
mirror_w0p5_l0p5_f4_r1x2_cc_bare             mirror        D0 4, D1 8, dummies 2, centroid distance 0 µm
preamp_wn1_wp2_l0p5_f2                       nmos          A 2, B 2, dummies 0, centroid distance 0 µm
preamp_wn1_wp2_l0p5_f2                       pmos          A 2, B 2, dummies 0, centroid distance 0 µm
preamp_wn2_wp4_l10_f2_en                     nmos          A 2, B 2, E 2, dummies 0, centroid distance 0 µm
preamp_wn2_wp4_l10_f2_en                     pmos          A 2, B 2, E 2, dummies 0, centroid distance 0 µm
preamp_wn1_wp2_l0p13_f2_en_latch             nmos          A 2, B 2, E 2, dummies 0, centroid distance 0 µm
preamp_wn1_wp2_l0p13_f2_en_latch             pmos          A 2, B 2, E 2, dummies 0, centroid distance 0 µm
respair_rppd_10k_w0p5_n4_cc                  pair          A 4, B 4, dummies 2, centroid distance 0 µm
respair_rppd_10k_w0p5_n4_cc                  ring1         86 contacts, longest stretch 0.650 µm
respair_rhigh_200k_w1_n6_id                  pair          A 6, B 6, dummies 2, centroid offset 0.7400 µm at a
                                                           pitch of 1.4800 µm
respair_rhigh_200k_w1_n6_id                  ring1         198 contacts, longest stretch 0.990 µm
respair_rsil_60k_w0p5_n48_cc_r8              pair          A 48, B 48, dummies 2, centroid distance 0 µm
respair_rsil_60k_w0p5_n48_cc_r8              ring1         652 contacts, longest stretch 0.660 µm
respair_rppd_10k_w0p5_n4_id_bare             pair          A 4, B 4, dummies 2, centroid offset 0.4900 µm at a
                                                           pitch of 0.9800 µm
respair_rsil_1k913_w2p17_n6_cc               pair          A 6, B 6, dummies 2, centroid distance 0 µm
respair_rsil_1k913_w2p17_n6_cc               ring1         526 contacts, longest stretch 0.920 µm
respair_rsil_1k006_w2p11_n6_id               pair          A 6, B 6, dummies 2, centroid offset 1.1450 µm at a
                                                           pitch of 2.2900 µm
respair_rsil_1k006_w2p11_n6_id               ring1         330 contacts, longest stretch 0.840 µm
respair_rsil_1k379_w1p17_n4_cc               pair          A 4, B 4, dummies 2, centroid distance 0 µm
respair_rsil_1k379_w1p17_n4_cc               ring1         298 contacts, longest stretch 0.520 µm
respair_rhigh_4k083_w1p77_n4_cc              pair          A 4, B 4, dummies 2, centroid distance 0 µm
respair_rhigh_4k083_w1p77_n4_cc              ring1         122 contacts, longest stretch 0.720 µm
ringstage_wn0p15_wp0p3_l0p5_wc0p15_lc2_f2_c2 nmos          P 2, N 2, dummies 0, centroid distance 0 µm
ringstage_wn0p15_wp0p3_l0p5_wc0p15_lc2_f2_c2 nmos_coupling TP 2, TN 2, dummies 0, centroid distance 0 µm
ringstage_wn0p15_wp0p3_l0p5_wc0p15_lc2_f2_c2 pmos          P 2, N 2, dummies 0, centroid distance 0 µm
ringstage_wn0p15_wp0p3_l0p5_wc0p15_lc2_f2_c2 pmos_coupling TP 2, TN 2, dummies 0, centroid distance 0 µm
ringstage_wn0p3_wp0p6_l0p3_wc0p15_lc3_f2_c2  nmos          P 2, N 2, dummies 0, centroid distance 0 µm
ringstage_wn0p3_wp0p6_l0p3_wc0p15_lc3_f2_c2  nmos_coupling TP 2, TN 2, dummies 0, centroid distance 0 µm
ringstage_wn0p3_wp0p6_l0p3_wc0p15_lc3_f2_c2  pmos          P 2, N 2, dummies 0, centroid distance 0 µm
ringstage_wn0p3_wp0p6_l0p3_wc0p15_lc3_f2_c2  pmos_coupling TP 2, TN 2, dummies 0, centroid distance 0 µm
ringstage_wn0p5_wp1_l0p13_wc0p15_lc2_f2_c2   nmos          P 2, N 2, dummies 0, centroid distance 0 µm
ringstage_wn0p5_wp1_l0p13_wc0p15_lc2_f2_c2   nmos_coupling TP 2, TN 2, dummies 0, centroid distance 0 µm
ringstage_wn0p5_wp1_l0p13_wc0p15_lc2_f2_c2   pmos          P 2, N 2, dummies 0, centroid distance 0 µm
ringstage_wn0p5_wp1_l0p13_wc0p15_lc2_f2_c2   pmos_coupling TP 2, TN 2, dummies 0, centroid distance 0 µm
============================================ ============= ====================================================

The primitives configuration holds three faults that only this check can
catch. ``signoff`` plants each in a copy of the project, rebuilds the
layouts and runs ``make geometry``:

* ``guardring_segment_gap`` draws each ring without its right side, and
  the check fails with "not one closed loop" on every ring,
* ``cappair_centroid_swap`` trades the first A unit of every capacitor pair
  with its B neighbour in the first row, which keeps the counts, DRC and
  LVS clean, and the check fails with "centroids lie" on every pair,
* ``preamp_centroid_rotate`` rotates the preamplifier's ABBA row by one
  finger, which keeps the counts, DRC and LVS clean, and the check fails
  with "centroids lie" on both rows of every preamplifier.

9 Bench cost
============

The cost of each bench is listed below. The figures of respair (seven
pairs), cappair, mirror, gate and ringstage come from
``/usr/bin/time`` on ``signoff sim`` of the bench alone at the three corners (and over the 30 samples where a row
asks for them), on this machine (8 cores). The preamp figure comes from
``/usr/bin/time`` on ``signoff run --only spec -j 3`` of a configuration
that holds only the three preamp cells, the preamp bench and its rows,
extraction included, and that of preamp_op from its ``signoff sim`` run.
The respair figures are the mean of two runs of commit 033cb7d (the PPF
pair at run 8), taken in turn with two runs of commit 7cf643f (the
former PPF pair of 50 segments) on 2026-12-20. The former pair's bench
took 3.5 CPU minutes and 38 s in those runs, where an earlier run had
given it 4.0 CPU minutes and 43 s.

============ ==================================== ============ ===========
Bench        Runs                                 CPU minutes  Wall time
============ ==================================== ============ ===========
respair      3 corners and 30 samples at tt       2.9          32 s
cappair      3 corners and 30 samples at tt       0.48         10 s
mirror       3 corners and 30 samples at tt       0.40         8 s
preamp       3 corners and 30 samples at tt       1.4          31 s
preamp_op    tt, schematic                        0.05         3 s
gate         3 corners                            0.57         15 s
ringstage    3 corners                            4.4          95 s
============ ==================================== ============ ===========

The ring-stage bench is the most costly. Its extracted rings hold 432
devices (the extracted cells split every finger into its own device), and
its two transients take 3000 points at a 1 ns step and 1600 points at a
0.5 ns step. Together the benches take 10.2 CPU minutes, above the
10 minutes that the plan gives the whole primitives configuration
("lazuli-therm architecture", section 4.8), before DRC, LVS and
extraction of its 33 cells. Each of the resistor bench's 33 runs (three
corners and 30 samples) simulates all seven pairs.

A whole ``.ci/run`` on a clean clone of step 3 took 3 min 28 s of wall
time and 14.9 CPU minutes (859 s user and 33 s system, 428 % of one
core). Its sign-off run spent 135 s on the benches, 18 s on DRC and 16 s
on the three faults.

With the four further resistor pairs, their rows and two more faults, a
whole ``.ci/run`` on a clean clone of commit 04c0d82 took 3 min 45 s of
wall time and 15.8 CPU minutes (905 s user and 41 s system). Its sign-off
run spent 124 s on the benches, 17 s on DRC and 37 s on the five faults.
