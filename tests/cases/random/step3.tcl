# ----------------------------------------------------------------------
# step3.tcl  random sizes of preamp, ringstage and gate
# ----------------------------------------------------------------------

# Written by tests/cases/random/draw.py 2 12 (seed 2, twelve of each).

lazuli::lib::size preamp r0 {wn 3.84 wp 1.86 l 0.45 fingers 2 enable 0 cross 0}
lazuli::lib::size ringstage r0 {wn 0.55 wp 1.78 l 0.78 fingers 4 coupling 6}
lazuli::lib::size gate r0 {kind tg drive 5}
lazuli::lib::size preamp r1 {wn 9.69 wp 4.04 l 0.8 fingers 2 enable 0 cross 0}
lazuli::lib::size ringstage r1 {wn 0.39 wp 1.92 l 5.35 fingers 4 coupling 6}
lazuli::lib::size gate r1 {kind dff drive 3}
lazuli::lib::size preamp r2 {wn 1.49 wp 1.08 l 0.58 fingers 4 enable 1 cross 1}
lazuli::lib::size ringstage r2 {wn 7.87 wp 7.71 l 0.8 fingers 2 coupling 4}
lazuli::lib::size gate r2 {kind nor2 drive 8}
lazuli::lib::size preamp r3 {wn 1.31 wp 1.33 l 0.84 fingers 4 enable 1 cross 1}
lazuli::lib::size ringstage r3 {wn 0.98 wp 0.57 l 0.91 fingers 4 coupling 4}
lazuli::lib::size gate r3 {kind nor2 drive 5}
lazuli::lib::size preamp r4 {wn 2.27 wp 3.9 l 0.92 fingers 4 enable 0 cross 1}
lazuli::lib::size ringstage r4 {wn 0.63 wp 0.42 l 6.81 fingers 2 coupling 4}
lazuli::lib::size gate r4 {kind dff drive 4}
lazuli::lib::size preamp r5 {wn 0.49 wp 0.77 l 0.2 fingers 2 enable 1 cross 0}
lazuli::lib::size ringstage r5 {wn 3.83 wp 7.03 l 1.3 fingers 2 coupling 2}
lazuli::lib::size gate r5 {kind inv drive 1}
lazuli::lib::size preamp r6 {wn 0.55 wp 1.48 l 0.62 fingers 2 enable 0 cross 0}
lazuli::lib::size ringstage r6 {wn 0.52 wp 9.75 l 0.27 fingers 4 coupling 4}
lazuli::lib::size gate r6 {kind tg drive 1}
lazuli::lib::size preamp r7 {wn 1.17 wp 1.95 l 9.94 fingers 2 enable 0 cross 0}
lazuli::lib::size ringstage r7 {wn 0.95 wp 0.21 l 0.29 fingers 6 coupling 6}
lazuli::lib::size gate r7 {kind tg drive 8}
lazuli::lib::size preamp r8 {wn 1.02 wp 6.35 l 0.96 fingers 2 enable 0 cross 0}
lazuli::lib::size ringstage r8 {wn 0.79 wp 1.8 l 4.77 fingers 6 coupling 2}
lazuli::lib::size gate r8 {kind dff drive 1}
lazuli::lib::size preamp r9 {wn 0.33 wp 6.2 l 8.23 fingers 2 enable 1 cross 1}
lazuli::lib::size ringstage r9 {wn 1.28 wp 0.37 l 1.15 fingers 2 coupling 2}
lazuli::lib::size gate r9 {kind nand2 drive 2}
lazuli::lib::size preamp r10 {wn 5.63 wp 0.69 l 0.39 fingers 16 enable 1 cross 1}
lazuli::lib::size ringstage r10 {wn 1.63 wp 1.22 l 0.87 fingers 2 coupling 2}
lazuli::lib::size gate r10 {kind tg drive 6}
lazuli::lib::size preamp r11 {wn 0.89 wp 1.1 l 1 fingers 4 enable 1 cross 0}
lazuli::lib::size ringstage r11 {wn 2.18 wp 1.87 l 0.7 fingers 2 coupling 4}
lazuli::lib::size gate r11 {kind tg drive 8}
