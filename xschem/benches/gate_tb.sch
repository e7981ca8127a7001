v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
gate_tb.sch  function and clock-to-output testbench of the gates
----------------------------------------------------------------------} -900 -400 0 0 0.3 0.3 {}
T {Each entry of a static gate is sampled after the previous input pair
drove its output to the other rail, so that a floating output fails.
Q and QN each drive one inverter of drive 4. R2 falls while CK is high.} -900 -300 0 0 0.25 0.25 {}
C {vsource.sym} -900 0 0 0 {name=VSUP value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -900 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} -900 30 0 0 {name=l2 lab=0}
C {vsource.sym} -800 0 0 0 {name=VGND value=0 savecurrent=false}
C {lab_pin.sym} -800 -30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {gnd.sym} -800 30 0 0 {name=l4 lab=0}
C {vsource.sym} -700 0 0 0 {name=VCK value="pulse(0 \{vdd\} 1n 50p 50p 1.95n 4n)" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l5 sig_type=std_logic lab=CK}
C {gnd.sym} -700 30 0 0 {name=l6 lab=0}
C {vsource.sym} -600 0 0 0 {name=VR value="pwl(0 \{vdd\} 7.5n \{vdd\} 7.55n 0 19.3n 0 19.35n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l7 sig_type=std_logic lab=R}
C {gnd.sym} -600 30 0 0 {name=l8 lab=0}
C {vsource.sym} -500 0 0 0 {name=VD value="pwl(0 \{vdd\} 10n \{vdd\} 10.05n 0 14n 0 14.05n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l9 sig_type=std_logic lab=D}
C {gnd.sym} -500 30 0 0 {name=l10 lab=0}
C {vsource.sym} -400 0 0 0 {name=VA value="pwl(0 \{vdd\} 1n \{vdd\} 1.05n 0 2n 0 2.05n \{vdd\} 3n \{vdd\} 3.05n 0 4n 0 4.05n 0 5n 0 5.05n 0 6n 0 6.05n \{vdd\} 7n \{vdd\} 7.05n \{vdd\} 8n \{vdd\} 8.05n 0 9n 0 9.05n \{vdd\} 10n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l11 sig_type=std_logic lab=A}
C {gnd.sym} -400 30 0 0 {name=l12 lab=0}
C {vsource.sym} -300 0 0 0 {name=VB value="pwl(0 \{vdd\} 1n \{vdd\} 1.05n 0 2n 0 2.05n \{vdd\} 3n \{vdd\} 3.05n \{vdd\} 4n \{vdd\} 4.05n 0 5n 0 5.05n \{vdd\} 6n \{vdd\} 6.05n \{vdd\} 7n \{vdd\} 7.05n 0 8n 0 8.05n 0 9n 0 9.05n 0 10n 0)" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l13 sig_type=std_logic lab=B}
C {gnd.sym} -300 30 0 0 {name=l14 lab=0}
C {vsource.sym} -200 0 0 0 {name=VTRIP value=0 savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l15 sig_type=std_logic lab=AT}
C {gnd.sym} -200 30 0 0 {name=l16 lab=0}
C {vsource.sym} -100 0 0 0 {name=VR2 value="pwl(0 \{vdd\} 10.5n \{vdd\} 10.55n 0)" savecurrent=false}
C {lab_pin.sym} -100 -30 0 0 {name=l17 sig_type=std_logic lab=R2}
C {gnd.sym} -100 30 0 0 {name=l18 lab=0}
C {lazuli/gate_inv.sym} 0 300 0 0 {name=INV drive=1}
C {lab_pin.sym} -60 300 0 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 300 0 1 {name=l20 sig_type=std_logic lab=YINV}
C {lab_pin.sym} 0 260 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 340 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lazuli/gate_nand2.sym} 300 300 0 0 {name=NAND drive=1}
C {lab_pin.sym} 240 290 0 0 {name=l23 sig_type=std_logic lab=A}
C {lab_pin.sym} 240 310 0 0 {name=l24 sig_type=std_logic lab=B}
C {lab_pin.sym} 360 300 0 1 {name=l25 sig_type=std_logic lab=YNAND}
C {lab_pin.sym} 290 260 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 340 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lazuli/gate_nor2.sym} 600 300 0 0 {name=NOR drive=1}
C {lab_pin.sym} 540 290 0 0 {name=l28 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 310 0 0 {name=l29 sig_type=std_logic lab=B}
C {lab_pin.sym} 660 300 0 1 {name=l30 sig_type=std_logic lab=YNOR}
C {lab_pin.sym} 590 260 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 340 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lazuli/gate_tg.sym} 900 300 0 0 {name=TGF drive=1}
C {lab_pin.sym} 840 300 0 0 {name=l33 sig_type=std_logic lab=A}
C {lab_pin.sym} 960 300 0 1 {name=l34 sig_type=std_logic lab=TGF}
C {lab_pin.sym} 900 260 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 340 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 260 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 340 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lazuli/gate_tg.sym} 1200 300 0 0 {name=TGR drive=1}
C {lab_pin.sym} 1140 300 0 0 {name=l39 sig_type=std_logic lab=TGR}
C {lab_pin.sym} 1260 300 0 1 {name=l40 sig_type=std_logic lab=A}
C {lab_pin.sym} 1200 260 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 340 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 260 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 340 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 1500 300 0 0 {name=INVT drive=1}
C {lab_pin.sym} 1440 300 0 0 {name=l45 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1560 300 0 1 {name=l46 sig_type=std_logic lab=YT}
C {lab_pin.sym} 1500 260 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 340 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lazuli/gate_dff.sym} 0 700 0 0 {name=DFF drive=1}
C {lab_pin.sym} -60 670 0 0 {name=l49 sig_type=std_logic lab=D}
C {lab_pin.sym} -60 700 0 0 {name=l50 sig_type=std_logic lab=CK}
C {lab_pin.sym} -60 730 0 0 {name=l51 sig_type=std_logic lab=R}
C {lab_pin.sym} 60 670 0 1 {name=l52 sig_type=std_logic lab=Q}
C {lab_pin.sym} 60 730 0 1 {name=l53 sig_type=std_logic lab=QN}
C {lab_pin.sym} 0 630 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 770 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 300 650 0 0 {name=LOADQ drive=4}
C {lab_pin.sym} 240 650 0 0 {name=l56 sig_type=std_logic lab=Q}
C {lab_pin.sym} 360 650 0 1 {name=l57 sig_type=std_logic lab=QL}
C {lab_pin.sym} 300 610 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 690 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 300 800 0 0 {name=LOADQN drive=4}
C {lab_pin.sym} 240 800 0 0 {name=l60 sig_type=std_logic lab=QN}
C {lab_pin.sym} 360 800 0 1 {name=l61 sig_type=std_logic lab=QNL}
C {lab_pin.sym} 300 760 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 840 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lazuli/gate_dff.sym} 700 700 0 0 {name=DFF2 drive=1}
C {lab_pin.sym} 640 670 0 0 {name=l64 sig_type=std_logic lab=D}
C {lab_pin.sym} 640 700 0 0 {name=l65 sig_type=std_logic lab=CK}
C {lab_pin.sym} 640 730 0 0 {name=l66 sig_type=std_logic lab=R2}
C {lab_pin.sym} 760 670 0 1 {name=l67 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 760 730 0 1 {name=l68 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 700 630 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 770 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {code_shown.sym} -900 1100 0 0 {name=CONTROL only_toplevel=true value=".control
tran 1p 23n 0 5p

let vddv = v(vdd)[0]
let half = 0.5*vddv
let high = 0.9*vddv
let low = 0.1*vddv

* static gates
meas tran v_inv_a0 find v(yinv) at=1.8n
let inv_a0 = v_inv_a0 gt high
meas tran v_inv_a1 find v(yinv) at=2.8n
let inv_a1 = v_inv_a1 lt low
let inv_table = inv_a0 and inv_a1

meas tran v_nand2_ab00 find v(ynand) at=1.8n
let nand2_ab00 = v_nand2_ab00 gt high
meas tran v_nand2_ab11 find v(ynand) at=2.8n
let nand2_ab11 = v_nand2_ab11 lt low
meas tran v_nand2_ab01 find v(ynand) at=3.8n
let nand2_ab01 = v_nand2_ab01 gt high
meas tran v_nand2_ab10 find v(ynand) at=7.8n
let nand2_ab10 = v_nand2_ab10 gt high
let nand2_table = nand2_ab00 and nand2_ab11 and nand2_ab01 and nand2_ab10

meas tran v_nor2_ab00 find v(ynor) at=1.8n
let nor2_ab00 = v_nor2_ab00 gt high
meas tran v_nor2_ab11 find v(ynor) at=2.8n
let nor2_ab11 = v_nor2_ab11 lt low
meas tran v_nor2_ab01 find v(ynor) at=5.8n
let nor2_ab01 = v_nor2_ab01 lt low
meas tran v_nor2_ab10 find v(ynor) at=9.8n
let nor2_ab10 = v_nor2_ab10 lt low
let nor2_table = nor2_ab00 and nor2_ab11 and nor2_ab01 and nor2_ab10

* transmission gate, both directions
meas tran v_tg_ab_0 find v(tgf) at=1.8n
meas tran v_tg_ab_1 find v(tgf) at=2.8n
let tg_ab_0 = v_tg_ab_0 lt low
let tg_ab_1 = v_tg_ab_1 gt high
let tg_ab = tg_ab_0 and tg_ab_1

meas tran v_tg_ba_0 find v(tgr) at=1.8n
meas tran v_tg_ba_1 find v(tgr) at=2.8n
let tg_ba_0 = v_tg_ba_0 lt low
let tg_ba_1 = v_tg_ba_1 gt high
let tg_ba = tg_ba_0 and tg_ba_1

* flip-flop function
meas tran q_2p5 find v(q) at=2.5n
meas tran qn_2p5 find v(qn) at=2.5n
let one_2p5 = (q_2p5 gt high) and (qn_2p5 lt low)
let zero_2p5 = (q_2p5 lt low) and (qn_2p5 gt high)
meas tran q_4p5 find v(q) at=4.5n
meas tran qn_4p5 find v(qn) at=4.5n
let one_4p5 = (q_4p5 gt high) and (qn_4p5 lt low)
let zero_4p5 = (q_4p5 lt low) and (qn_4p5 gt high)
meas tran q_6p5 find v(q) at=6.5n
meas tran qn_6p5 find v(qn) at=6.5n
let one_6p5 = (q_6p5 gt high) and (qn_6p5 lt low)
let zero_6p5 = (q_6p5 lt low) and (qn_6p5 gt high)
meas tran q_8p8 find v(q) at=8.8n
meas tran qn_8p8 find v(qn) at=8.8n
let one_8p8 = (q_8p8 gt high) and (qn_8p8 lt low)
let zero_8p8 = (q_8p8 lt low) and (qn_8p8 gt high)
meas tran q_10p8 find v(q) at=10.8n
meas tran qn_10p8 find v(qn) at=10.8n
let one_10p8 = (q_10p8 gt high) and (qn_10p8 lt low)
let zero_10p8 = (q_10p8 lt low) and (qn_10p8 gt high)
meas tran q_12p8 find v(q) at=12.8n
meas tran qn_12p8 find v(qn) at=12.8n
let one_12p8 = (q_12p8 gt high) and (qn_12p8 lt low)
let zero_12p8 = (q_12p8 lt low) and (qn_12p8 gt high)
meas tran q_14p8 find v(q) at=14.8n
meas tran qn_14p8 find v(qn) at=14.8n
let one_14p8 = (q_14p8 gt high) and (qn_14p8 lt low)
let zero_14p8 = (q_14p8 lt low) and (qn_14p8 gt high)
meas tran q_16p8 find v(q) at=16.8n
meas tran qn_16p8 find v(qn) at=16.8n
let one_16p8 = (q_16p8 gt high) and (qn_16p8 lt low)
let zero_16p8 = (q_16p8 lt low) and (qn_16p8 gt high)
meas tran q_18p8 find v(q) at=18.8n
meas tran qn_18p8 find v(qn) at=18.8n
let one_18p8 = (q_18p8 gt high) and (qn_18p8 lt low)
let zero_18p8 = (q_18p8 lt low) and (qn_18p8 gt high)
meas tran q_20p8 find v(q) at=20.8n
meas tran qn_20p8 find v(qn) at=20.8n
let one_20p8 = (q_20p8 gt high) and (qn_20p8 lt low)
let zero_20p8 = (q_20p8 lt low) and (qn_20p8 gt high)
meas tran q_22p8 find v(q) at=22.8n
meas tran qn_22p8 find v(qn) at=22.8n
let one_22p8 = (q_22p8 gt high) and (qn_22p8 lt low)
let zero_22p8 = (q_22p8 lt low) and (qn_22p8 gt high)

let dff_reset = zero_2p5 and zero_4p5 and zero_6p5 and zero_20p8 and zero_22p8
let dff_capture_1 = one_10p8 and one_12p8 and one_18p8
let dff_capture_0 = zero_14p8 and zero_16p8
let dff_complement = (one_8p8 or zero_8p8) and (one_10p8 or zero_10p8) and (one_12p8 or zero_12p8) and (one_14p8 or zero_14p8) and (one_16p8 or zero_16p8) and (one_18p8 or zero_18p8)

* reset released while CK is high
meas tran q2_10p8 find v(q2) at=10.8n
meas tran qn2_10p8 find v(qn2) at=10.8n
let zero2_10p8 = (q2_10p8 lt low) and (qn2_10p8 gt high)
meas tran q2_12p8 find v(q2) at=12.8n
meas tran qn2_12p8 find v(qn2) at=12.8n
let zero2_12p8 = (q2_12p8 lt low) and (qn2_12p8 gt high)
meas tran q2_14p8 find v(q2) at=14.8n
meas tran qn2_14p8 find v(qn2) at=14.8n
let zero2_14p8 = (q2_14p8 lt low) and (qn2_14p8 gt high)
let dff_release = zero2_10p8 and zero2_12p8 and zero2_14p8

* clock to output
meas tran tcq_rise trig v(ck) val=$&half td=8.9n rise=1 targ v(q) val=$&half td=8.9n rise=1
meas tran tcq_fall trig v(ck) val=$&half td=12.9n rise=1 targ v(q) val=$&half td=12.9n fall=1
let dff_tcq_rise_ps = tcq_rise*1e12
let dff_tcq_fall_ps = tcq_fall*1e12

* figures
echo inv_a0 = $&inv_a0
echo inv_a1 = $&inv_a1
echo inv_table = $&inv_table
echo nand2_ab00 = $&nand2_ab00
echo nand2_ab01 = $&nand2_ab01
echo nand2_ab10 = $&nand2_ab10
echo nand2_ab11 = $&nand2_ab11
echo nand2_table = $&nand2_table
echo nor2_ab00 = $&nor2_ab00
echo nor2_ab01 = $&nor2_ab01
echo nor2_ab10 = $&nor2_ab10
echo nor2_ab11 = $&nor2_ab11
echo nor2_table = $&nor2_table
echo tg_ab_0 = $&tg_ab_0
echo tg_ab_1 = $&tg_ab_1
echo tg_ab = $&tg_ab
echo tg_ba_0 = $&tg_ba_0
echo tg_ba_1 = $&tg_ba_1
echo tg_ba = $&tg_ba
echo dff_reset = $&dff_reset
echo dff_capture_1 = $&dff_capture_1
echo dff_capture_0 = $&dff_capture_0
echo dff_complement = $&dff_complement
echo dff_release = $&dff_release
echo dff_tcq_rise_ps = $&dff_tcq_rise_ps
echo dff_tcq_fall_ps = $&dff_tcq_fall_ps

* inverter trip point
dc vtrip 0 $&vddv 1m
meas dc trip when v(yt)=v(at)
let inv_trip_v = trip
let inv_trip_pct = 100*trip/v(vdd)[0]
echo inv_trip_v = $&inv_trip_v
echo inv_trip_pct = $&inv_trip_pct
.endc
"}
