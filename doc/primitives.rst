.. ----------------------------------------------------------------------
.. primitives.rst  generator cells, their figures and bench costs
.. ----------------------------------------------------------------------

1 Generator cells
=================

The generators of the first step are ``guardring`` and ``respair``. Each
size in ``lib/`` is drawn by ``make`` and signed off by
``signoff run signoff/primitives.toml``. The figures below come from the
run of ``.ci/run`` on a clean clone on 2026-12-20 on this machine (8
cores), unless a row names another run.

1.1 Cells
---------

The cells and their drawn areas (``CELL.area_um2`` of the sign-off run) are
listed below.

==================================== ====================================== ==========
Cell                                 Parameters                             Area (µm²)
==================================== ====================================== ==========
guardring_ptap_2x2_w0p5_p0p5         ptap, opening 2 x 2 µm                       9.36
guardring_ptap_20x10_w0p5_p0p5       ptap, opening 20 x 10 µm                   232.92
guardring_ptap_60x40_w1_p0p68        ptap, opening 60 x 40 µm, ring 1 µm       2610.2
guardring_ntap_2x2_w0p5_p0p5         ntap, opening 2 x 2 µm                      13.10
guardring_ntap_20x10_w0p5_p0p5_nw    ntap with n-well, opening 20 x 10 µm       251.22
guardring_ntap_60x40_w1_p0p68_nw     ntap with n-well, opening 60 x 40 µm      2668.9
respair_rppd_10k_w0p5_n4_cc          rppd, 10 kΩ, w 0.5 µm, 4 segments          129.81
respair_rhigh_200k_w1_n6_id          rhigh, 200 kΩ, w 1 µm, 6 segments          653.62
respair_rsil_60k_w0p5_n50_cc         rsil, 60 kΩ, w 0.5 µm, 50 segments        6575.3
==================================== ====================================== ==========

Every cell passes DRC and extraction. The three resistor pairs pass LVS.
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

3 Bench cost
============

The cost of each bench is listed below, from ``signoff run
signoff/primitives.toml --only spec`` on this machine (8 cores).

============ ==================================== ============ ===========
Bench        Runs                                 CPU minutes  Wall time
============ ==================================== ============ ===========
respair      3 corners and 30 samples at tt       3.3          30 s
============ ==================================== ============ ===========

A whole ``.ci/run`` on a clean clone took 57 s of wall time and 5.5 CPU
minutes.

4 Geometry check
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

4.1 Units and members
---------------------

The unit devices are found from the device layers alone, as listed below.

================= =========================================== ================================= ========================
Device            Unit                                        w and l                           Terminals
================= =========================================== ================================= ========================
rsil              rectangular poly body under RES              width across, length between     GatPoly head at each end
                                                              the heads
rppd              body under PolyRes, pSD and SalBlock,        as rsil                           as rsil
                  without nSD
rhigh             body under PolyRes, pSD, nSD and SalBlock    as rsil                           as rsil
cap_cmim          MIM rectangle wholly over one Metal5 plate   x extent, y extent                top plate through Vmim,
                                                                                                Metal5 plate
sg13_lv_pmos      gate (GatPoly over Activ) inside NWell,      width along the diffusion edges,  gate, both diffusions
                  without ThickGateOx                         length between them
sg13_lv_nmos      gate outside NWell, without ThickGateOx      as sg13_lv_pmos                   as sg13_lv_pmos
================= =========================================== ================================= ========================

A resistor member holds the bodies of the series chain from its first net
to its second, and every step of the chain must find exactly one unused
body that leads on. A cap_cmim member holds every MIM whose top and bottom
plates lie on its two nets, top first. A MOS member holds every gate that
touches all of its nets. When a gate touches the nets of several members,
it goes to the one member whose nets lie on its diffusions alone, so that
a diode-connected reference does not claim the other fingers through
their gates. A dummy is a unit outside every member whose terminals, the
gate included, all lie on the dummy nets.

4.2 Limits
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

4.3 Guard rings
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

4.4 Results
-----------

The lines of ``make geometry`` for the cells of ``lib/`` are listed below
(commit 7e284a3, under 0.5 s of wall time for all nine cells).

==================================== ======== ===========================================
Cell                                 Item     Figures
==================================== ======== ===========================================
guardring_ptap_2x2_w0p5_p0p5         ring1    20 contacts, longest stretch 0.500 µm
guardring_ptap_20x10_w0p5_p0p5       ring1    124 contacts, longest stretch 0.500 µm
guardring_ptap_60x40_w1_p0p68        ring1    298 contacts, longest stretch 1.160 µm
guardring_ntap_2x2_w0p5_p0p5         ring1    20 contacts, longest stretch 0.500 µm
guardring_ntap_20x10_w0p5_p0p5_nw    ring1    124 contacts, longest stretch 0.500 µm
guardring_ntap_60x40_w1_p0p68_nw     ring1    298 contacts, longest stretch 1.160 µm
respair_rppd_10k_w0p5_n4_cc          pair     A 4, B 4, dummies 2, centroid distance 0 µm
respair_rppd_10k_w0p5_n4_cc          ring1    86 contacts, longest stretch 0.650 µm
respair_rhigh_200k_w1_n6_id          pair     A 6, B 6, dummies 2, centroid offset
                                              0.740 µm at a pitch of 1.480 µm
respair_rhigh_200k_w1_n6_id          ring1    198 contacts, longest stretch 0.990 µm
respair_rsil_60k_w0p5_n50_cc         pair     A 50, B 50, dummies 2, centroid distance 0 µm
respair_rsil_60k_w0p5_n50_cc         ring1    646 contacts, longest stretch 0.980 µm
==================================== ======== ===========================================

Every line passes. The fault ``guardring_segment_gap`` of the primitives
sign-off configuration draws each ring without its right side, and
``make geometry`` then fails with "not one closed loop" on every ring.
