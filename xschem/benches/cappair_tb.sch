v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
cappair_tb.sch  capacitance testbench of the capacitor pairs
----------------------------------------------------------------------} -300 -300 0 0 0.3 0.3 {}
T {Each size is placed twice: SA, MA and PA drive A1 and sense A2, SB, MB and PB drive B1 and sense B2,
so that no other plate moves while one capacitor is measured.} -300 -200 0 0 0.2 0.2 {}
C {lazuli/cappair.sym} 0 0 0 0 {name=SA c=200 array=2 dummies=0 guard=1}
C {lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=A1SA}
C {lab_pin.sym} -60 30 0 0 {name=l2 sig_type=std_logic lab=A2SA}
C {lab_pin.sym} 60 -30 0 1 {name=l3 sig_type=std_logic lab=0}
C {lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 70 0 0 {name=l5 sig_type=std_logic lab=0}
C {vsource.sym} -160 0 0 0 {name=VDSA value="dc \{vdd\} ac 1" savecurrent=false}
C {lab_pin.sym} -160 -30 0 0 {name=l6 sig_type=std_logic lab=A1SA}
C {lab_pin.sym} -160 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {vsource.sym} -240 0 0 0 {name=VSSA value=0 savecurrent=false}
C {lab_pin.sym} -240 -30 0 0 {name=l8 sig_type=std_logic lab=A2SA}
C {lab_pin.sym} -240 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {lazuli/cappair.sym} 500 0 0 0 {name=SB c=200 array=2 dummies=0 guard=1}
C {lab_pin.sym} 440 -30 0 0 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} 440 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} 560 -30 0 1 {name=l12 sig_type=std_logic lab=B1SB}
C {lab_pin.sym} 560 30 0 1 {name=l13 sig_type=std_logic lab=B2SB}
C {lab_pin.sym} 500 70 0 0 {name=l14 sig_type=std_logic lab=0}
C {vsource.sym} 660 0 0 0 {name=VDSB value="dc \{vdd\} ac 1" savecurrent=false}
C {lab_pin.sym} 660 -30 0 0 {name=l15 sig_type=std_logic lab=B1SB}
C {lab_pin.sym} 660 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} 740 0 0 0 {name=VSSB value=0 savecurrent=false}
C {lab_pin.sym} 740 -30 0 0 {name=l17 sig_type=std_logic lab=B2SB}
C {lab_pin.sym} 740 30 0 0 {name=l18 sig_type=std_logic lab=0}
C {lazuli/cappair.sym} 0 300 0 0 {name=MA c=600 array=4 dummies=1 guard=1}
C {lab_pin.sym} -60 270 0 0 {name=l19 sig_type=std_logic lab=A1MA}
C {lab_pin.sym} -60 330 0 0 {name=l20 sig_type=std_logic lab=A2MA}
C {lab_pin.sym} 60 270 0 1 {name=l21 sig_type=std_logic lab=0}
C {lab_pin.sym} 60 330 0 1 {name=l22 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 370 0 0 {name=l23 sig_type=std_logic lab=0}
C {vsource.sym} -160 300 0 0 {name=VDMA value="dc \{vdd\} ac 1" savecurrent=false}
C {lab_pin.sym} -160 270 0 0 {name=l24 sig_type=std_logic lab=A1MA}
C {lab_pin.sym} -160 330 0 0 {name=l25 sig_type=std_logic lab=0}
C {vsource.sym} -240 300 0 0 {name=VSMA value=0 savecurrent=false}
C {lab_pin.sym} -240 270 0 0 {name=l26 sig_type=std_logic lab=A2MA}
C {lab_pin.sym} -240 330 0 0 {name=l27 sig_type=std_logic lab=0}
C {lazuli/cappair.sym} 500 300 0 0 {name=MB c=600 array=4 dummies=1 guard=1}
C {lab_pin.sym} 440 270 0 0 {name=l28 sig_type=std_logic lab=0}
C {lab_pin.sym} 440 330 0 0 {name=l29 sig_type=std_logic lab=0}
C {lab_pin.sym} 560 270 0 1 {name=l30 sig_type=std_logic lab=B1MB}
C {lab_pin.sym} 560 330 0 1 {name=l31 sig_type=std_logic lab=B2MB}
C {lab_pin.sym} 500 370 0 0 {name=l32 sig_type=std_logic lab=0}
C {vsource.sym} 660 300 0 0 {name=VDMB value="dc \{vdd\} ac 1" savecurrent=false}
C {lab_pin.sym} 660 270 0 0 {name=l33 sig_type=std_logic lab=B1MB}
C {lab_pin.sym} 660 330 0 0 {name=l34 sig_type=std_logic lab=0}
C {vsource.sym} 740 300 0 0 {name=VSMB value=0 savecurrent=false}
C {lab_pin.sym} 740 270 0 0 {name=l35 sig_type=std_logic lab=B2MB}
C {lab_pin.sym} 740 330 0 0 {name=l36 sig_type=std_logic lab=0}
C {lazuli/cappair.sym} 0 600 0 0 {name=PA c=500 array=2 dummies=0 guard=1}
C {lab_pin.sym} -60 570 0 0 {name=l37 sig_type=std_logic lab=A1PA}
C {lab_pin.sym} -60 630 0 0 {name=l38 sig_type=std_logic lab=A2PA}
C {lab_pin.sym} 60 570 0 1 {name=l39 sig_type=std_logic lab=0}
C {lab_pin.sym} 60 630 0 1 {name=l40 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 670 0 0 {name=l41 sig_type=std_logic lab=0}
C {vsource.sym} -160 600 0 0 {name=VDPA value="dc \{vdd\} ac 1" savecurrent=false}
C {lab_pin.sym} -160 570 0 0 {name=l42 sig_type=std_logic lab=A1PA}
C {lab_pin.sym} -160 630 0 0 {name=l43 sig_type=std_logic lab=0}
C {vsource.sym} -240 600 0 0 {name=VSPA value=0 savecurrent=false}
C {lab_pin.sym} -240 570 0 0 {name=l44 sig_type=std_logic lab=A2PA}
C {lab_pin.sym} -240 630 0 0 {name=l45 sig_type=std_logic lab=0}
C {lazuli/cappair.sym} 500 600 0 0 {name=PB c=500 array=2 dummies=0 guard=1}
C {lab_pin.sym} 440 570 0 0 {name=l46 sig_type=std_logic lab=0}
C {lab_pin.sym} 440 630 0 0 {name=l47 sig_type=std_logic lab=0}
C {lab_pin.sym} 560 570 0 1 {name=l48 sig_type=std_logic lab=B1PB}
C {lab_pin.sym} 560 630 0 1 {name=l49 sig_type=std_logic lab=B2PB}
C {lab_pin.sym} 500 670 0 0 {name=l50 sig_type=std_logic lab=0}
C {vsource.sym} 660 600 0 0 {name=VDPB value="dc \{vdd\} ac 1" savecurrent=false}
C {lab_pin.sym} 660 570 0 0 {name=l51 sig_type=std_logic lab=B1PB}
C {lab_pin.sym} 660 630 0 0 {name=l52 sig_type=std_logic lab=0}
C {vsource.sym} 740 600 0 0 {name=VSPB value=0 savecurrent=false}
C {lab_pin.sym} 740 570 0 0 {name=l53 sig_type=std_logic lab=B2PB}
C {lab_pin.sym} 740 630 0 0 {name=l54 sig_type=std_logic lab=0}
C {code_shown.sym} -300 800 0 0 {name=CONTROL only_toplevel=true value="tcleval(.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let ca_small = imag(i(vssa))/omega*1e15
let cb_small = imag(i(vssb))/omega*1e15
let err_small = (ca_small/[xschem getprop instance SA c] - 1)*100
let ratio_small = (ca_small/cb_small - 1)*100
let ca_medium = imag(i(vsma))/omega*1e15
let cb_medium = imag(i(vsmb))/omega*1e15
let err_medium = (ca_medium/[xschem getprop instance MA c] - 1)*100
let ratio_medium = (ca_medium/cb_medium - 1)*100
let ca_ppf = imag(i(vspa))/omega*1e15
let cb_ppf = imag(i(vspb))/omega*1e15
let err_ppf = (ca_ppf/[xschem getprop instance PA c] - 1)*100
let ratio_ppf = (ca_ppf/cb_ppf - 1)*100
echo \\"ca_small_ff = $&ca_small\\"
echo \\"cb_small_ff = $&cb_small\\"
echo \\"err_small_pct = $&err_small\\"
echo \\"ratio_small_pct = $&ratio_small\\"
echo \\"ca_medium_ff = $&ca_medium\\"
echo \\"cb_medium_ff = $&cb_medium\\"
echo \\"err_medium_pct = $&err_medium\\"
echo \\"ratio_medium_pct = $&ratio_medium\\"
echo \\"ca_ppf_ff = $&ca_ppf\\"
echo \\"cb_ppf_ff = $&cb_ppf\\"
echo \\"err_ppf_pct = $&err_ppf\\"
echo \\"ratio_ppf_pct = $&ratio_ppf\\"
.endc
)"}
