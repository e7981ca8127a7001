Resistor study
==============

This document is written by ``study/resistor/study.py`` (run b3d4f33, 2026-12-21, x86_64, 8 cores, 5.7 CPU minutes with 4 workers). Every figure below comes from that run. The script is edited, not this file.

1 Pairs compared
----------------

Each type is compared as the 60 kΩ pair that respair draws at the kit's smallest width, 0.5 µm, because the narrowest resistor gives the smallest pair and a mismatch between A and B that does not change with temperature is removed by the two-point trim. The rsil pair is the PPF pair of ``lib/respair.tcl``. The rppd and rhigh pairs take the even segment count whose outline comes closest to a square. Each resistor is measured as the generator's subcircuit writes it (its segments with their heads, without the Metal1 and Metal2 wiring that only the extraction holds). The area is the generator's outline arithmetic (the guard ring's extent grown by the pSD enclosure). For the PPF cell it gives 6575.13 µm² against 6575.13 µm² of ``area_um2`` in the sign-off run of the same build.

=====  ===============================  ======  ========  ==============  ==========
Type   Cell                             w (µm)  Segments  Segment l (µm)  Area (µm²)
=====  ===============================  ======  ========  ==============  ==========
rsil   respair_rsil_60k_w0p5_n48_cc_r8  0.5     48        89.22           6575.1
rppd   respair_rppd_60k_w0p5_n8_cc      0.5     8         14.43           408.8
rhigh  respair_rhigh_60k_w0p5_n4_cc     0.5     4         4.52            129.0
=====  ===============================  ======  ========  ==============  ==========

2 Temperature
-------------

Resistor A of each pair was swept from -40 °C to 85 °C in 5 °C steps at 10 mV. TC1 and TC2 are the least-squares fit of R(T) = R27 (1 + TC1 (T - 27) + TC2 (T - 27)²) over the 26 points. The residuals are the largest error left after a two-point trim at -40 °C and 85 °C and a straight line, for a reading proportional to R (the period) and for one proportional to 1/R (the frequency), with the temperature where it falls. The kit's model card gives rsil a TC1 of 3100 ppm/K.

=====  =======  ========  ===========  ============  ====================  =======================
Type   Corner   R27 (kΩ)  TC1 (ppm/K)  TC2 (ppm/K²)  Period residual (°C)  Frequency residual (°C)
=====  =======  ========  ===========  ============  ====================  =======================
rsil   res_typ  58.514    3100.0       0.300         -0.378 at 25 °C       +11.99 at 15 °C
rsil   res_bcs  50.443    3100.0       0.300         -0.378 at 20 °C       +11.99 at 15 °C
rsil   res_wcs  66.585    3100.0       0.300         -0.378 at 20 °C       +11.99 at 15 °C
rppd   res_typ  59.742    149.0        0.393         -10.523 at 25 °C      -9.98 at 20 °C
rppd   res_bcs  53.880    146.7        0.392         -10.668 at 25 °C      -10.13 at 20 °C
rppd   res_wcs  65.604    150.9        0.393         -10.407 at 25 °C      -9.86 at 20 °C
rhigh  res_typ  59.825    -2300.0      2.100         +3.532 at 25 °C       -5.40 at 25 °C
rhigh  res_bcs  45.189    -2300.0      2.100         +3.532 at 25 °C       -5.40 at 25 °C
rhigh  res_wcs  74.461    -2300.0      2.100         +3.532 at 20 °C       -5.40 at 25 °C
=====  =======  ========  ===========  ============  ====================  =======================

The worst corner of each type for the period residual is res_bcs for rsil (-0.3777 °C), res_bcs for rppd (-10.6679 °C), res_typ for rhigh (+3.5318 °C). The sheet resistance of a corner scales every segment alike, so the corners of one type differ only in the head's share of R.

3 Voltage coefficient
---------------------

Resistor A was swept at 27 °C from -1.3 V to +1.3 V across its terminals, with its second terminal and the substrate at 0 V, because the PPF nodes swing beyond the rails. VC1 and VC2 are the least-squares fit of the chord resistance V/I to R0 (1 + VC1 V + VC2 V²) over the 26 points off 0 V. Two operating points of the rsil pair at res_typ, at +1.3 V and -1.3 V, give R(+1.3 V)/R(-1.3 V) - 1 = +4.06 ppm against +4.00 ppm from the fit, and the study stops if they differ in sign or by more than 25 %.

