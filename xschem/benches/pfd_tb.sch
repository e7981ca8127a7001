v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
pfd_tb.sch  reset pulse, dead zone and arm skew of the PFD
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {COMP and QD rise together, then 20 ps and 5 ps apart in both orders.
Each event's UP and DN pulse widths give the reset pulse, the
mismatch of the two arms and the gain about zero phase, at each supply.} -900 -500 0 0 0.25 0.25 {}
C {vsource.sym} -900 0 0 0 {name=VSUP value=\{vs\} savecurrent=false}
C {lab_pin.sym} -900 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} -900 30 0 0 {name=l900 lab=0}
C {vsource.sym} -800 0 0 0 {name=VGND value=0 savecurrent=false}
C {lab_pin.sym} -800 -30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {gnd.sym} -800 30 0 0 {name=l901 lab=0}
C {vsource.sym} -700 0 0 0 {name=VEN value=\{vs\} savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l3 sig_type=std_logic lab=EN}
C {gnd.sym} -700 30 0 0 {name=l902 lab=0}
C {vsource.sym} -600 0 0 0 {name=VCOMP value="pwl(0 0 1n 0 1.05n \{vs\} 2n \{vs\} 2.05n 0 4n 0 4.05n \{vs\} 5n \{vs\} 5.05n 0 7.02n 0 7.07n \{vs\} 8n \{vs\} 8.05n 0 10n 0 10.05n \{vs\} 11n \{vs\} 11.05n 0 13.005n 0 13.055n \{vs\} 14n \{vs\} 14.05n 0)" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l4 sig_type=std_logic lab=COMP}
C {gnd.sym} -600 30 0 0 {name=l903 lab=0}
C {vsource.sym} -500 0 0 0 {name=VQD value="pwl(0 0 1n 0 1.05n \{vs\} 2n \{vs\} 2.05n 0 4.02n 0 4.07n \{vs\} 5n \{vs\} 5.05n 0 7n 0 7.05n \{vs\} 8n \{vs\} 8.05n 0 10.005n 0 10.055n \{vs\} 11n \{vs\} 11.05n 0 13n 0 13.05n \{vs\} 14n \{vs\} 14.05n 0)" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l5 sig_type=std_logic lab=QD}
C {gnd.sym} -500 30 0 0 {name=l904 lab=0}
C {blocks/tsense_pfd.sym} 0 300 0 0 {name=XDUT}
C {lab_pin.sym} -90 270 0 0 {name=l6 sig_type=std_logic lab=COMP}
C {lab_pin.sym} -90 290 0 0 {name=l7 sig_type=std_logic lab=QD}
C {lab_pin.sym} -90 310 0 0 {name=l8 sig_type=std_logic lab=EN}
C {lab_pin.sym} -90 330 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 90 270 0 1 {name=l10 sig_type=std_logic lab=UP}
C {lab_pin.sym} 90 290 0 1 {name=l11 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 90 310 0 1 {name=l12 sig_type=std_logic lab=DN}
C {lab_pin.sym} 90 330 0 1 {name=l13 sig_type=std_logic lab=DNB}
C {lab_pin.sym} -40 220 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 380 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {code_shown.sym} -900 600 0 0 {name=PARAMS only_toplevel=true value=".param vs=\{vdd\}"}
C {code_shown.sym} -900 700 0 0 {name=CONTROL only_toplevel=true value=".control
set numdgt=6
foreach supply 1.08 1.20 1.32
  alterparam vs=$supply
  reset
  tran 5p 15n 0 10p
  let half = $supply/2
  meas tran wup1 trig v(up) val=half rise=1 targ v(up) val=half fall=1
  meas tran wdn1 trig v(dn) val=half rise=1 targ v(dn) val=half fall=1
  meas tran wup2 trig v(up) val=half rise=2 targ v(up) val=half fall=2
  meas tran wdn2 trig v(dn) val=half rise=2 targ v(dn) val=half fall=2
  meas tran wup3 trig v(up) val=half rise=3 targ v(up) val=half fall=3
  meas tran wdn3 trig v(dn) val=half rise=3 targ v(dn) val=half fall=3
  meas tran wup4 trig v(up) val=half rise=4 targ v(up) val=half fall=4
  meas tran wdn4 trig v(dn) val=half rise=4 targ v(dn) val=half fall=4
  meas tran wup5 trig v(up) val=half rise=5 targ v(up) val=half fall=5
  meas tran wdn5 trig v(dn) val=half rise=5 targ v(dn) val=half fall=5
  meas tran tup1 when v(up)=half rise=1
  meas tran tdn1 when v(dn)=half rise=1
  let tag = $supply*100
  let reset_ps = 0.5e12*(wup1 + wdn1)
  let mismatch_ps = 1e12*(wup1 - wdn1)
  let gain_20 = ((wup2 - wdn2) - (wup3 - wdn3))/40e-12
  let gain_5 = ((wup4 - wdn4) - (wup5 - wdn5))/10e-12
  let skew_ps = 1e12*(tup1 - tdn1)
  if tag < 110
    set sfx = 108
  end
  if tag > 110 and tag < 130
    set sfx = 120
  end
  if tag > 130
    set sfx = 132
  end
  let pfd_reset_ps_$sfx = reset_ps
  let pfd_mismatch_ps_$sfx = mismatch_ps
  let pfd_gain_20ps_$sfx = gain_20
  let pfd_gain_5ps_$sfx = gain_5
  print pfd_reset_ps_$sfx pfd_mismatch_ps_$sfx pfd_gain_20ps_$sfx pfd_gain_5ps_$sfx
  set skew_$sfx = \"$&skew_ps\"
end
let pfd_skew_step_low_ps = $skew_120 - $skew_108
let pfd_skew_step_high_ps = $skew_132 - $skew_120
print pfd_skew_step_low_ps pfd_skew_step_high_ps
.endc"}
