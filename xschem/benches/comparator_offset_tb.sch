v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
comparator_offset_tb.sch  input offset of the comparator, both chop phases
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {The comparator is powered throughout and armed for one rising sweep of
the filter nodes in each chop phase. Half the difference of the two
trip points at C1 - C2 is the offset, which chopping turns over, and
half their sum is what the delay adds. The offset is referred to the
filter node by the attenuation that an .ac run gives at the trip point.} -900 -500 0 0 0.25 0.25 {}
C {vsource.sym} -900 0 0 0 {name=VSUP value="\{vs\}" savecurrent=false}
C {lab_pin.sym} -900 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} -900 30 0 0 {name=gVSUP lab=0}
C {vsource.sym} -800 0 0 0 {name=VGND value="0" savecurrent=false}
C {lab_pin.sym} -800 -30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {gnd.sym} -800 30 0 0 {name=gVGND lab=0}
C {vsource.sym} -700 0 0 0 {name=VEN value="\{vs\}" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l3 sig_type=std_logic lab=EN}
C {gnd.sym} -700 30 0 0 {name=gVEN lab=0}
C {vsource.sym} -600 0 0 0 {name=VP value="0" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l4 sig_type=std_logic lab=PB}
C {gnd.sym} -600 30 0 0 {name=gVP lab=0}
C {vsource.sym} -500 0 0 0 {name=VW value="pwl(0 0 \{t0\} 0 \{t0+te\} \{vs\} \{t0+tr\} \{vs\} \{t0+tr+te\} 0 \{t0+2*tr\} 0 \{t0+2*tr+te\} \{vs\})" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l5 sig_type=std_logic lab=W}
C {gnd.sym} -500 30 0 0 {name=gVW lab=0}
C {vsource.sym} -400 0 0 0 {name=VCH value="pwl(0 0 \{t0+tr+5n\} 0 \{t0+tr+5n+te\} \{vs\})" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l6 sig_type=std_logic lab=CHOP}
C {gnd.sym} -400 30 0 0 {name=gVCH lab=0}
C {vsource.sym} -300 0 0 0 {name=VCHB value="pwl(0 \{vs\} \{t0+tr+5n\} \{vs\} \{t0+tr+5n+te\} 0)" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l7 sig_type=std_logic lab=CHOPB}
C {gnd.sym} -300 30 0 0 {name=gVCHB lab=0}
C {vsource.sym} -200 0 0 0 {name=VD value="pwl(0 0 \{t0\} \{-vr\} \{t0+tr\} \{vr\} \{t0+2*tr\} \{-vr\} \{t0+3*tr\} \{vr\})" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l8 sig_type=std_logic lab=VD}
C {gnd.sym} -200 30 0 0 {name=gVD lab=0}
C {code_shown.sym} -200 150 0 0 {name=NODES only_toplevel=true value="EO1 O1 0 VOL='vs/2 + 0.5*v(vd)'
EO2 O2 0 VOL='vs/2 - 0.5*v(vd)'"}
C {blocks/tsense_comparator.sym} 0 400 0 0 {name=XCMP}
C {lab_pin.sym} -90 340 0 0 {name=l9 sig_type=std_logic lab=O1}
C {lab_pin.sym} -90 360 0 0 {name=l10 sig_type=std_logic lab=O2}
C {lab_pin.sym} -90 380 0 0 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} -90 400 0 0 {name=l12 sig_type=std_logic lab=W}
C {lab_pin.sym} -90 420 0 0 {name=l13 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} -90 440 0 0 {name=l14 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} -90 460 0 0 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} 90 340 0 1 {name=l16 sig_type=std_logic lab=COMP}
C {lab_pin.sym} -40 290 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 510 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {code_shown.sym} -900 600 0 0 {name=PARAMS only_toplevel=true value=".param vs=\{vdd\} te=10p vr=0.3 t0=20n tr=60n
.csparam stop=\{t0+3*tr\}"}
C {code_shown.sym} -900 800 0 0 {name=CONTROL only_toplevel=true value=".control
set numdgt=6
option klu
alter @vd[acmag] = 1
ac lin 1 5meg 5meg
let comp_attenuation = mag(v(xcmp.c1) - v(xcmp.c2))/mag(v(vd))
print comp_attenuation
set attenuation = \"$&comp_attenuation\"
alter @vd[acmag] = 0
* A step of 1 ns stepped over the decision latch and counted false edges.
tran 100p $&stop 0 200p
let dc = v(xcmp.c1) - v(xcmp.c2)
meas tran tua when v(comp)=0.6 rise=1
meas tran tub when v(comp)=0.6 rise=2
meas tran vua find dc at=tua
meas tran vub find dc at=tub
let comp_vos_a_mv = 500*(vua - vub)
let comp_vos_b_mv = -comp_vos_a_mv
let comp_trip_mean_mv = 500*(vua + vub)
let comp_vos_node_a_mv = comp_vos_a_mv/$attenuation
let comp_vos_node_b_mv = comp_vos_b_mv/$attenuation
print comp_vos_a_mv comp_trip_mean_mv comp_vos_node_a_mv comp_vos_node_b_mv
.endc"}
