# ----------------------------------------------------------------------
# step3.tcl  random sizes of preamp, ringstage and gate
# ----------------------------------------------------------------------

# Written by tests/cases/random/draw.py 2 12 (seed 2, twelve of each).

lazuli::lib::size preamp r0 {wn 3.84 wp 1.86 l 0.45 fingers 2 enable 0 cross 0}
lazuli::lib::size ringstage r0 {wn 0.55 wp 1.78 l 0.78 wc 1.54 lc 0.49 fingers 2 coupling 4}
lazuli::lib::size gate r0 {kind tg drive 6}
lazuli::lib::size preamp r1 {wn 1.49 wp 1.96 l 0.37 fingers 4 enable 0 cross 1}
lazuli::lib::size ringstage r1 {wn 5.37 wp 1.46 l 0.36 wc 1.29 lc 0.59 fingers 6 coupling 4}
lazuli::lib::size gate r1 {kind nor2 drive 8}
lazuli::lib::size preamp r2 {wn 1.33 wp 0.78 l 0.76 fingers 14 enable 1 cross 1}
lazuli::lib::size ringstage r2 {wn 1.33 wp 7.58 l 0.71 wc 2.42 lc 0.91 fingers 4 coupling 4}
lazuli::lib::size gate r2 {kind nor2 drive 5}
lazuli::lib::size preamp r3 {wn 2.27 wp 3.9 l 0.92 fingers 4 enable 0 cross 1}
lazuli::lib::size ringstage r3 {wn 0.63 wp 0.42 l 6.81 wc 6.2 lc 0.79 fingers 2 coupling 4}
lazuli::lib::size gate r3 {kind nand2 drive 4}
lazuli::lib::size preamp r4 {wn 7.49 wp 0.29 l 0.35 fingers 2 enable 0 cross 0}
lazuli::lib::size ringstage r4 {wn 9.92 wp 0.56 l 0.15 wc 1.45 lc 0.79 fingers 6 coupling 2}
lazuli::lib::size gate r4 {kind tg drive 1}
lazuli::lib::size preamp r5 {wn 0.52 wp 9.75 l 0.27 fingers 2 enable 1 cross 1}
lazuli::lib::size ringstage r5 {wn 3.3 wp 7.99 l 0.18 wc 1.17 lc 9.94 fingers 2 coupling 2}
lazuli::lib::size gate r5 {kind nor2 drive 2}
lazuli::lib::size preamp r6 {wn 1.15 wp 3.5 l 9.95 fingers 6 enable 1 cross 1}
lazuli::lib::size ringstage r6 {wn 4.44 wp 1.94 l 0.3 wc 0.79 lc 4.77 fingers 6 coupling 2}
lazuli::lib::size gate r6 {kind dff drive 1}
lazuli::lib::size preamp r7 {wn 0.33 wp 6.2 l 8.23 fingers 2 enable 1 cross 1}
lazuli::lib::size ringstage r7 {wn 1.28 wp 0.37 l 1.15 wc 7.83 lc 6.98 fingers 4 coupling 4}
lazuli::lib::size gate r7 {kind nor2 drive 7}
lazuli::lib::size preamp r8 {wn 1.26 wp 0.36 l 0.19 fingers 8 enable 1 cross 0}
lazuli::lib::size ringstage r8 {wn 1.84 wp 1.08 l 9.96 wc 1.71 lc 0.6 fingers 4 coupling 2}
lazuli::lib::size gate r8 {kind tg drive 2}
lazuli::lib::size preamp r9 {wn 1.87 wp 1.3 l 6.65 fingers 8 enable 1 cross 1}
lazuli::lib::size ringstage r9 {wn 7.55 wp 7.88 l 0.27 wc 1.15 lc 0.63 fingers 2 coupling 4}
lazuli::lib::size gate r9 {kind inv drive 2}
lazuli::lib::size preamp r10 {wn 0.69 wp 0.21 l 0.73 fingers 12 enable 0 cross 1}
lazuli::lib::size ringstage r10 {wn 9.97 wp 8.32 l 0.74 wc 1.37 lc 1 fingers 4 coupling 4}
lazuli::lib::size gate r10 {kind nand2 drive 3}
lazuli::lib::size preamp r11 {wn 1.93 wp 0.36 l 0.86 fingers 4 enable 0 cross 0}
lazuli::lib::size ringstage r11 {wn 5.73 wp 4.41 l 0.24 wc 1.89 lc 3.16 fingers 4 coupling 2}
lazuli::lib::size gate r11 {kind nor2 drive 8}
