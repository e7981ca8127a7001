v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
respair_tb.sch  resistance testbench of the resistor pairs
----------------------------------------------------------------------} -200 -300 0 0 0.3 0.3 {}
N -160 -30 -60 -30 {lab=A1S}
N 60 -30 160 -30 {lab=B1S}
N 440 -30 540 -30 {lab=A1M}
N 660 -30 760 -30 {lab=B1M}
N 1040 -30 1140 -30 {lab=A1P}
N 1260 -30 1360 -30 {lab=B1P}
C {lazuli/respair.sym} 0 0 0 0 {name=S type=rppd r=10000 w=0.5 nseg=4 pattern=centroid guard=1}
C {vsource.sym} -160 0 0 0 {name=VAS value=\{vdd\} savecurrent=false}
C {vsource.sym} 160 0 0 0 {name=VBS value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=A1S}
C {lab_pin.sym} 60 -30 0 1 {name=l2 sig_type=std_logic lab=B1S}
C {gnd.sym} -160 30 0 0 {name=l3 lab=0}
C {gnd.sym} -60 30 0 0 {name=l4 lab=0}
C {gnd.sym} 60 30 0 0 {name=l5 lab=0}
C {gnd.sym} 160 30 0 0 {name=l6 lab=0}
C {gnd.sym} 0 70 0 0 {name=l7 lab=0}
C {lazuli/respair.sym} 600 0 0 0 {name=M type=rhigh r=200000 w=1.0 nseg=6 pattern=interdigitated guard=1}
C {vsource.sym} 440 0 0 0 {name=VAM value=\{vdd\} savecurrent=false}
C {vsource.sym} 760 0 0 0 {name=VBM value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 540 -30 0 0 {name=l8 sig_type=std_logic lab=A1M}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=B1M}
C {gnd.sym} 440 30 0 0 {name=l10 lab=0}
C {gnd.sym} 540 30 0 0 {name=l11 lab=0}
C {gnd.sym} 660 30 0 0 {name=l12 lab=0}
C {gnd.sym} 760 30 0 0 {name=l13 lab=0}
C {gnd.sym} 600 70 0 0 {name=l14 lab=0}
C {lazuli/respair.sym} 1200 0 0 0 {name=P type=rsil r=60000 w=0.5 nseg=50 pattern=centroid guard=1}
C {vsource.sym} 1040 0 0 0 {name=VAP value=\{vdd\} savecurrent=false}
C {vsource.sym} 1360 0 0 0 {name=VBP value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1140 -30 0 0 {name=l15 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 1260 -30 0 1 {name=l16 sig_type=std_logic lab=B1P}
C {gnd.sym} 1040 30 0 0 {name=l17 lab=0}
C {gnd.sym} 1140 30 0 0 {name=l18 lab=0}
C {gnd.sym} 1260 30 0 0 {name=l19 lab=0}
C {gnd.sym} 1360 30 0 0 {name=l20 lab=0}
C {gnd.sym} 1200 70 0 0 {name=l21 lab=0}
C {code_shown.sym} -200 200 0 0 {name=CONTROL only_toplevel=true value="tcleval(.control
op
let ra_small = -v(a1s)/i(vas)
let rb_small = -v(b1s)/i(vbs)
let err_small = (ra_small/[xschem getprop instance S r] - 1)*100
let ratio_small = (ra_small/rb_small - 1)*100
let ra_medium = -v(a1m)/i(vam)
let rb_medium = -v(b1m)/i(vbm)
let err_medium = (ra_medium/[xschem getprop instance M r] - 1)*100
let ratio_medium = (ra_medium/rb_medium - 1)*100
let ra_ppf = -v(a1p)/i(vap)
let rb_ppf = -v(b1p)/i(vbp)
let err_ppf = (ra_ppf/[xschem getprop instance P r] - 1)*100
let ratio_ppf = (ra_ppf/rb_ppf - 1)*100
echo \\"ra_small_ohm = $&ra_small\\"
echo \\"rb_small_ohm = $&rb_small\\"
echo \\"err_small_pct = $&err_small\\"
echo \\"ratio_small_pct = $&ratio_small\\"
echo \\"ra_medium_ohm = $&ra_medium\\"
echo \\"rb_medium_ohm = $&rb_medium\\"
echo \\"err_medium_pct = $&err_medium\\"
echo \\"ratio_medium_pct = $&ratio_medium\\"
echo \\"ra_ppf_ohm = $&ra_ppf\\"
echo \\"rb_ppf_ohm = $&rb_ppf\\"
echo \\"err_ppf_pct = $&err_ppf\\"
echo \\"ratio_ppf_pct = $&ratio_ppf\\"
.endc
)"}
