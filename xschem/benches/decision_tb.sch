v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
decision_tb.sch  comparator decisions and PFD push near lock
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {An ideal CK4 drives the front end a fifth below and a quarter above
its lock frequency, which is taken as rc_k / (R C) from copies of the
filter pairs at the corner. The mean of C1 and C2 is held at the
bias replica's trip point, and then 8 mV below it, by a pull on the
common mode alone, strong in the first P period and weak after it.
The comparator's rising edges are counted in each of the next two P
periods, and UP less DN is averaged over them, one chop cycle, as a
share of the supply. A last run starts from EN low at the upper
frequency with no pull and counts the edges in the first four P
periods after EN rises.} -900 -500 0 0 0.25 0.25 {}
C {vsource.sym} -900 0 0 0 {name=VSUP value="\{vs\}" savecurrent=false}
C {lab_pin.sym} -900 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} -900 30 0 0 {name=gVSUP lab=0}
C {vsource.sym} -800 0 0 0 {name=VGND value="0" savecurrent=false}
C {lab_pin.sym} -800 -30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {gnd.sym} -800 30 0 0 {name=gVGND lab=0}
C {vsource.sym} -700 0 0 0 {name=VEN value="pwl(0 0 1n 0 1.05n \{vs\})" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l3 sig_type=std_logic lab=EN}
C {gnd.sym} -700 30 0 0 {name=gVEN lab=0}
C {vsource.sym} -600 0 0 0 {name=VCK4 value="pulse(0 \{vs\} 2n 20p 20p \{tck/2-20p\} \{tck\})" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l4 sig_type=std_logic lab=CK4}
C {gnd.sym} -600 30 0 0 {name=gVCK4 lab=0}
C {vsource.sym} -500 0 0 0 {name=VPULL value="pwl(0 \{gstrong\} \{tsettle\} \{gstrong\} \{tsettle+2n\} \{gweak\})" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l5 sig_type=std_logic lab=GPULL}
C {gnd.sym} -500 30 0 0 {name=gVPULL lab=0}
C {blocks/tsense_front.sym} 0 300 0 0 {name=XFRONT}
C {lab_pin.sym} -90 260 0 0 {name=l6 sig_type=std_logic lab=CK4}
C {lab_pin.sym} -90 280 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 90 260 0 1 {name=l8 sig_type=std_logic lab=UP}
C {lab_pin.sym} 90 280 0 1 {name=l9 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 90 300 0 1 {name=l10 sig_type=std_logic lab=DN}
C {lab_pin.sym} 90 320 0 1 {name=l11 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 90 340 0 1 {name=l12 sig_type=std_logic lab=P}
C {lab_pin.sym} -40 210 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 390 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lazuli/respair.sym} 400 0 0 0 {name=RPPF type="[lazuli::size ppf_resistors type]" r="[lazuli::size ppf_resistors r]" w="[lazuli::size ppf_resistors w]" nseg="[lazuli::size ppf_resistors nseg]" pattern="[lazuli::size ppf_resistors pattern]" run="[lazuli::size ppf_resistors run]" guard="[lazuli::size ppf_resistors guard]"}
C {lab_pin.sym} 340 -30 0 0 {name=l15 sig_type=std_logic lab=RA}
C {lab_pin.sym} 340 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 70 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {vsource.sym} 250 0 0 0 {name=VRPPF value="1" savecurrent=false}
C {lab_pin.sym} 250 -30 0 0 {name=l20 sig_type=std_logic lab=RA}
C {lab_pin.sym} 250 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lazuli/cappair.sym} 400 250 0 0 {name=CPPF c="[lazuli::size ppf_capacitors c]" array="[lazuli::size ppf_capacitors array]" dummies="[lazuli::size ppf_capacitors dummies]" guard="[lazuli::size ppf_capacitors guard]"}
C {lab_pin.sym} 340 220 0 0 {name=l22 sig_type=std_logic lab=CA}
C {lab_pin.sym} 340 280 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 220 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 280 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 320 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {vsource.sym} 250 250 0 0 {name=VCPPF value="0 ac 1" savecurrent=false}
C {lab_pin.sym} 250 220 0 0 {name=l27 sig_type=std_logic lab=CA}
C {lab_pin.sym} 250 280 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {code_shown.sym} -900 600 0 0 {name=PARAMS only_toplevel=true value=".param vs=\{vdd\} tck=5e-8 hold=0 gstrong=5e-5 gweak=2e-6 tsettle=3e-7
* The front end's zero lay at 0.108 to 0.122 of 1/(R C) over tt, ss_hot,
* ff_cold and ss_cold in the runs that added this bench.
.csparam rc_k=0.115 below_ratio=0.8 above_ratio=1.25 hold_v=8e-3
* VMID, C1 and C2 start at VSS, where a long power-down leaves them.
.ic v(xfront.xcomparator.vmid)=0 v(xfront.xcomparator.c1)=0 v(xfront.xcomparator.c2)=0
* Common-mode pull into C1 and C2 towards the replica's trip point less
* hold, with equal currents, so that the difference is left alone.
BHOLD1 0 xfront.xcomparator.c1 I='(v(xfront.xcomparator.vmid) - hold - 0.5*(v(xfront.xcomparator.c1) + v(xfront.xcomparator.c2)))*v(gpull)'
BHOLD2 0 xfront.xcomparator.c2 I='(v(xfront.xcomparator.vmid) - hold - 0.5*(v(xfront.xcomparator.c1) + v(xfront.xcomparator.c2)))*v(gpull)'"}
C {code_shown.sym} -900 850 0 0 {name=CONTROL only_toplevel=true value=".control
set numdgt=6
option klu
set rc_k = \"$&rc_k\"
set below_ratio = \"$&below_ratio\"
set above_ratio = \"$&above_ratio\"
set hold_v = \"$&hold_v\"

* ---- filter pairs at this corner
op
let r_ppf = -1/i(vrppf)
set r_ppf = \"$&r_ppf\"
ac lin 1 4meg 4meg
let c_ppf = mag(i(vcppf))/(2*pi*4e6)
set c_ppf = \"$&c_ppf\"
let f_lock = $rc_k/($r_ppf*$c_ppf)
let decision_r_kohm = $r_ppf/1000
let decision_c_ff = $c_ppf*1e15
let decision_f_below_mhz = $below_ratio*f_lock/1e6
let decision_f_above_mhz = $above_ratio*f_lock/1e6
print decision_r_kohm decision_c_ff decision_f_below_mhz decision_f_above_mhz
set f_below = \"$&decision_f_below_mhz\"
set f_above = \"$&decision_f_above_mhz\"

* ---- settled inputs: 1 below, 2 below held, 3 above, 4 above held
set tags = ( below below_held above above_held )
set most = 0
set least = 1000
foreach case 1 2 3 4
  if $case lt 3
    let tck = 1/(4e6*$f_below)
  else
    let tck = 1/(4e6*$f_above)
  end
  let hold = 0
  if ($case eq 2) or ($case eq 4)
    let hold = $hold_v
  end
  let tsettle = 2n + 6*tck
  let stop = 2n + 15.5*tck
  set tck = \"$&tck\"
  set hold = \"$&hold\"
  set tsettle = \"$&tsettle\"
  set stop = \"$&stop\"
  alterparam tck=$tck
  alterparam hold=$hold
  alterparam tsettle=$tsettle
  reset
  option klu
  tran 50p $stop 0 200p
  let half = v(vdd)[0]/2
  meas tran ta when v(p)=half rise=2
  meas tran tb when v(p)=half rise=3
  meas tran tc when v(p)=half rise=4
  let high = v(xfront.comp) gt half
  let points = length(high)
  let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
  let at = time[1,points-1]
  let first = floor(mean(rising*((at ge ta) and (at lt tb)))*(points-1) + 0.5)
  let second = floor(mean(rising*((at ge tb) and (at lt tc)))*(points-1) + 0.5)
  let most_so_far = $most
  let least_so_far = $least
  if first gt most_so_far
    let most_so_far = first
  end
  if second gt most_so_far
    let most_so_far = second
  end
  if first lt least_so_far
    let least_so_far = first
  end
  if second lt least_so_far
    let least_so_far = second
  end
  set most = \"$&most_so_far\"
  set least = \"$&least_so_far\"
  meas tran up_mean avg v(up) from=ta to=tc
  meas tran dn_mean avg v(dn) from=ta to=tc
  let common = 0.5*(v(xfront.xcomparator.c1) + v(xfront.xcomparator.c2)) - v(xfront.xcomparator.vmid)
  meas tran common_mean avg common from=ta to=tc
  let push = (up_mean - dn_mean)/(2*half)
  let common_mv = 1000*common_mean
  echo decision case $case edges $&first $&second
  set tag = $tags[$case]
  let decision_push_\{$tag\} = push
  let decision_common_\{$tag\}_mv = common_mv
  print decision_push_\{$tag\} decision_common_\{$tag\}_mv
end
let decision_edges_most = $most
let decision_edges_least = $least
print decision_edges_most decision_edges_least

* ---- wake-up from EN low at the upper frequency, no pull
let tck = 1/(4e6*$f_above)
let stop = 2n + 19.5*tck
set tck = \"$&tck\"
set stop = \"$&stop\"
alterparam tck=$tck
alterparam hold=0
alterparam gstrong=0
alterparam gweak=0
reset
option klu
tran 50p $stop 0 200p
let half = v(vdd)[0]/2
let high = v(xfront.comp) gt half
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let at = time[1,points-1]
let most_so_far = 0
foreach period 1 2 3 4
  let next = $period + 1
  meas tran t_from when v(p)=half rise=$period
  meas tran t_to when v(p)=half rise=$&next
  let count = floor(mean(rising*((at ge t_from) and (at lt t_to)))*(points-1) + 0.5)
  echo decision wake period $period edges $&count
  if count gt most_so_far
    let most_so_far = count
  end
end
meas tran t_first when v(p)=half rise=1
meas tran t_last when v(p)=half rise=5
meas tran up_mean avg v(up) from=t_first to=t_last
meas tran dn_mean avg v(dn) from=t_first to=t_last
let decision_wake_edges_most = most_so_far
let decision_wake_push = (up_mean - dn_mean)/(2*half)
print decision_wake_edges_most decision_wake_push
.endc"}
