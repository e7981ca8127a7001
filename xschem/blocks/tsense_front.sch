v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
tsense_front.sch  front end of the sensor: divider to PFD
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {The divider turns CK4 into P, PB and Q. The drivers put P and PB
on the polyphase filter and Q through the matched path to the PFD.
The comparator finds the filter's crossing in its window, and the
PFD sets UP on that edge and DN on the Q edge.} -900 -500 0 0 0.25 0.25 {}
C {ipin.sym} -1000 -400 0 0 {name=p1 lab=CK4}
C {ipin.sym} -1000 -360 0 0 {name=p2 lab=EN}
C {opin.sym} -1000 -320 0 0 {name=p3 lab=UP}
C {opin.sym} -1000 -280 0 0 {name=p4 lab=UPB}
C {opin.sym} -1000 -240 0 0 {name=p5 lab=DN}
C {opin.sym} -1000 -200 0 0 {name=p6 lab=DNB}
C {opin.sym} -1000 -160 0 0 {name=p7 lab=P}
C {iopin.sym} -1000 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1000 -80 0 0 {name=p9 lab=VSS}
C {blocks/tsense_divider.sym} -500 0 0 0 {name=XDIVIDER}
C {lab_pin.sym} -590 -60 0 0 {name=l10 sig_type=std_logic lab=CK4}
C {lab_pin.sym} -590 -40 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} -410 -60 0 1 {name=l12 sig_type=std_logic lab=P}
C {lab_pin.sym} -410 -40 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} -410 -20 0 1 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} -410 0 0 1 {name=l15 sig_type=std_logic lab=PN}
C {lab_pin.sym} -410 20 0 1 {name=l16 sig_type=std_logic lab=W}
C {lab_pin.sym} -410 40 0 1 {name=l17 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} -410 60 0 1 {name=l18 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} -540 -110 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -540 110 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {blocks/tsense_drivers.sym} -100 0 0 0 {name=XDRIVERS}
C {lab_pin.sym} -190 -20 0 0 {name=l21 sig_type=std_logic lab=P}
C {lab_pin.sym} -190 0 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} -190 20 0 0 {name=l23 sig_type=std_logic lab=Q}
C {lab_pin.sym} -10 -20 0 1 {name=l24 sig_type=std_logic lab=DP}
C {lab_pin.sym} -10 0 0 1 {name=l25 sig_type=std_logic lab=DPB}
C {lab_pin.sym} -10 20 0 1 {name=l26 sig_type=std_logic lab=QD}
C {lab_pin.sym} -140 -70 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 70 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lazuli/respair.sym} 300 -200 0 0 {name=PPFR type="[lazuli::size ppf_resistors type]" r="[lazuli::size ppf_resistors r]" w="[lazuli::size ppf_resistors w]" nseg="[lazuli::size ppf_resistors nseg]" pattern="[lazuli::size ppf_resistors pattern]" run="[lazuli::size ppf_resistors run]" guard="[lazuli::size ppf_resistors guard]"}
C {lab_pin.sym} 240 -230 0 0 {name=l29 sig_type=std_logic lab=DP}
C {lab_pin.sym} 240 -170 0 0 {name=l30 sig_type=std_logic lab=O1}
C {lab_pin.sym} 360 -230 0 1 {name=l31 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 360 -170 0 1 {name=l32 sig_type=std_logic lab=O2}
C {lab_pin.sym} 300 -130 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lazuli/cappair.sym} 300 100 0 0 {name=PPFC c="[lazuli::size ppf_capacitors c]" array="[lazuli::size ppf_capacitors array]" dummies="[lazuli::size ppf_capacitors dummies]" guard="[lazuli::size ppf_capacitors guard]"}
C {lab_pin.sym} 240 70 0 0 {name=l34 sig_type=std_logic lab=O1}
C {lab_pin.sym} 240 130 0 0 {name=l35 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 360 70 0 1 {name=l36 sig_type=std_logic lab=O2}
C {lab_pin.sym} 360 130 0 1 {name=l37 sig_type=std_logic lab=DP}
C {lab_pin.sym} 300 170 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {blocks/tsense_comparator.sym} 700 0 0 0 {name=XCOMPARATOR}
C {lab_pin.sym} 610 -60 0 0 {name=l39 sig_type=std_logic lab=O1}
C {lab_pin.sym} 610 -40 0 0 {name=l40 sig_type=std_logic lab=O2}
C {lab_pin.sym} 610 -20 0 0 {name=l41 sig_type=std_logic lab=PN}
C {lab_pin.sym} 610 0 0 0 {name=l42 sig_type=std_logic lab=W}
C {lab_pin.sym} 610 20 0 0 {name=l43 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 610 40 0 0 {name=l44 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 610 60 0 0 {name=l45 sig_type=std_logic lab=EN}
C {lab_pin.sym} 790 -60 0 1 {name=l46 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 660 -110 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 110 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {blocks/tsense_pfd.sym} 1100 0 0 0 {name=XPFD}
C {lab_pin.sym} 1010 -30 0 0 {name=l49 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1010 -10 0 0 {name=l50 sig_type=std_logic lab=QD}
C {lab_pin.sym} 1010 10 0 0 {name=l51 sig_type=std_logic lab=P}
C {lab_pin.sym} 1010 30 0 0 {name=l52 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1190 -30 0 1 {name=l53 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1190 -10 0 1 {name=l54 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1190 10 0 1 {name=l55 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1190 30 0 1 {name=l56 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1060 -80 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 80 0 0 {name=l58 sig_type=std_logic lab=VSS}