=====  =======  ===========  ============
Type   Corner   VC1 (ppm/V)  VC2 (ppm/V²)
=====  =======  ===========  ============
rsil   res_typ  +1.5         +0.0
rsil   res_bcs  +1.5         +0.0
rsil   res_wcs  +1.5         +0.0
rppd   res_typ  +1.5         +0.1
rppd   res_bcs  +1.5         +0.1
rppd   res_wcs  +1.5         +0.1
rhigh  res_typ  +1.5         +3.6
rhigh  res_bcs  +1.5         +3.5
rhigh  res_wcs  +1.5         +3.6
=====  =======  ===========  ============

4 Mismatch
----------

Each pair was instantiated 200 times in one deck with the kit's mismatch library of the corner (``res_typ_mismatch`` and so on) and ngspice's seed 9, so every segment draws its own sheet resistance, width and length. The sigma is the sample standard deviation of RA/RB - 1 over the 200 pairs. The sign-off row ``respair_ppf_mismatch`` of the same build gives 0.0487 % for the extracted PPF pair over its 30 samples, which the study requires within a factor of 1.5 of its own figure at res_typ.

=====  =======  ======  ==================
Type   Corner   w (µm)  Sigma of RA/RB (%)
=====  =======  ======  ==================
rsil   res_typ  0.5     0.0495
rsil   res_bcs  0.5     0.0494
rsil   res_wcs  0.5     0.0496
rppd   res_typ  0.5     0.3837
rppd   res_bcs  0.5     0.3829
rppd   res_wcs  0.5     0.3844
rhigh  res_typ  0.5     2.5607
rhigh  res_bcs  0.5     2.5430
rhigh  res_wcs  0.5     2.5714
=====  =======  ======  ==================

5 Choice
--------

The 60 kΩ rsil pair is kept, because no other type comes close on the residual: rppd leaves 10.67 °C in 409 µm², rhigh leaves 3.53 °C in 129 µm², against 0.38 °C for rsil in 6575 µm². The period, not the frequency, must be the reading, because a line through the frequency leaves 12.0 °C with rsil.

6 Extracted capacitance of the PPF pair
---------------------------------------

The extracted netlist of respair_rsil_60k_w0p5_n48_cc_r8 from the sign-off run of the same build holds the capacitances below, sorted by what they join. Magic extracts the poly body of every segment as a node of its own, apart from the segment's terminals, and the sign-off run ties each such node to ground through 1e15 Ω. These are the floating body nodes of the table.

===================  ==========  ==========
Kind                 Capacitors  Total (fF)
===================  ==========  ==========
body to substrate    98          552.0
wiring to substrate  98          23.8
body to body         97          634.0
body to wiring       286         5.5
wiring to wiring     147         22.7
===================  ==========  ==========

6.1 Closed-form estimate
~~~~~~~~~~~~~~~~~~~~~~~~

