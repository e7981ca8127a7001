v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
ppf_lock_tb.sch  polyphase filter with its attenuator, lock frequency
----------------------------------------------------------------------} -300 -400 0 0 0.3 0.3 {}
T {The deck that runs this bench sets vdd, period, ro and edge as parameters, and the derived lock
frequency flock and the phase target_phase (degrees) of C1 - C2 at flock as .csparam vectors.
Ideal sources drive P and PB through ro. C1 and C2 are the comparator inputs behind the attenuator.} -300 -300 0 0 0.2 0.2 {}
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
C {res.sym} 0 300 0 0 {name=RP value=\{ro\} m=1}
C {lab_pin.sym} 0 270 0 0 {name=l26 sig_type=std_logic lab=P_SRC}
C {lab_pin.sym} 0 330 0 0 {name=l27 sig_type=std_logic lab=P}
C {res.sym} 150 300 0 0 {name=RPB value=\{ro\} m=1}
C {lab_pin.sym} 150 270 0 0 {name=l28 sig_type=std_logic lab=PB_SRC}
C {lab_pin.sym} 150 330 0 0 {name=l29 sig_type=std_logic lab=PB}
C {vsource.sym} 300 300 0 0 {name=VP value="pulse(0 \{vdd\} 0 \{edge\} \{edge\} \{period/2-edge\} \{period\}) ac 0.5" savecurrent=false}
C {lab_pin.sym} 300 270 0 0 {name=l30 sig_type=std_logic lab=P_SRC}
C {lab_pin.sym} 300 330 0 0 {name=l31 sig_type=std_logic lab=0}
C {vsource.sym} 450 300 0 0 {name=VPB value="pulse(\{vdd\} 0 0 \{edge\} \{edge\} \{period/2-edge\} \{period\}) ac -0.5" savecurrent=false}
C {lab_pin.sym} 450 270 0 0 {name=l32 sig_type=std_logic lab=PB_SRC}
C {lab_pin.sym} 450 330 0 0 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} 600 300 0 0 {name=VM value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 600 270 0 0 {name=l34 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 600 330 0 0 {name=l35 sig_type=std_logic lab=0}

C {code_shown.sym} -300 450 0 0 {name=START only_toplevel=true value=".ic v(o1)=\{vdd/2\} v(o2)=\{vdd/2\} v(c1)=\{vdd/2\} v(c2)=\{vdd/2\}"}
C {code_shown.sym} -300 500 0 0 {name=CONTROL only_toplevel=true value=".control
set numdgt=12
* KLU, because Sparse 1.3 takes about 0.2 s a time point on the extracted
* pairs' coupling; reset restores Sparse, so the option follows it again
option klu reltol=1e-5 vntol=1e-8 abstol=1e-14

* phase of C1 - C2 around the derived frequency
let f_derived = flock
let f_low = f_derived*0.97
let f_high = f_derived*1.03
ac lin 61 $&f_low $&f_high
let phase = 180/pi*cph(v(c1)-v(c2))
meas ac f_ac when phase=$&target_phase
echo f_ac_hz = $&f_ac

* zeros of C1 - C2 after the third edges of P, at two periods; the mean of
* the rising zero after the rising edge and the falling zero after the
* falling edge cancels what is left of the attenuator's slow DC settling
let period_first = 1/f_derived
let period_second = 1.01/f_derived
set period_first = $&period_first
set period_second = $&period_second
let step = period_first/400
let stop = period_first*4
tran $&step $&stop 0 $&step
let drive = v(p_src)-v(pb_src)
let comparator = v(c1)-v(c2)
meas tran t_rise_edge when drive=0 rise=3
meas tran t_fall_edge when drive=0 fall=3
meas tran t_rise when comparator=0 rise=1 td=$&t_rise_edge
meas tran t_fall when comparator=0 fall=1 td=$&t_fall_edge
let fraction = ((t_rise - t_rise_edge) + (t_fall - t_fall_edge))/2/$period_first
set fraction_first = $&fraction
echo crossing_fraction = $&fraction
alterparam period = $period_second
reset
option klu reltol=1e-5 vntol=1e-8 abstol=1e-14
let step = $period_second/400
let stop = $period_second*4
tran $&step $&stop 0 $&step
let drive = v(p_src)-v(pb_src)
let comparator = v(c1)-v(c2)
meas tran t_rise_edge when drive=0 rise=3
meas tran t_fall_edge when drive=0 fall=3
meas tran t_rise when comparator=0 rise=1 td=$&t_rise_edge
meas tran t_fall when comparator=0 fall=1 td=$&t_fall_edge
let fraction_second = ((t_rise - t_rise_edge) + (t_fall - t_fall_edge))/2/$period_second
let fraction_first = $fraction_first
let f_first = 1/$period_first
let f_second = 1/$period_second
let f_tran = f_first + (0.25 - fraction_first)*(f_second - f_first)/(fraction_second - fraction_first)
echo crossing_fraction_second = $&fraction_second
echo f_tran_hz = $&f_tran
.endc
"}
