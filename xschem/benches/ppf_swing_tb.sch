v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
ppf_swing_tb.sch  terminal voltages on the PPF nodes and comparator inputs
----------------------------------------------------------------------} -300 -400 0 0 0.3 0.3 {}
T {The deck that runs this bench sets vdd, period, ro, edge, window_edge, window_low and window_high
as parameters, the run's length and step as the .csparam vectors periods and steps, and includes a
control block that measures each pair of terminals of every device in the filter, its attenuator
and the comparator's preamplifier. EN sits at window_low and rises to window_high for an eighth of
the period around the rising edge of Q, so equal levels hold the preamplifier on or off throughout.} -300 -300 0 0 0.2 0.2 {}
C {lazuli/respair.sym} 0 0 0 0 {name=R type=rsil r=60000 w=0.5 nseg=48 pattern=centroid run=8 guard=1}
C {lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=P}
C {lab_pin.sym} -60 30 0 0 {name=l2 sig_type=std_logic lab=O1}
C {lab_pin.sym} 60 -30 0 1 {name=l3 sig_type=std_logic lab=PB}
C {lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=O2}
C {lab_pin.sym} 0 70 0 0 {name=l5 sig_type=std_logic lab=0}
C {lazuli/cappair.sym} 400 0 0 0 {name=C c=500 array=2 dummies=0 guard=1}
C {lab_pin.sym} 340 -30 0 0 {name=l6 sig_type=std_logic lab=O1}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=PB}
C {lab_pin.sym} 460 -30 0 1 {name=l8 sig_type=std_logic lab=O2}
C {lab_pin.sym} 460 30 0 1 {name=l9 sig_type=std_logic lab=P}
C {lab_pin.sym} 400 70 0 0 {name=l10 sig_type=std_logic lab=0}
C {lazuli/cappair.sym} 800 0 0 0 {name=A c=200 array=2 dummies=0 guard=1}
C {lab_pin.sym} 740 -30 0 0 {name=l11 sig_type=std_logic lab=O1}
C {lab_pin.sym} 740 30 0 0 {name=l12 sig_type=std_logic lab=C1}
C {lab_pin.sym} 860 -30 0 1 {name=l13 sig_type=std_logic lab=O2}
C {lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=C2}
C {lab_pin.sym} 800 70 0 0 {name=l15 sig_type=std_logic lab=0}
C {lazuli/cappair.sym} 1200 0 0 0 {name=S c=600 array=4 dummies=1 guard=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l16 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1140 30 0 0 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} 1260 -30 0 1 {name=l18 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1260 30 0 1 {name=l19 sig_type=std_logic lab=0}
C {lab_pin.sym} 1200 70 0 0 {name=l20 sig_type=std_logic lab=0}
C {lazuli/respair.sym} 1600 0 0 0 {name=B type=rhigh r=5000000 w=0.5 nseg=16 pattern=centroid guard=1}
C {lab_pin.sym} 1540 -30 0 0 {name=l21 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1540 30 0 0 {name=l22 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1660 -30 0 1 {name=l23 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1660 30 0 1 {name=l24 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1600 70 0 0 {name=l25 sig_type=std_logic lab=0}
C {lazuli/preamp.sym} 2000 0 0 0 {name=K wn=2 wp=4 l=10 fingers=2 enable=1 cross=0}
C {lab_pin.sym} 1940 -30 0 0 {name=l26 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1940 30 0 0 {name=l27 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2060 30 0 1 {name=l28 sig_type=std_logic lab=KP}
C {lab_pin.sym} 2060 -30 0 1 {name=l29 sig_type=std_logic lab=KN}
C {lab_pin.sym} 1980 90 0 0 {name=l30 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 1980 -90 0 0 {name=l31 sig_type=std_logic lab=WINB}
C {lab_pin.sym} 2020 -90 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 90 0 1 {name=l33 sig_type=std_logic lab=0}
C {res.sym} 0 300 0 0 {name=RP value=\{ro\} m=1}
C {lab_pin.sym} 0 270 0 0 {name=l34 sig_type=std_logic lab=P_SRC}
C {lab_pin.sym} 0 330 0 0 {name=l35 sig_type=std_logic lab=P}
C {res.sym} 150 300 0 0 {name=RPB value=\{ro\} m=1}
C {lab_pin.sym} 150 270 0 0 {name=l36 sig_type=std_logic lab=PB_SRC}
C {lab_pin.sym} 150 330 0 0 {name=l37 sig_type=std_logic lab=PB}
C {vsource.sym} 300 300 0 0 {name=VP value="pulse(0 \{vdd\} 0 \{edge\} \{edge\} \{period/2-edge\} \{period\})" savecurrent=false}
C {lab_pin.sym} 300 270 0 0 {name=l38 sig_type=std_logic lab=P_SRC}
C {lab_pin.sym} 300 330 0 0 {name=l39 sig_type=std_logic lab=0}
C {vsource.sym} 450 300 0 0 {name=VPB value="pulse(\{vdd\} 0 0 \{edge\} \{edge\} \{period/2-edge\} \{period\})" savecurrent=false}
C {lab_pin.sym} 450 270 0 0 {name=l40 sig_type=std_logic lab=PB_SRC}
C {lab_pin.sym} 450 330 0 0 {name=l41 sig_type=std_logic lab=0}
C {vsource.sym} 600 300 0 0 {name=VM value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 600 270 0 0 {name=l42 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 600 330 0 0 {name=l43 sig_type=std_logic lab=0}
C {vsource.sym} 750 300 0 0 {name=VD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 750 270 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 750 330 0 0 {name=l45 sig_type=std_logic lab=0}
C {vsource.sym} 900 300 0 0 {name=VW value="pulse(\{window_low\} \{window_high\} \{3*period/16\} \{window_edge\} \{window_edge\} \{period/8-window_edge\} \{period\})" savecurrent=false}
C {lab_pin.sym} 900 270 0 0 {name=l46 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 900 330 0 0 {name=l47 sig_type=std_logic lab=0}
C {vsource.sym} 1050 300 0 0 {name=VWB value="pulse(\{vdd-window_low\} \{vdd-window_high\} \{3*period/16\} \{window_edge\} \{window_edge\} \{period/8-window_edge\} \{period\})" savecurrent=false}
C {lab_pin.sym} 1050 270 0 0 {name=l48 sig_type=std_logic lab=WINB}
C {lab_pin.sym} 1050 330 0 0 {name=l49 sig_type=std_logic lab=0}
C {code_shown.sym} -300 450 0 0 {name=START only_toplevel=true value=".ic v(o1)=\{vdd/2\} v(o2)=\{vdd/2\} v(c1)=\{vdd/2\} v(c2)=\{vdd/2\}"}
C {code_shown.sym} -300 500 0 0 {name=CONTROL only_toplevel=true value=".control
set numdgt=12
* KLU, because Sparse 1.3 takes about 0.2 s a time point on the extracted
* pairs' coupling
option klu
let period_s = 1/drive_hz
let step = period_s/steps
let stop = period_s*periods
tran $&step $&stop 0 $&step
.endc
"}
