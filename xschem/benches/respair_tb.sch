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
N 1640 -30 1740 -30 {lab=A1_RSIL_1K9}
N 1860 -30 1960 -30 {lab=B1_RSIL_1K9}
N 2240 -30 2340 -30 {lab=A1_RSIL_1K0}
N 2460 -30 2560 -30 {lab=B1_RSIL_1K0}
N 2840 -30 2940 -30 {lab=A1_RSIL_1K4}
N 3060 -30 3160 -30 {lab=B1_RSIL_1K4}
N 3440 -30 3540 -30 {lab=A1_RHIGH_4K1}
N 3660 -30 3760 -30 {lab=B1_RHIGH_4K1}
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
C {lazuli/respair.sym} 1200 0 0 0 {name=P type=rsil r=60000 w=0.5 nseg=48 pattern=centroid run=8 guard=1}
C {vsource.sym} 1040 0 0 0 {name=VAP value=\{vdd\} savecurrent=false}
C {vsource.sym} 1360 0 0 0 {name=VBP value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1140 -30 0 0 {name=l15 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 1260 -30 0 1 {name=l16 sig_type=std_logic lab=B1P}
C {gnd.sym} 1040 30 0 0 {name=l17 lab=0}
C {gnd.sym} 1140 30 0 0 {name=l18 lab=0}
C {gnd.sym} 1260 30 0 0 {name=l19 lab=0}
C {gnd.sym} 1360 30 0 0 {name=l20 lab=0}
C {gnd.sym} 1200 70 0 0 {name=l21 lab=0}
C {lazuli/respair.sym} 1800 0 0 0 {name=R9 type=rsil r=1913 w=2.17 nseg=6 pattern=centroid guard=1}
C {vsource.sym} 1640 0 0 0 {name=VA_RSIL_1K9 value=\{vdd\} savecurrent=false}
C {vsource.sym} 1960 0 0 0 {name=VB_RSIL_1K9 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1740 -30 0 0 {name=l22 sig_type=std_logic lab=A1_RSIL_1K9}
C {lab_pin.sym} 1860 -30 0 1 {name=l23 sig_type=std_logic lab=B1_RSIL_1K9}
C {gnd.sym} 1640 30 0 0 {name=l24 lab=0}
C {gnd.sym} 1740 30 0 0 {name=l25 lab=0}
C {gnd.sym} 1860 30 0 0 {name=l26 lab=0}
C {gnd.sym} 1960 30 0 0 {name=l27 lab=0}
C {gnd.sym} 1800 70 0 0 {name=l28 lab=0}
C {lazuli/respair.sym} 2400 0 0 0 {name=R0 type=rsil r=1006 w=2.11 nseg=6 pattern=interdigitated guard=1}
C {vsource.sym} 2240 0 0 0 {name=VA_RSIL_1K0 value=\{vdd\} savecurrent=false}
C {vsource.sym} 2560 0 0 0 {name=VB_RSIL_1K0 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 2340 -30 0 0 {name=l29 sig_type=std_logic lab=A1_RSIL_1K0}
C {lab_pin.sym} 2460 -30 0 1 {name=l30 sig_type=std_logic lab=B1_RSIL_1K0}
C {gnd.sym} 2240 30 0 0 {name=l31 lab=0}
C {gnd.sym} 2340 30 0 0 {name=l32 lab=0}
C {gnd.sym} 2460 30 0 0 {name=l33 lab=0}
C {gnd.sym} 2560 30 0 0 {name=l34 lab=0}
C {gnd.sym} 2400 70 0 0 {name=l35 lab=0}
C {lazuli/respair.sym} 3000 0 0 0 {name=R4 type=rsil r=1379 w=1.17 nseg=4 pattern=centroid guard=1}
C {vsource.sym} 2840 0 0 0 {name=VA_RSIL_1K4 value=\{vdd\} savecurrent=false}
C {vsource.sym} 3160 0 0 0 {name=VB_RSIL_1K4 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 2940 -30 0 0 {name=l36 sig_type=std_logic lab=A1_RSIL_1K4}
C {lab_pin.sym} 3060 -30 0 1 {name=l37 sig_type=std_logic lab=B1_RSIL_1K4}
C {gnd.sym} 2840 30 0 0 {name=l38 lab=0}
C {gnd.sym} 2940 30 0 0 {name=l39 lab=0}
C {gnd.sym} 3060 30 0 0 {name=l40 lab=0}
C {gnd.sym} 3160 30 0 0 {name=l41 lab=0}
C {gnd.sym} 3000 70 0 0 {name=l42 lab=0}
C {lazuli/respair.sym} 3600 0 0 0 {name=H4 type=rhigh r=4083 w=1.77 nseg=4 pattern=centroid guard=1}
C {vsource.sym} 3440 0 0 0 {name=VA_RHIGH_4K1 value=\{vdd\} savecurrent=false}
C {vsource.sym} 3760 0 0 0 {name=VB_RHIGH_4K1 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 3540 -30 0 0 {name=l43 sig_type=std_logic lab=A1_RHIGH_4K1}
C {lab_pin.sym} 3660 -30 0 1 {name=l44 sig_type=std_logic lab=B1_RHIGH_4K1}
C {gnd.sym} 3440 30 0 0 {name=l45 lab=0}
C {gnd.sym} 3540 30 0 0 {name=l46 lab=0}
C {gnd.sym} 3660 30 0 0 {name=l47 lab=0}
C {gnd.sym} 3760 30 0 0 {name=l48 lab=0}
C {gnd.sym} 3600 70 0 0 {name=l49 lab=0}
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
let ra_rsil_1k9 = -v(a1_rsil_1k9)/i(va_rsil_1k9)
let rb_rsil_1k9 = -v(b1_rsil_1k9)/i(vb_rsil_1k9)
let err_rsil_1k9 = (ra_rsil_1k9/[xschem getprop instance R9 r] - 1)*100
let ratio_rsil_1k9 = (ra_rsil_1k9/rb_rsil_1k9 - 1)*100
let ra_rsil_1k0 = -v(a1_rsil_1k0)/i(va_rsil_1k0)
let rb_rsil_1k0 = -v(b1_rsil_1k0)/i(vb_rsil_1k0)
let err_rsil_1k0 = (ra_rsil_1k0/[xschem getprop instance R0 r] - 1)*100
let ratio_rsil_1k0 = (ra_rsil_1k0/rb_rsil_1k0 - 1)*100
let ra_rsil_1k4 = -v(a1_rsil_1k4)/i(va_rsil_1k4)
let rb_rsil_1k4 = -v(b1_rsil_1k4)/i(vb_rsil_1k4)
let err_rsil_1k4 = (ra_rsil_1k4/[xschem getprop instance R4 r] - 1)*100
let ratio_rsil_1k4 = (ra_rsil_1k4/rb_rsil_1k4 - 1)*100
let ra_rhigh_4k1 = -v(a1_rhigh_4k1)/i(va_rhigh_4k1)
let rb_rhigh_4k1 = -v(b1_rhigh_4k1)/i(vb_rhigh_4k1)
let err_rhigh_4k1 = (ra_rhigh_4k1/[xschem getprop instance H4 r] - 1)*100
let ratio_rhigh_4k1 = (ra_rhigh_4k1/rb_rhigh_4k1 - 1)*100
echo \\"ra_rsil_1k9_ohm = $&ra_rsil_1k9\\"
echo \\"rb_rsil_1k9_ohm = $&rb_rsil_1k9\\"
echo \\"err_rsil_1k9_pct = $&err_rsil_1k9\\"
echo \\"ratio_rsil_1k9_pct = $&ratio_rsil_1k9\\"
echo \\"ra_rsil_1k0_ohm = $&ra_rsil_1k0\\"
echo \\"rb_rsil_1k0_ohm = $&rb_rsil_1k0\\"
echo \\"err_rsil_1k0_pct = $&err_rsil_1k0\\"
echo \\"ratio_rsil_1k0_pct = $&ratio_rsil_1k0\\"
echo \\"ra_rsil_1k4_ohm = $&ra_rsil_1k4\\"
echo \\"rb_rsil_1k4_ohm = $&rb_rsil_1k4\\"
echo \\"err_rsil_1k4_pct = $&err_rsil_1k4\\"
echo \\"ratio_rsil_1k4_pct = $&ratio_rsil_1k4\\"
echo \\"ra_rhigh_4k1_ohm = $&ra_rhigh_4k1\\"
echo \\"rb_rhigh_4k1_ohm = $&rb_rhigh_4k1\\"
echo \\"err_rhigh_4k1_pct = $&err_rhigh_4k1\\"
echo \\"ratio_rhigh_4k1_pct = $&ratio_rhigh_4k1\\"
.endc
)"}
