v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
acquisition_tb.sch  direction of the PFD far from lock
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {An ideal CK4 drives the front end at four times half the lock
frequency of the slowest corner, and then at four times 2.4 times
that of the fastest, with the comparator chopped as built. The comparator inputs start
where the wake-up step of the filter's common mode leaves them at the
trip point of the bias replica, found by a short first run. The mean
of UP less DN over the last two P periods, as a share of the supply,
must push the frequency up in the first run and down in the second.} -900 -500 0 0 0.25 0.25 {}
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
C {blocks/tsense_front.sym} 0 300 0 0 {name=XFRONT}
C {lab_pin.sym} -90 260 0 0 {name=l5 sig_type=std_logic lab=CK4}
C {lab_pin.sym} -90 280 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 90 260 0 1 {name=l7 sig_type=std_logic lab=UP}
C {lab_pin.sym} 90 280 0 1 {name=l8 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 90 300 0 1 {name=l9 sig_type=std_logic lab=DN}
C {lab_pin.sym} 90 320 0 1 {name=l10 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 90 340 0 1 {name=l11 sig_type=std_logic lab=P}
C {lab_pin.sym} -40 210 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 390 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {code_shown.sym} -900 600 0 0 {name=PARAMS only_toplevel=true value="tcleval(.param vs=\{vdd\} tck=1e-8 vic=0.5 vim=0.5
.ic v(xfront.xcomparator.c1)=\{vic\} v(xfront.xcomparator.c2)=\{vic\} v(xfront.xcomparator.vmid)=\{vim\}
.csparam low=[lazuli::size acquisition_low_hz] high=[lazuli::size acquisition_high_hz])"}
C {code_shown.sym} -900 800 0 0 {name=CONTROL only_toplevel=true value=".control
set numdgt=6
* A wake-up moves the common mode of the filter nodes from 0 to half the
* supply, which the attenuator passes to the comparator inputs, where it
* settles through the 5 MOhm bias pair in about 4 us. The inputs start
* at VMID less that step, as found by a short first run, so that they
* stand at VMID once the clocks run and only the acquisition is seen.
tran 50p 20n 0 1n
let last = length(v(xfront.xcomparator.vmid)) - 1
let vim = v(xfront.xcomparator.vmid)[last]
let step = 0.5*(v(xfront.xcomparator.c1)[last] + v(xfront.xcomparator.c2)[last] - v(xfront.xcomparator.c1)[0] - v(xfront.xcomparator.c2)[0])
let vic = vim - step
alterparam vim=$&vim
alterparam vic=$&vic
set low = \"$&low\"
set high = \"$&high\"
foreach end low high
  if $end eq low
    set frequency = $low
  else
    set frequency = $high
  end
  let tck = 1/(4*$frequency)
  set tck = \"$&tck\"
  alterparam tck=$tck
  reset
  option klu
  let stop = 2n + 8.5*$tck
  let from = 2n + 4*$tck
  let to = 2n + 8*$tck
  set stop = \"$&stop\"
  set from = \"$&from\"
  set to = \"$&to\"
  tran 50p $stop 0 1n
  meas tran up_mean avg v(up) from=$from to=$to
  meas tran dn_mean avg v(dn) from=$from to=$to
  let push = (up_mean - dn_mean)/v(vdd)[0]
  let acquisition_push_$end = push
  print acquisition_push_$end
end
.endc"}
