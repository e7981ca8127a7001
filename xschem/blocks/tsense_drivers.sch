v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
tsense_drivers.sch  filter drivers and the matched Q path
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {DP and DPB drive the polyphase filter from P and PB through a chain
of four inverters. QD passes Q through the same chain, so the Q edge
at the PFD moves with supply as the drive edges do. Its last stage
drives the load that each filter driver sees at its edge, the filter
capacitor in series with the attenuator, from one capacitor of a
pair whose other capacitor is held at VSS.} -900 -500 0 0 0.25 0.25 {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=P}
C {ipin.sym} -800 -260 0 0 {name=p2 lab=PB}
C {ipin.sym} -800 -220 0 0 {name=p3 lab=Q}
C {opin.sym} -800 -180 0 0 {name=p4 lab=DP}
C {opin.sym} -800 -140 0 0 {name=p5 lab=DPB}
C {opin.sym} -800 -100 0 0 {name=p6 lab=QD}
C {iopin.sym} -800 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -800 -20 0 0 {name=p8 lab=VSS}
C {lazuli/gate_inv.sym} 0 0 0 0 {name=PSTAGE1 drive="[lazuli::size driver_stage1 drive]" m="[lazuli::size driver_stage1_m]"}
C {lab_pin.sym} -60 0 0 0 {name=l9 sig_type=std_logic lab=P}
C {lab_pin.sym} 60 0 0 1 {name=l10 sig_type=std_logic lab=P_1}
C {lab_pin.sym} 0 -40 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 40 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 200 0 0 0 {name=PSTAGE2 drive="[lazuli::size driver_stage2 drive]" m="[lazuli::size driver_stage2_m]"}
C {lab_pin.sym} 140 0 0 0 {name=l13 sig_type=std_logic lab=P_1}
C {lab_pin.sym} 260 0 0 1 {name=l14 sig_type=std_logic lab=P_2}
C {lab_pin.sym} 200 -40 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 40 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 400 0 0 0 {name=PSTAGE3 drive="[lazuli::size driver_stage3 drive]" m="[lazuli::size driver_stage3_m]"}
C {lab_pin.sym} 340 0 0 0 {name=l17 sig_type=std_logic lab=P_2}
C {lab_pin.sym} 460 0 0 1 {name=l18 sig_type=std_logic lab=P_3}
C {lab_pin.sym} 400 -40 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 40 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 600 0 0 0 {name=PFINAL drive="[lazuli::size driver_final drive]" m="[lazuli::size driver_final_m]"}
C {lab_pin.sym} 540 0 0 0 {name=l21 sig_type=std_logic lab=P_3}
C {lab_pin.sym} 660 0 0 1 {name=l22 sig_type=std_logic lab=DP}
C {lab_pin.sym} 600 -40 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 40 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 0 200 0 0 {name=PBSTAGE1 drive="[lazuli::size driver_stage1 drive]" m="[lazuli::size driver_stage1_m]"}
C {lab_pin.sym} -60 200 0 0 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 60 200 0 1 {name=l26 sig_type=std_logic lab=PB_1}
C {lab_pin.sym} 0 160 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 240 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 200 200 0 0 {name=PBSTAGE2 drive="[lazuli::size driver_stage2 drive]" m="[lazuli::size driver_stage2_m]"}
C {lab_pin.sym} 140 200 0 0 {name=l29 sig_type=std_logic lab=PB_1}
C {lab_pin.sym} 260 200 0 1 {name=l30 sig_type=std_logic lab=PB_2}
C {lab_pin.sym} 200 160 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 240 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 400 200 0 0 {name=PBSTAGE3 drive="[lazuli::size driver_stage3 drive]" m="[lazuli::size driver_stage3_m]"}
C {lab_pin.sym} 340 200 0 0 {name=l33 sig_type=std_logic lab=PB_2}
C {lab_pin.sym} 460 200 0 1 {name=l34 sig_type=std_logic lab=PB_3}
C {lab_pin.sym} 400 160 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 240 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 600 200 0 0 {name=PBFINAL drive="[lazuli::size driver_final drive]" m="[lazuli::size driver_final_m]"}
C {lab_pin.sym} 540 200 0 0 {name=l37 sig_type=std_logic lab=PB_3}
C {lab_pin.sym} 660 200 0 1 {name=l38 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 600 160 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 240 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 0 400 0 0 {name=QSTAGE1 drive="[lazuli::size driver_stage1 drive]" m="[lazuli::size driver_stage1_m]"}
C {lab_pin.sym} -60 400 0 0 {name=l41 sig_type=std_logic lab=Q}
C {lab_pin.sym} 60 400 0 1 {name=l42 sig_type=std_logic lab=Q_1}
C {lab_pin.sym} 0 360 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 440 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 200 400 0 0 {name=QSTAGE2 drive="[lazuli::size driver_stage2 drive]" m="[lazuli::size driver_stage2_m]"}
C {lab_pin.sym} 140 400 0 0 {name=l45 sig_type=std_logic lab=Q_1}
C {lab_pin.sym} 260 400 0 1 {name=l46 sig_type=std_logic lab=Q_2}
C {lab_pin.sym} 200 360 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 440 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 400 400 0 0 {name=QSTAGE3 drive="[lazuli::size driver_stage3 drive]" m="[lazuli::size driver_stage3_m]"}
C {lab_pin.sym} 340 400 0 0 {name=l49 sig_type=std_logic lab=Q_2}
C {lab_pin.sym} 460 400 0 1 {name=l50 sig_type=std_logic lab=Q_3}
C {lab_pin.sym} 400 360 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 440 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 600 400 0 0 {name=QFINAL drive="[lazuli::size driver_final drive]" m="[lazuli::size driver_final_m]"}
C {lab_pin.sym} 540 400 0 0 {name=l53 sig_type=std_logic lab=Q_3}
C {lab_pin.sym} 660 400 0 1 {name=l54 sig_type=std_logic lab=QD}
C {lab_pin.sym} 600 360 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 440 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lazuli/cappair.sym} 1000 400 0 0 {name=QLOAD c="[lazuli::size qpath_load c]" array="[lazuli::size qpath_load array]" dummies="[lazuli::size qpath_load dummies]" guard="[lazuli::size qpath_load guard]"}
C {lab_pin.sym} 940 370 0 0 {name=l57 sig_type=std_logic lab=QD}
C {lab_pin.sym} 940 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 370 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 430 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 470 0 0 {name=l61 sig_type=std_logic lab=VSS}
