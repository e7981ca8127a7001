v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
drivers_tb.sch  output resistance of the filter drivers
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {One driver holds DP high and the other low. A test current of
-100 and +100 uA into each DP gives its output resistance from the
change of voltage, at each supply. A third copy takes ideal edges
on P, PB and Q at the same instant, with DP and DPB driving an
ideal-RC filter at the sizing's R and C and the attenuator's series
capacitance, and QD clocking the PFD. The skew
is the mean of the DP and DPB edges less the QD edge.} -900 -500 0 0 0.25 0.25 {}
C {vsource.sym} -900 0 0 0 {name=VSUP value="\{vs\}" savecurrent=false}
C {lab_pin.sym} -900 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} -900 30 0 0 {name=l900 lab=0}
C {vsource.sym} -800 0 0 0 {name=VGND value="0" savecurrent=false}
C {lab_pin.sym} -800 -30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {gnd.sym} -800 30 0 0 {name=l901 lab=0}
C {vsource.sym} -700 0 0 0 {name=VHIGH value="\{vs\}" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l3 sig_type=std_logic lab=HIGH}
C {gnd.sym} -700 30 0 0 {name=l902 lab=0}
C {vsource.sym} -600 0 0 0 {name=VLOW value="0" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l4 sig_type=std_logic lab=LOW}
C {gnd.sym} -600 30 0 0 {name=l903 lab=0}
C {isource.sym} -500 0 0 0 {name=IHIGH value="0"}
C {lab_pin.sym} -500 -30 0 0 {name=l5 sig_type=std_logic lab=DP_HIGH}
C {gnd.sym} -500 30 0 0 {name=l904 lab=0}
C {isource.sym} -400 0 0 0 {name=ILOW value="0"}
C {lab_pin.sym} -400 -30 0 0 {name=l6 sig_type=std_logic lab=DP_LOW}
C {gnd.sym} -400 30 0 0 {name=l905 lab=0}
C {blocks/tsense_drivers.sym} 0 300 0 0 {name=XHIGH}
C {lab_pin.sym} -90 280 0 0 {name=l7 sig_type=std_logic lab=HIGH}
C {lab_pin.sym} -90 300 0 0 {name=l8 sig_type=std_logic lab=LOW}
C {lab_pin.sym} -90 320 0 0 {name=l9 sig_type=std_logic lab=HIGH}
C {lab_pin.sym} 90 280 0 1 {name=l10 sig_type=std_logic lab=DP_HIGH}
C {lab_pin.sym} 90 300 0 1 {name=l11 sig_type=std_logic lab=DPB_HIGH}
C {lab_pin.sym} 90 320 0 1 {name=l12 sig_type=std_logic lab=QD_HIGH}
C {lab_pin.sym} -40 230 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 370 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {blocks/tsense_drivers.sym} 400 300 0 0 {name=XLOW}
C {lab_pin.sym} 310 280 0 0 {name=l15 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 310 300 0 0 {name=l16 sig_type=std_logic lab=HIGH}
C {lab_pin.sym} 310 320 0 0 {name=l17 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 490 280 0 1 {name=l18 sig_type=std_logic lab=DP_LOW}
C {lab_pin.sym} 490 300 0 1 {name=l19 sig_type=std_logic lab=DPB_LOW}
C {lab_pin.sym} 490 320 0 1 {name=l20 sig_type=std_logic lab=QD_LOW}
C {lab_pin.sym} 360 230 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 370 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {vsource.sym} -300 0 0 0 {name=VPE value="pwl(0 0 1n 0 1.05n \{vs\})" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l23 sig_type=std_logic lab=PE}
C {gnd.sym} -300 30 0 0 {name=l906 lab=0}
C {vsource.sym} -200 0 0 0 {name=VPBE value="pwl(0 \{vs\} 1n \{vs\} 1.05n 0)" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l24 sig_type=std_logic lab=PBE}
C {gnd.sym} -200 30 0 0 {name=l907 lab=0}
C {blocks/tsense_drivers.sym} 800 300 0 0 {name=XEDGE}
C {lab_pin.sym} 710 280 0 0 {name=l25 sig_type=std_logic lab=PE}
C {lab_pin.sym} 710 300 0 0 {name=l26 sig_type=std_logic lab=PBE}
C {lab_pin.sym} 710 320 0 0 {name=l27 sig_type=std_logic lab=PE}
C {lab_pin.sym} 890 280 0 1 {name=l28 sig_type=std_logic lab=DPE}
C {lab_pin.sym} 890 300 0 1 {name=l29 sig_type=std_logic lab=DPBE}
C {lab_pin.sym} 890 320 0 1 {name=l30 sig_type=std_logic lab=QDE}
C {lab_pin.sym} 760 230 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 370 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {res.sym} 1100 300 0 0 {name=R1 m=1 value=\{rppf\}}
C {lab_pin.sym} 1100 270 0 0 {name=l33 sig_type=std_logic lab=DPE}
C {lab_pin.sym} 1100 330 0 0 {name=l34 sig_type=std_logic lab=O1}
C {res.sym} 1200 300 0 0 {name=R2 m=1 value=\{rppf\}}
C {lab_pin.sym} 1200 270 0 0 {name=l35 sig_type=std_logic lab=DPBE}
C {lab_pin.sym} 1200 330 0 0 {name=l36 sig_type=std_logic lab=O2}
C {capa.sym} 1300 300 0 0 {name=C1 m=1 value=\{cppf\}}
C {lab_pin.sym} 1300 270 0 0 {name=l37 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1300 330 0 0 {name=l38 sig_type=std_logic lab=DPBE}
C {capa.sym} 1400 300 0 0 {name=C2 m=1 value=\{cppf\}}
C {lab_pin.sym} 1400 270 0 0 {name=l39 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1400 330 0 0 {name=l40 sig_type=std_logic lab=DPE}
C {capa.sym} 1500 300 0 0 {name=CA1 m=1 value=\{catt\}}
C {lab_pin.sym} 1500 270 0 0 {name=l41 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1500 330 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 300 0 0 {name=CA2 m=1 value=\{catt\}}
C {lab_pin.sym} 1600 270 0 0 {name=l43 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1600 330 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {blocks/tsense_pfd.sym} 1800 600 0 0 {name=XPFD}
C {lab_pin.sym} 1710 570 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1710 590 0 0 {name=l46 sig_type=std_logic lab=QDE}
C {lab_pin.sym} 1710 610 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1710 630 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1890 570 0 1 {name=l49 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1890 590 0 1 {name=l50 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1890 610 0 1 {name=l51 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1890 630 0 1 {name=l52 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1760 520 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 680 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {code_shown.sym} -900 600 0 0 {name=PARAMS only_toplevel=true value="tcleval(.param vs=\{vdd\}
.param rppf=[lazuli::size ppf_resistors r] cppf=[expr \{[lazuli::size ppf_capacitors c] * 1e-15\}]
.param catt=[expr \{[lazuli::size coupling c] * [lazuli::size shunt c] / ([lazuli::size coupling c] + [lazuli::size shunt c]) * 1e-15\}]
.ic v(o1)=0 v(o2)=\{vs\})"}
C {code_shown.sym} -900 700 0 0 {name=CONTROL only_toplevel=true value=".control
set numdgt=6
foreach supply 1.08 1.20 1.32
  alterparam vs=$supply
  reset
  dc IHIGH -100e-6 100e-6 200e-6 ILOW -100e-6 100e-6 200e-6
  let high = v(dp_high)
  let low = v(dp_low)
  let ro_high = (high[0] - high[1])/200e-6
  let ro_low = (low[0] - low[2])/200e-6
  let tag = $supply*100
  if tag < 110
    set sfx = 108
  end
  if tag > 110 and tag < 130
    set sfx = 120
  end
  if tag > 130
    set sfx = 132
  end
  let drivers_ro_high_$sfx = ro_high
  let drivers_ro_low_$sfx = ro_low
  print drivers_ro_high_$sfx drivers_ro_low_$sfx
  set high_$sfx = \"$&ro_high\"
  set low_$sfx = \"$&ro_low\"
  option reltol=1e-4 trtol=1
  tran 1p 1.8n 0 10p
  let half = $supply/2
  meas tran dp_delay trig v(pe) val=half rise=1 targ v(dpe) val=half rise=1
  meas tran dpb_delay trig v(pe) val=half rise=1 targ v(dpbe) val=half fall=1
  meas tran qd_delay trig v(pe) val=half rise=1 targ v(qde) val=half rise=1
  let skew = 1e12*((dp_delay + dpb_delay)/2 - qd_delay)
  let drivers_skew_ps_$sfx = skew
  print drivers_skew_ps_$sfx
  set skew_$sfx = \"$&skew\"
end
let drivers_ro_high_step_low = $high_120 - $high_108
let drivers_ro_high_step_high = $high_132 - $high_120
let drivers_ro_low_step_low = $low_120 - $low_108
let drivers_ro_low_step_high = $low_132 - $low_120
print drivers_ro_high_step_low drivers_ro_high_step_high drivers_ro_low_step_low drivers_ro_low_step_high
let drivers_skew_step_low_ps = $skew_120 - $skew_108
let drivers_skew_step_high_ps = $skew_132 - $skew_120
print drivers_skew_step_low_ps drivers_skew_step_high_ps
.endc"}
