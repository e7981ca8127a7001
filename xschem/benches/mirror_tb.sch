v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
mirror_tb.sch  current-ratio testbench of the PMOS mirrors
----------------------------------------------------------------------} -700 -400 0 0 0.3 0.3 {}
T {Each VCVS holds its output drain at the reference's drain voltage,
so channel-length modulation drops out of the ratio.} -700 -300 0 0 0.25 0.25 {}
C {vsource.sym} -600 0 0 0 {name=VSUP value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} -600 30 0 0 {name=l2 lab=0}
C {lazuli/mirror.sym} 0 0 0 0 {name=PAIR w=1 l=1 fingers=4 ratio="1 1" pattern=centroid guard=1}
C {lab_pin.sym} -60 -50 0 0 {name=l3 sig_type=std_logic lab=GPAIR}
C {lab_pin.sym} -60 -30 0 0 {name=l4 sig_type=std_logic lab=D1PAIR}
C {lab_pin.sym} 60 0 0 1 {name=l5 sig_type=std_logic lab=GPAIR}
C {lab_pin.sym} 0 -90 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {vsource.sym} 200 100 0 0 {name=VM0PAIR value=0 savecurrent=false}
C {lab_pin.sym} 200 70 0 0 {name=l7 sig_type=std_logic lab=GPAIR}
C {lab_pin.sym} 200 130 0 0 {name=l8 sig_type=std_logic lab=IPAIR}
C {isource.sym} 200 230 0 0 {name=IREFPAIR value=4u}
C {lab_pin.sym} 200 200 0 0 {name=l9 sig_type=std_logic lab=IPAIR}
C {gnd.sym} 200 260 0 0 {name=l10 lab=0}
C {vsource.sym} -200 200 0 0 {name=VM1PAIR value=0 savecurrent=false}
C {lab_pin.sym} -200 170 0 0 {name=l11 sig_type=std_logic lab=D1PAIR}
C {lab_pin.sym} -200 230 0 0 {name=l12 sig_type=std_logic lab=E1PAIR}
C {vcvs.sym} -400 200 0 0 {name=E1PAIR value=1}
C {lab_pin.sym} -400 170 0 0 {name=l13 sig_type=std_logic lab=E1PAIR}
C {gnd.sym} -400 230 0 0 {name=l14 lab=0}
C {lab_pin.sym} -440 180 0 0 {name=l15 sig_type=std_logic lab=GPAIR}
C {gnd.sym} -440 220 0 0 {name=l16 lab=0}
C {lazuli/mirror.sym} 900 0 0 0 {name=SPLIT w=1 l=0.5 fingers=4 ratio="1 2 2" pattern=interdigitated guard=1}
C {lab_pin.sym} 840 -50 0 0 {name=l17 sig_type=std_logic lab=GSPLIT}
C {lab_pin.sym} 840 -30 0 0 {name=l18 sig_type=std_logic lab=D1SPLIT}
C {lab_pin.sym} 840 -10 0 0 {name=l19 sig_type=std_logic lab=D2SPLIT}
C {lab_pin.sym} 960 0 0 1 {name=l20 sig_type=std_logic lab=GSPLIT}
C {lab_pin.sym} 900 -90 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {vsource.sym} 1100 100 0 0 {name=VM0SPLIT value=0 savecurrent=false}
C {lab_pin.sym} 1100 70 0 0 {name=l22 sig_type=std_logic lab=GSPLIT}
C {lab_pin.sym} 1100 130 0 0 {name=l23 sig_type=std_logic lab=ISPLIT}
C {isource.sym} 1100 230 0 0 {name=IREFSPLIT value=8u}
C {lab_pin.sym} 1100 200 0 0 {name=l24 sig_type=std_logic lab=ISPLIT}
C {gnd.sym} 1100 260 0 0 {name=l25 lab=0}
C {vsource.sym} 700 200 0 0 {name=VM1SPLIT value=0 savecurrent=false}
C {lab_pin.sym} 700 170 0 0 {name=l26 sig_type=std_logic lab=D1SPLIT}
C {lab_pin.sym} 700 230 0 0 {name=l27 sig_type=std_logic lab=E1SPLIT}
C {vcvs.sym} 500 200 0 0 {name=E1SPLIT value=1}
C {lab_pin.sym} 500 170 0 0 {name=l28 sig_type=std_logic lab=E1SPLIT}
C {gnd.sym} 500 230 0 0 {name=l29 lab=0}
C {lab_pin.sym} 460 180 0 0 {name=l30 sig_type=std_logic lab=GSPLIT}
C {gnd.sym} 460 220 0 0 {name=l31 lab=0}
C {vsource.sym} 700 360 0 0 {name=VM2SPLIT value=0 savecurrent=false}
C {lab_pin.sym} 700 330 0 0 {name=l32 sig_type=std_logic lab=D2SPLIT}
C {lab_pin.sym} 700 390 0 0 {name=l33 sig_type=std_logic lab=E2SPLIT}
C {vcvs.sym} 500 360 0 0 {name=E2SPLIT value=1}
C {lab_pin.sym} 500 330 0 0 {name=l34 sig_type=std_logic lab=E2SPLIT}
C {gnd.sym} 500 390 0 0 {name=l35 lab=0}
C {lab_pin.sym} 460 340 0 0 {name=l36 sig_type=std_logic lab=GSPLIT}
C {gnd.sym} 460 380 0 0 {name=l37 lab=0}
C {lazuli/mirror.sym} 1800 0 0 0 {name=PUMP w=2 l=4 fingers=4 ratio="1 1 1" pattern=centroid guard=1}
C {lab_pin.sym} 1740 -50 0 0 {name=l38 sig_type=std_logic lab=GPUMP}
C {lab_pin.sym} 1740 -30 0 0 {name=l39 sig_type=std_logic lab=D1PUMP}
C {lab_pin.sym} 1740 -10 0 0 {name=l40 sig_type=std_logic lab=D2PUMP}
C {lab_pin.sym} 1860 0 0 1 {name=l41 sig_type=std_logic lab=GPUMP}
C {lab_pin.sym} 1800 -90 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {vsource.sym} 2000 100 0 0 {name=VM0PUMP value=0 savecurrent=false}
C {lab_pin.sym} 2000 70 0 0 {name=l43 sig_type=std_logic lab=GPUMP}
C {lab_pin.sym} 2000 130 0 0 {name=l44 sig_type=std_logic lab=IPUMP}
C {isource.sym} 2000 230 0 0 {name=IREFPUMP value=2u}
C {lab_pin.sym} 2000 200 0 0 {name=l45 sig_type=std_logic lab=IPUMP}
C {gnd.sym} 2000 260 0 0 {name=l46 lab=0}
C {vsource.sym} 1600 200 0 0 {name=VM1PUMP value=0 savecurrent=false}
C {lab_pin.sym} 1600 170 0 0 {name=l47 sig_type=std_logic lab=D1PUMP}
C {lab_pin.sym} 1600 230 0 0 {name=l48 sig_type=std_logic lab=E1PUMP}
C {vcvs.sym} 1400 200 0 0 {name=E1PUMP value=1}
C {lab_pin.sym} 1400 170 0 0 {name=l49 sig_type=std_logic lab=E1PUMP}
C {gnd.sym} 1400 230 0 0 {name=l50 lab=0}
C {lab_pin.sym} 1360 180 0 0 {name=l51 sig_type=std_logic lab=GPUMP}
C {gnd.sym} 1360 220 0 0 {name=l52 lab=0}
C {vsource.sym} 1600 360 0 0 {name=VM2PUMP value=0 savecurrent=false}
C {lab_pin.sym} 1600 330 0 0 {name=l53 sig_type=std_logic lab=D2PUMP}
C {lab_pin.sym} 1600 390 0 0 {name=l54 sig_type=std_logic lab=E2PUMP}
C {vcvs.sym} 1400 360 0 0 {name=E2PUMP value=1}
C {lab_pin.sym} 1400 330 0 0 {name=l55 sig_type=std_logic lab=E2PUMP}
C {gnd.sym} 1400 390 0 0 {name=l56 lab=0}
C {lab_pin.sym} 1360 340 0 0 {name=l57 sig_type=std_logic lab=GPUMP}
C {gnd.sym} 1360 380 0 0 {name=l58 lab=0}
C {code_shown.sym} -700 500 0 0 {name=CONTROL only_toplevel=true value="tcleval(.control
op
let i0_pair = i(vm0pair)
let ua_pair = i0_pair*1e6
let vsg_pair = v(vdd) - v(gpair)
echo \\"iref_pair_ua = $&ua_pair\\"
let ratio_pair_1 = i(vm1pair)/i0_pair
let err_pair_1 = (ratio_pair_1/([lindex [xschem getprop instance PAIR ratio] 1]/[lindex [xschem getprop instance PAIR ratio] 0]) - 1)*100
echo \\"vsg_pair_v = $&vsg_pair\\"
echo \\"ratio_pair_d1 = $&ratio_pair_1\\"
echo \\"err_pair_d1_pct = $&err_pair_1\\"
let i0_split = i(vm0split)
let ua_split = i0_split*1e6
let vsg_split = v(vdd) - v(gsplit)
echo \\"iref_split_ua = $&ua_split\\"
let ratio_split_1 = i(vm1split)/i0_split
let err_split_1 = (ratio_split_1/([lindex [xschem getprop instance SPLIT ratio] 1]/[lindex [xschem getprop instance SPLIT ratio] 0]) - 1)*100
let ratio_split_2 = i(vm2split)/i0_split
let err_split_2 = (ratio_split_2/([lindex [xschem getprop instance SPLIT ratio] 2]/[lindex [xschem getprop instance SPLIT ratio] 0]) - 1)*100
echo \\"vsg_split_v = $&vsg_split\\"
echo \\"ratio_split_d1 = $&ratio_split_1\\"
echo \\"err_split_d1_pct = $&err_split_1\\"
echo \\"ratio_split_d2 = $&ratio_split_2\\"
echo \\"err_split_d2_pct = $&err_split_2\\"
let i0_pump = i(vm0pump)
let ua_pump = i0_pump*1e6
let vsg_pump = v(vdd) - v(gpump)
echo \\"iref_pump_ua = $&ua_pump\\"
let ratio_pump_1 = i(vm1pump)/i0_pump
let err_pump_1 = (ratio_pump_1/([lindex [xschem getprop instance PUMP ratio] 1]/[lindex [xschem getprop instance PUMP ratio] 0]) - 1)*100
let ratio_pump_2 = i(vm2pump)/i0_pump
let err_pump_2 = (ratio_pump_2/([lindex [xschem getprop instance PUMP ratio] 2]/[lindex [xschem getprop instance PUMP ratio] 0]) - 1)*100
echo \\"vsg_pump_v = $&vsg_pump\\"
echo \\"ratio_pump_d1 = $&ratio_pump_1\\"
echo \\"err_pump_d1_pct = $&err_pump_1\\"
echo \\"ratio_pump_d2 = $&ratio_pump_2\\"
echo \\"err_pump_d2_pct = $&err_pump_2\\"
.endc
)"}
