v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
comparator_load_tb.sch  load, delay and current of the comparator
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {An ideal-RC filter at the sizing's R and C is driven by ideal square
clocks, and the comparator, behind its attenuator, runs with its window
and chop clock. At each supply the period is found at which C1 - C2
crosses zero a quarter period after P, mean of both chop phases, by secant
steps from the closed form with the attenuator's series
capacitance as a constant load, until the crossing lies
within 5e-6 of a period of the quarter or three runs are spent, in
the third and fourth periods. Its shift from the unloaded filter's
closed form is printed. At the last run of each supply the delay from
the crossing of C1 - C2 to the comparator's output, mean of both chop
phases, and its mean current over two periods are printed.} -900 -500 0 0 0.25 0.25 {}
C {vsource.sym} -900 0 0 0 {name=VSUP value="\{vs\}" savecurrent=false}
C {lab_pin.sym} -900 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} -900 30 0 0 {name=gVSUP lab=0}
C {vsource.sym} -1000 0 0 0 {name=VCMP value="\{vs\}" savecurrent=false}
C {lab_pin.sym} -1000 -30 0 0 {name=l2 sig_type=std_logic lab=VDDC}
C {gnd.sym} -1000 30 0 0 {name=gVCMP lab=0}
C {vsource.sym} -800 0 0 0 {name=VGND value="0" savecurrent=false}
C {lab_pin.sym} -800 -30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {gnd.sym} -800 30 0 0 {name=gVGND lab=0}
C {vsource.sym} -700 0 0 0 {name=VEN value="\{vs\}" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l4 sig_type=std_logic lab=EN}
C {gnd.sym} -700 30 0 0 {name=gVEN lab=0}
C {vsource.sym} -600 0 0 0 {name=VP value="pulse(0 \{vs\} \{td\} \{te\} \{te\} \{period/2-te\} \{period\})" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l5 sig_type=std_logic lab=P}
C {gnd.sym} -600 30 0 0 {name=gVP lab=0}
C {vsource.sym} -500 0 0 0 {name=VPB value="pulse(\{vs\} 0 \{td\} \{te\} \{te\} \{period/2-te\} \{period\})" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l6 sig_type=std_logic lab=PB}
C {gnd.sym} -500 30 0 0 {name=gVPB lab=0}
C {vsource.sym} -400 0 0 0 {name=VW value="pulse(0 \{vs\} \{td+period/8\} \{te\} \{te\} \{period/4-te\} \{period\})" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l7 sig_type=std_logic lab=W}
C {gnd.sym} -400 30 0 0 {name=gVW lab=0}
C {vsource.sym} -300 0 0 0 {name=VCH value="pulse(0 \{vs\} \{td+0.75*period\} \{te\} \{te\} \{period-te\} \{2*period\})" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l8 sig_type=std_logic lab=CHOP}
C {gnd.sym} -300 30 0 0 {name=gVCH lab=0}
C {vsource.sym} -200 0 0 0 {name=VCHB value="pulse(\{vs\} 0 \{td+0.75*period\} \{te\} \{te\} \{period-te\} \{2*period\})" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l9 sig_type=std_logic lab=CHOPB}
C {gnd.sym} -200 30 0 0 {name=gVCHB lab=0}
C {res.sym} -900 300 0 0 {name=R1 value=\{rppf\} m=1}
C {lab_pin.sym} -900 270 0 0 {name=l10 sig_type=std_logic lab=P}
C {lab_pin.sym} -900 330 0 0 {name=l11 sig_type=std_logic lab=O1}
C {res.sym} -800 300 0 0 {name=R2 value=\{rppf\} m=1}
C {lab_pin.sym} -800 270 0 0 {name=l12 sig_type=std_logic lab=PB}
C {lab_pin.sym} -800 330 0 0 {name=l13 sig_type=std_logic lab=O2}
C {capa.sym} -700 300 0 0 {name=C1 value=\{cppf\} m=1}
C {lab_pin.sym} -700 270 0 0 {name=l14 sig_type=std_logic lab=O1}
C {lab_pin.sym} -700 330 0 0 {name=l15 sig_type=std_logic lab=PB}
C {capa.sym} -600 300 0 0 {name=C2 value=\{cppf\} m=1}
C {lab_pin.sym} -600 270 0 0 {name=l16 sig_type=std_logic lab=O2}
C {lab_pin.sym} -600 330 0 0 {name=l17 sig_type=std_logic lab=P}
C {blocks/tsense_comparator.sym} 0 400 0 0 {name=XCMP}
C {lab_pin.sym} -90 340 0 0 {name=l18 sig_type=std_logic lab=O1}
C {lab_pin.sym} -90 360 0 0 {name=l19 sig_type=std_logic lab=O2}
C {lab_pin.sym} -90 380 0 0 {name=l20 sig_type=std_logic lab=PB}
C {lab_pin.sym} -90 400 0 0 {name=l21 sig_type=std_logic lab=W}
C {lab_pin.sym} -90 420 0 0 {name=l22 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} -90 440 0 0 {name=l23 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} -90 460 0 0 {name=l24 sig_type=std_logic lab=EN}
C {lab_pin.sym} 90 340 0 1 {name=l25 sig_type=std_logic lab=COMP}
C {lab_pin.sym} -40 290 0 0 {name=l26 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -40 510 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {code_shown.sym} -200 150 0 0 {name=SENSE only_toplevel=true value="ESENSE CX 0 VOL='v(xcmp.c1) - v(xcmp.c2)'"}
C {code_shown.sym} -900 600 0 0 {name=PARAMS only_toplevel=true value="tcleval(.param vs=\{vdd\} te=50p td=2n
.param rppf=[lazuli::size ppf_resistors r] cppf=[expr \{[lazuli::size ppf_capacitors c] * 1e-15\}]
.param period=1e-7
.ic v(o1)=\{vs/2\} v(o2)=\{vs/2\}
.param catt=[expr \{[lazuli::size coupling c] * [lazuli::size shunt c] / ([lazuli::size coupling c] + [lazuli::size shunt c]) * 1e-15\}]
.csparam rppf=\{rppf\} cppf=\{cppf\} catt=\{catt\} td=\{td\} te=\{te\})"}
C {code_shown.sym} -900 800 0 0 {name=CONTROL only_toplevel=true value=".control
set numdgt=8
* closed forms: unloaded, and loaded by the attenuator's series capacitance
let unloaded = 4*ln(2+sqrt(3))*rppf*cppf
let kl = cppf/(cppf + catt)
let start = -4*rppf*(cppf + catt)*ln(1 + kl - sqrt((1 + kl)*(1 + kl) - 1))
let slope = -0.216/start
set slope = \"$&slope\"
set trial = \"$&start\"
set unloaded = \"$&unloaded\"
foreach supply 1.08 1.20 1.32
  set step = 0
  while $step < 3
    alterparam vs=$supply
    alterparam period=$trial
    reset
    * A 1 TOhm shunt on every node, because the run stopped on a too-small
    * step at ff_cold as the decision latch switched.
    option klu reltol=1e-4 rshunt=1e12
    let stop = td + 4.5*$trial
    let half = $supply/2
    let end4 = td + 4*$trial
    tran 20p $&stop 0 200p
    meas tran tx3 when v(cx)=0 rise=3
    meas tran tx4 when v(cx)=0 rise=4
    let edge3 = td + 2*$trial + te/2
    let edge4 = td + 3*$trial + te/2
    let fraction = 0.5*((tx3 - edge3) + (tx4 - edge4))/$trial - 0.25
* ---- comparator delay and current
    meas tran tup3 when v(comp)=$&half rise=3
    meas tran tup4 when v(comp)=$&half rise=4
    meas tran icmp avg i(vcmp) from=edge3 to=$&end4
    let path = 0.5e12*((tup3 - tx3) + (tup4 - tx4))
    let current = -1e6*icmp
    set path = \"$&path\"
    set current = \"$&current\"
* ---- end of comparator delay and current
    if $step > 0
      let slope = (fraction - $previous_g)/($trial - $previous_t)
      set slope = \"$&slope\"
    end
    let next = $trial - fraction/$slope
    set previous_t = \"$trial\"
    set previous_g = \"$&fraction\"
    set trial = \"$&next\"
    let step = $step + 1
    set step = \"$&step\"
    if abs(fraction) < 5e-6
      break
    end
  end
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
  let shift = 100*(next/$unloaded - 1)
  let load_period_ns_$sfx = 1e9*next
  let load_shift_pct_$sfx = shift
  let load_last_fraction_$sfx = fraction
  let load_runs_$sfx = $step
  print load_period_ns_$sfx load_shift_pct_$sfx load_last_fraction_$sfx load_runs_$sfx
  set shift_$sfx = \"$&shift\"
* ---- comparator delay and current
  let comp_path_ps_$sfx = $path
  let comp_current_ua_$sfx = $current
  print comp_path_ps_$sfx comp_current_ua_$sfx
  set path_$sfx = \"$path\"
* ---- end of comparator delay and current
end
* ---- comparator delay and current
let comp_path_step_low_ps = $path_120 - $path_108
let comp_path_step_high_ps = $path_132 - $path_120
print comp_path_step_low_ps comp_path_step_high_ps
* ---- end of comparator delay and current
let load_step_low_pct = $shift_120 - $shift_108
let load_step_high_pct = $shift_132 - $shift_120
print load_step_low_pct load_step_high_pct
.endc"}
