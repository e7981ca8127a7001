v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
divider_tb.sch  phases, window, chop clock and driver skew
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {CK4 runs at eight times the lock frequency of the schematic filter
and EN rises before its first edge. The divider feeds the drivers.
DP and DPB drive an ideal-RC filter at the sizing's R and C with the
attenuator's series capacitance on each node, and QD clocks the
PFD. The figures are taken in the second P
period and the CHOP clock over its first two edges, at each supply.
The skew is the mean time of the DP and DPB edges less that of the QD
edge one CK4 period later, plus one CK4 period, so that it holds the
flip-flops as well as the drivers.
PB stays low until the third edge of CK4, so its edges are counted
from there.} -900 -500 0 0 0.25 0.25 {}
C {vsource.sym} -900 0 0 0 {name=VSUP value="\{vs\}" savecurrent=false}
C {lab_pin.sym} -900 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} -900 30 0 0 {name=l900 lab=0}
C {vsource.sym} -800 0 0 0 {name=VGND value="0" savecurrent=false}
C {lab_pin.sym} -800 -30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {gnd.sym} -800 30 0 0 {name=l901 lab=0}
C {vsource.sym} -700 0 0 0 {name=VEN value="pwl(0 0 2n 0 2.05n \{vs\})" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l3 sig_type=std_logic lab=EN}
C {gnd.sym} -700 30 0 0 {name=l902 lab=0}
C {vsource.sym} -600 0 0 0 {name=VCK4 value="pulse(0 \{vs\} 5n 50p 50p \{tck/2-50p\} \{tck\})" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l4 sig_type=std_logic lab=CK4}
C {gnd.sym} -600 30 0 0 {name=l903 lab=0}
C {blocks/tsense_divider.sym} 0 300 0 0 {name=XDIVIDER}
C {lab_pin.sym} -90 240 0 0 {name=l5 sig_type=std_logic lab=CK4}
C {lab_pin.sym} -90 260 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 90 240 0 1 {name=l7 sig_type=std_logic lab=P}
C {lab_pin.sym} 90 260 0 1 {name=l8 sig_type=std_logic lab=PB}
C {lab_pin.sym} 90 280 0 1 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 90 300 0 1 {name=l10 sig_type=std_logic lab=PN}
C {lab_pin.sym} 90 320 0 1 {name=l11 sig_type=std_logic lab=W}
C {lab_pin.sym} 90 340 0 1 {name=l12 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 90 360 0 1 {name=l13 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} -40 190 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 410 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {blocks/tsense_drivers.sym} 400 300 0 0 {name=XDRIVERS}
C {lab_pin.sym} 310 280 0 0 {name=l16 sig_type=std_logic lab=P}
C {lab_pin.sym} 310 300 0 0 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 310 320 0 0 {name=l18 sig_type=std_logic lab=Q}
C {lab_pin.sym} 490 280 0 1 {name=l19 sig_type=std_logic lab=DP}
C {lab_pin.sym} 490 300 0 1 {name=l20 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 490 320 0 1 {name=l21 sig_type=std_logic lab=QD}
C {lab_pin.sym} 360 230 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 370 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {res.sym} 700 300 0 0 {name=R1 m=1 value=\{rppf\}}
C {lab_pin.sym} 700 270 0 0 {name=l24 sig_type=std_logic lab=DP}
C {lab_pin.sym} 700 330 0 0 {name=l25 sig_type=std_logic lab=O1}
C {res.sym} 800 300 0 0 {name=R2 m=1 value=\{rppf\}}
C {lab_pin.sym} 800 270 0 0 {name=l26 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 800 330 0 0 {name=l27 sig_type=std_logic lab=O2}
C {capa.sym} 900 300 0 0 {name=C1 m=1 value=\{cppf\}}
C {lab_pin.sym} 900 270 0 0 {name=l28 sig_type=std_logic lab=O1}
C {lab_pin.sym} 900 330 0 0 {name=l29 sig_type=std_logic lab=DPB}
C {capa.sym} 1000 300 0 0 {name=C2 m=1 value=\{cppf\}}
C {lab_pin.sym} 1000 270 0 0 {name=l30 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1000 330 0 0 {name=l31 sig_type=std_logic lab=DP}
C {capa.sym} 1100 300 0 0 {name=CA1 m=1 value=\{catt\}}
C {lab_pin.sym} 1100 270 0 0 {name=l32 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1100 330 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 300 0 0 {name=CA2 m=1 value=\{catt\}}
C {lab_pin.sym} 1200 270 0 0 {name=l34 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1200 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {blocks/tsense_pfd.sym} 1800 600 0 0 {name=XPFD}
C {lab_pin.sym} 1710 570 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1710 590 0 0 {name=l37 sig_type=std_logic lab=QD}
C {lab_pin.sym} 1710 610 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1710 630 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1890 570 0 1 {name=l40 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1890 590 0 1 {name=l41 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1890 610 0 1 {name=l42 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1890 630 0 1 {name=l43 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1760 520 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 680 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {code_shown.sym} -900 600 0 0 {name=PARAMS only_toplevel=true value="tcleval(.param vs=\{vdd\}
.param rppf=[lazuli::size ppf_resistors r] cppf=[expr \{[lazuli::size ppf_capacitors c] * 1e-15\}]
.param catt=[expr \{[lazuli::size coupling c] * [lazuli::size shunt c] / ([lazuli::size coupling c] + [lazuli::size shunt c]) * 1e-15\}]
* CK4 at eight times the lock frequency of the filter with the
* attenuator as a constant load, to halve the run
.param kl=\{cppf/(cppf+catt)\}
.param tck=\{-0.5*rppf*(cppf+catt)*ln(1+kl-sqrt((1+kl)*(1+kl)-1))\}
.csparam tck=\{tck\})"}
C {code_shown.sym} -900 700 0 0 {name=CONTROL only_toplevel=true value=".control
set numdgt=6
foreach supply 1.08 1.20 1.32
  alterparam vs=$supply
  reset
  * the default tolerances move the skew by up to 15 ps with the time step
  option reltol=1e-4 trtol=1
  tran 1n 175n 0 10n
  let half = $supply/2
  let period = 4*tck
  meas tran p_high trig v(p) val=half rise=2 targ v(p) val=half fall=2
  meas tran pb_low trig v(pb) val=half fall=1 targ v(pb) val=half rise=2
  meas tran q_delay trig v(p) val=half rise=2 targ v(q) val=half rise=2
  meas tran tp2 when v(p)=half rise=2
  set tp2 = \"$&tp2\"
  meas tran w_rise trig v(p) val=half rise=2 targ v(w) val=half rise=1 td=$tp2
  meas tran w_fall trig v(p) val=half rise=2 targ v(w) val=half fall=1 td=$tp2
  meas tran chop_toggle trig v(chop) val=half cross=1 targ v(chop) val=half cross=2
  meas tran chop_delay trig v(p) val=half rise=2 targ v(chop) val=half cross=2
  meas tran dp_edge when v(dp)=half rise=2
  meas tran dpb_edge when v(dpb)=half fall=1
  meas tran qd_edge when v(qd)=half rise=2
  let skew_ps = 1e12*((dp_edge + dpb_edge)/2 - qd_edge + period/4)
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
  let divider_p_duty_pct = 100*p_high/period
  let divider_pb_duty_pct = 100*(1 - pb_low/period)
  let divider_q_phase_deg = 360*q_delay/period
  let divider_chop_ratio = 2*chop_toggle/period
  let divider_chop_phase = chop_delay/period
  let divider_w_open = w_rise/period
  let divider_w_close = w_fall/period
  print divider_p_duty_pct divider_pb_duty_pct divider_q_phase_deg divider_chop_ratio divider_chop_phase divider_w_open divider_w_close
  let divider_skew_ps_$sfx = skew_ps
  print divider_skew_ps_$sfx
  set skew_$sfx = \"$&skew_ps\"
end
let divider_skew_step_low_ps = $skew_120 - $skew_108
let divider_skew_step_high_ps = $skew_132 - $skew_120
print divider_skew_step_low_ps divider_skew_step_high_ps
.endc"}
