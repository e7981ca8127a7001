v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
preamp_tb.sch  trip points, gain and offset of the preamp sizes
----------------------------------------------------------------------} -700 -500 0 0 0.3 0.3 {}
T {ECOMP and ESMALL hold INN as far below CM as VX lifts INP, so the
gain is taken in antiphase and the shared SN and SP nodes stay still.
Each latch node is held through its own 0 V source, and an inverter's
trip point is where the source on its output carries no current. A
latch node forced alone makes the other snap, because the other
inverter's current moves SN and SP.} -700 -420 0 0 0.25 0.25 {}
C {vsource.sym} -600 0 0 0 {name=VSUP value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} -600 30 0 0 {name=l2 lab=0}
C {lazuli/preamp.sym} 0 0 0 0 {name=SMALL wn=1 wp=2 l=0.5 fingers=2 enable=0 cross=0}
C {lab_pin.sym} -60 -30 0 0 {name=l3 sig_type=std_logic lab=INPSMALL}
C {lab_pin.sym} -60 30 0 0 {name=l4 sig_type=std_logic lab=INNSMALL}
C {lab_pin.sym} 60 30 0 1 {name=l5 sig_type=std_logic lab=OUTPSMALL}
C {lab_pin.sym} 60 -30 0 1 {name=l6 sig_type=std_logic lab=OUTNSMALL}
C {lab_pin.sym} 20 -90 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {gnd.sym} 20 90 0 0 {name=l8 lab=0}
C {vsource.sym} -250 250 0 0 {name=VCMSMALL value=0.6 savecurrent=false}
C {lab_pin.sym} -250 220 0 0 {name=l9 sig_type=std_logic lab=CMSMALL}
C {gnd.sym} -250 280 0 0 {name=l10 lab=0}
C {vsource.sym} -100 250 0 0 {name=VXSMALL value=0 savecurrent=false}
C {lab_pin.sym} -100 220 0 0 {name=l11 sig_type=std_logic lab=INPSMALL}
C {lab_pin.sym} -100 280 0 0 {name=l12 sig_type=std_logic lab=CMSMALL}
C {vcvs.sym} 100 250 0 0 {name=ESMALL value=-1}
C {lab_pin.sym} 100 220 0 0 {name=l13 sig_type=std_logic lab=INNSMALL}
C {lab_pin.sym} 100 280 0 0 {name=l14 sig_type=std_logic lab=CMSMALL}
C {lab_pin.sym} 60 230 0 0 {name=l15 sig_type=std_logic lab=INPSMALL}
C {lab_pin.sym} 60 270 0 0 {name=l16 sig_type=std_logic lab=CMSMALL}
C {lazuli/preamp.sym} 800 0 0 0 {name=COMP wn=2 wp=4 l=10 fingers=2 enable=1 cross=0}
C {lab_pin.sym} 740 -30 0 0 {name=l17 sig_type=std_logic lab=INPCOMP}
C {lab_pin.sym} 740 30 0 0 {name=l18 sig_type=std_logic lab=INNCOMP}
C {lab_pin.sym} 860 30 0 1 {name=l19 sig_type=std_logic lab=OUTPCOMP}
C {lab_pin.sym} 860 -30 0 1 {name=l20 sig_type=std_logic lab=OUTNCOMP}
C {lab_pin.sym} 780 90 0 0 {name=l21 sig_type=std_logic lab=ENCOMP}
C {lab_pin.sym} 780 -90 0 0 {name=l22 sig_type=std_logic lab=ENBCOMP}
C {lab_pin.sym} 820 -90 0 0 {name=l23 sig_type=std_logic lab=VDDCOMP}
C {gnd.sym} 820 90 0 0 {name=l24 lab=0}
C {vsource.sym} 550 250 0 0 {name=VCMCOMP value=0.6 savecurrent=false}
C {lab_pin.sym} 550 220 0 0 {name=l25 sig_type=std_logic lab=CMCOMP}
C {gnd.sym} 550 280 0 0 {name=l26 lab=0}
C {vsource.sym} 700 250 0 0 {name=VXCOMP value=0 savecurrent=false}
C {lab_pin.sym} 700 220 0 0 {name=l27 sig_type=std_logic lab=INPCOMP}
C {lab_pin.sym} 700 280 0 0 {name=l28 sig_type=std_logic lab=CMCOMP}
C {vcvs.sym} 900 250 0 0 {name=ECOMP value=-1}
C {lab_pin.sym} 900 220 0 0 {name=l29 sig_type=std_logic lab=INNCOMP}
C {lab_pin.sym} 900 280 0 0 {name=l30 sig_type=std_logic lab=CMCOMP}
C {lab_pin.sym} 860 230 0 0 {name=l31 sig_type=std_logic lab=INPCOMP}
C {lab_pin.sym} 860 270 0 0 {name=l32 sig_type=std_logic lab=CMCOMP}
C {vsource.sym} 1100 250 0 0 {name=VCOMP value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1100 220 0 0 {name=l33 sig_type=std_logic lab=VDDCOMP}
C {gnd.sym} 1100 280 0 0 {name=l34 lab=0}
C {vsource.sym} 1250 250 0 0 {name=VENCOMP value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1250 220 0 0 {name=l35 sig_type=std_logic lab=ENCOMP}
C {gnd.sym} 1250 280 0 0 {name=l36 lab=0}
C {vsource.sym} 1400 250 0 0 {name=VENBCOMP value=0 savecurrent=false}
C {lab_pin.sym} 1400 220 0 0 {name=l37 sig_type=std_logic lab=ENBCOMP}
C {gnd.sym} 1400 280 0 0 {name=l38 lab=0}
C {lazuli/preamp.sym} 1900 0 0 0 {name=LATCH wn=1 wp=2 l=0.13 fingers=2 enable=1 cross=1}
C {lab_pin.sym} 1960 30 0 1 {name=l39 sig_type=std_logic lab=PLATCH}
C {lab_pin.sym} 1960 -30 0 1 {name=l40 sig_type=std_logic lab=NLATCH}
C {lab_pin.sym} 1880 90 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {gnd.sym} 1880 -90 0 0 {name=l42 lab=0}
C {lab_pin.sym} 1920 -90 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {gnd.sym} 1920 90 0 0 {name=l44 lab=0}
C {vsource.sym} 1650 250 0 0 {name=VFLATCH value=0.6 savecurrent=false}
C {lab_pin.sym} 1650 220 0 0 {name=l45 sig_type=std_logic lab=FLATCH}
C {gnd.sym} 1650 280 0 0 {name=l46 lab=0}
C {vsource.sym} 1800 250 0 0 {name=VPLATCH value=0 savecurrent=false}
C {lab_pin.sym} 1800 220 0 0 {name=l47 sig_type=std_logic lab=PLATCH}
C {lab_pin.sym} 1800 280 0 0 {name=l48 sig_type=std_logic lab=FLATCH}
C {vsource.sym} 1950 250 0 0 {name=VNLATCH value=0 savecurrent=false}
C {lab_pin.sym} 1950 220 0 0 {name=l49 sig_type=std_logic lab=NLATCH}
C {lab_pin.sym} 1950 280 0 0 {name=l50 sig_type=std_logic lab=FLATCH}
C {code_shown.sym} -700 600 0 0 {name=CONTROL only_toplevel=true value=".control
op
let supply = v(vdd)
set supply = \\"$&supply\\"

* small, INP and INN swept together
dc vcmsmall 0 $supply 5m
meas dc coarse_small_a when v(outnsmall)=v(inpsmall)
meas dc coarse_small_b when v(outpsmall)=v(inpsmall)
let low = min(coarse_small_a, coarse_small_b) - 0.005
let high = max(coarse_small_a, coarse_small_b) + 0.005
dc vcmsmall $&low $&high 20u
meas dc trip_small_a_v when v(outnsmall)=v(inpsmall)
meas dc trip_small_b_v when v(outpsmall)=v(inpsmall)
let vos = (trip_small_a_v - trip_small_b_v)*1000
echo \\"vos_small_mv = $&vos\\"
set trip_a = \\"$&trip_small_a_v\\"
set trip_b = \\"$&trip_small_b_v\\"

* small, gain in antiphase about each trip point
alter vcmsmall dc = $trip_a
dc vxsmall -1m 1m 10u
let slope = deriv(v(outnsmall))
meas dc slope_small_a find slope at=0
let gain = -slope_small_a
echo \\"gain_small_a = $&gain\\"
alter vcmsmall dc = $trip_b
dc vxsmall -1m 1m 10u
let slope = deriv(v(outpsmall))
meas dc slope_small_b find slope at=0
let gain = slope_small_b
echo \\"gain_small_b = $&gain\\"
alter vcmsmall dc = 0.6

* comparator, INP and INN swept together
dc vcmcomp 0 $supply 5m
meas dc coarse_comp_a when v(outncomp)=v(inpcomp)
meas dc coarse_comp_b when v(outpcomp)=v(inpcomp)
let low = min(coarse_comp_a, coarse_comp_b) - 0.005
let high = max(coarse_comp_a, coarse_comp_b) + 0.005
dc vcmcomp $&low $&high 20u
meas dc trip_comp_a_v when v(outncomp)=v(inpcomp)
meas dc trip_comp_b_v when v(outpcomp)=v(inpcomp)
let vos = (trip_comp_a_v - trip_comp_b_v)*1000
echo \\"vos_comp_mv = $&vos\\"
set trip_a = \\"$&trip_comp_a_v\\"
set trip_b = \\"$&trip_comp_b_v\\"

* comparator, gain in antiphase about each trip point
alter vcmcomp dc = $trip_a
dc vxcomp -1m 1m 10u
let slope = deriv(v(outncomp))
meas dc slope_comp_a find slope at=0
let gain = -slope_comp_a
echo \\"gain_comp_a = $&gain\\"
alter vcmcomp dc = $trip_b
dc vxcomp -1m 1m 10u
let slope = deriv(v(outpcomp))
meas dc slope_comp_b find slope at=0
let gain = slope_comp_b
echo \\"gain_comp_b = $&gain\\"
alter vcmcomp dc = 0.6

* comparator supply and input capacitance at its trip point
let middle = ($trip_a + $trip_b)/2
set middle = \\"$&middle\\"
alter vcmcomp dc = $middle
op
let idd = -i(vcomp)*1e6
echo \\"idd_comp_on_ua = $&idd\\"
alter vxcomp ac = 1
ac lin 1 1meg 1meg
let cin = imag(-i(vxcomp))/(2*pi*1e6)*1e15
echo \\"cin_comp_ff = $&cin\\"
alter vxcomp ac = 0
alter vencomp dc = 0
alter venbcomp dc = $supply
op
let idd = -i(vcomp)*1e9
echo \\"idd_comp_off_na = $&idd\\"

* latch, OUTP and OUTN held at one voltage
dc vflatch 0 $supply 5m
meas dc coarse_latch_a when i(vnlatch)=0
meas dc coarse_latch_b when i(vplatch)=0
let low = min(coarse_latch_a, coarse_latch_b) - 0.005
let high = max(coarse_latch_a, coarse_latch_b) + 0.005
dc vflatch $&low $&high 20u
meas dc trip_latch_a_v when i(vnlatch)=0
meas dc trip_latch_b_v when i(vplatch)=0
let vos = (trip_latch_a_v - trip_latch_b_v)*1000
echo \\"vos_latch_mv = $&vos\\"
set trip_a = \\"$&trip_latch_a_v\\"
set trip_b = \\"$&trip_latch_b_v\\"

* latch inverter A, input OUTP and output OUTN
alter vflatch dc = $trip_a
alter vplatch dc = 1e-4
op
let current = i(vnlatch)
set in_plus = \\"$&current\\"
alter vplatch dc = -1e-4
op
let current = i(vnlatch)
set in_minus = \\"$&current\\"
alter vplatch dc = 0
alter vnlatch dc = 1e-4
op
let current = i(vnlatch)
set out_plus = \\"$&current\\"
alter vnlatch dc = -1e-4
op
let current = i(vnlatch)
set out_minus = \\"$&current\\"
alter vnlatch dc = 0
let gain = -(($in_plus) - ($in_minus))/(($out_plus) - ($out_minus))
echo \\"gain_latch_a = $&gain\\"

* latch inverter B, input OUTN and output OUTP
alter vflatch dc = $trip_b
alter vnlatch dc = 1e-4
op
let current = i(vplatch)
set in_plus = \\"$&current\\"
alter vnlatch dc = -1e-4
op
let current = i(vplatch)
set in_minus = \\"$&current\\"
alter vnlatch dc = 0
alter vplatch dc = 1e-4
op
let current = i(vplatch)
set out_plus = \\"$&current\\"
alter vplatch dc = -1e-4
op
let current = i(vplatch)
set out_minus = \\"$&current\\"
alter vplatch dc = 0
let gain = -(($in_plus) - ($in_minus))/(($out_plus) - ($out_minus))
echo \\"gain_latch_b = $&gain\\"
.endc"}
