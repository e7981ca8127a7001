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