The SG13G2 Process Specification gives 400 nm of trench oxide of relative permittivity 3.95 under the poly (section 1.1, Fig. 1.1.2, and section 2.16), a gate poly 160 nm thick (section 2.16), and a permittivity of 4.1 above. The trench gives 87.4 aF/µm² from the body to the substrate, 3.90 fF over a body of 0.5 µm by 89.22 µm before its edges. Two bodies 0.18 µm apart couple through the plate between their sides (ε t/s, 32.3 aF/µm) and through the fringe of two coplanar strips (ε K(k')/K(k) with k = s/(s + 2w), 75.4 aF/µm for both half-spaces). The substrate takes part of the lower half, so a segment couples 6.2 fF to 9.6 fF to each neighbour. The extraction gives 5.63 fF from each body to the substrate and 6.54 fF at each of the 44 A-A boundaries, 6.54 fF at each of the 6 A-B boundaries, 6.54 fF at each of the 2 A-D boundaries, 6.54 fF at each of the 45 B-B boundaries. The kit's model card gives each segment 8.58 fF of its own (90 aF/µm² and 25 aF/µm over the body and a head length), and the extracted instances keep nearly all of it, because ``postsim`` removes only the heads' share.

6.2 What is real and what is counted twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The body-to-substrate capacitance of the extraction is the model card's own area and edge capacitance drawn a second time, so it is counted twice in the sum of both. It loads nothing in a simulation, because it hangs on the floating body nodes. The body-to-body coupling is real (the closed-form estimate brackets it) and the model card does not hold it, but on floating nodes it is lost from the simulation of the extracted netlist as well. Only the wiring's own capacitance (46.4 fF) reaches the filter from the extraction.

A and B meet at 6 column boundaries, so 39 fF couples A to B. A and B carry opposite phases in the filter, so each boundary acts on the differential signal with twice its capacitance. The attached variant below moves every body-to-body coupling of the extraction onto the two columns' heads in the generator's subcircuit, half at each end, and drops the body-to-substrate part.

6.3 Phase of the filter
~~~~~~~~~~~~~~~~~~~~~~~

The filter (each resistor from one clock to one output, one capacitor of cappair_500f_a2 (497.9 fF on the kit's cmim card) from the other clock to that output) was driven with opposite AC sources at res_typ and cap_typ, and the -90° frequency of the differential output was read from a coarse sweep and an 81-point sweep of ±4 % around it. TC1 is the first-order coefficient of the period 1/f at 27 °C, fitted over the five temperatures. RA is resistor A of the same pair at 27 °C and 10 mV.

=========  =======  ============  ============  ===========  ===========  ===========  =================  ===========  ============
Pair       RA (kΩ)  -40 °C (MHz)  -10 °C (MHz)  27 °C (MHz)  55 °C (MHz)  85 °C (MHz)  Move at 27 °C (%)  TC1 (ppm/K)  TC1 move (%)
=========  =======  ============  ============  ===========  ===========  ===========  =================  ===========  ============
ideal      60.000   5.3284        5.3279        5.3272       5.3266       5.3260                          3.6
schematic  58.514   5.7209        5.1258        4.5395       4.1757       3.8437       +0.00              3103.0       +0.00
extracted  60.000   5.4992        4.9523        4.4080       4.0675       3.7549       -2.90              2981.6       -3.91
attached   58.514   5.5324        4.9569        4.3899       4.0381       3.7171       -3.30              3102.9       +0.00
=========  =======  ============  ============  ===========  ===========  ===========  =================  ===========  ============

The ideal row is the same filter with two plain 60 kΩ resistors. It reads 5.3272 MHz against 1/(2πRC) = 5.3272 MHz with C = 497.9 fF from the cmim card, and the study stops if the two differ by more than 0.2 %. Its TC1 is the cmim card's own. The schematic pair lies below it because each rsil segment carries its own capacitance.

The coupling moves the -90° frequency by -3.30 % and its coefficient by +0.00 %, within the bounds of 5 % and 2 % within which the generator may stay as it is. The extracted netlist as Magic writes it moves the frequency by -2.90 % and the coefficient by -3.91 %. Most of its move is resistance, because the generator's subcircuit holds the segments alone and the extraction adds the wiring (58.514 kΩ against 60.000 kΩ for resistor A). The coefficient moves because the contact cuts, vias and metal of the extraction carry no temperature coefficient while the model's heads carry rsil's own. A share of the period that does not change with temperature adds neither slope nor curvature to the reading, so the residual after the trim does not move with it.

6.4 Column order of the PPF pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the PPF pair took a run, it was respair_rsil_60k_w0p5_n50_cc in columns D ABBA ABBA ... D, and A met B at 50 of its boundaries. This script on the build of commit 7cf643f (2026-12-20), with a 499.8 fF cap_cmim square for each capacitor, found 6.26 fF at each boundary, 313 fF from A to B, and a -90° frequency of 3.6293 MHz with the coupling attached against 4.5310 MHz for the schematic pair (-19.90 %, coefficient -0.02 %, area 6570.3 µm²). A grounded poly shield between A and B would turn the coupling into capacitance to ground, which loads the differential signal half as much, and would widen the pair at every one of its A-to-B boundaries, as a wider space there would. The pair now takes groups of run columns of A, twice run of B and run of A, which keeps both centroids in the middle and leaves A beside B only where groups meet. respair_rsil_60k_w0p5_n48_cc_r8 has 6 such boundaries, 39 fF from A to B, and the move of section 6.3.
