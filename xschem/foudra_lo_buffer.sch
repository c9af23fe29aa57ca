v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer} -300 -900 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 -760 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -720 0 0 {name=p2 lab=p_pdrv}
C {devices/opin.sym} -300 -680 0 0 {name=p3 lab=p_ndrv}
C {devices/opin.sym} -300 -640 0 0 {name=p4 lab=m_pdrv}
C {devices/opin.sym} -300 -600 0 0 {name=p5 lab=m_ndrv}
C {devices/iopin.sym} -300 -560 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -520 0 0 {name=p7 lab=vss}
T {input and phase split} 0 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -730 20 -750 {lab=vdd}
C {devices/lab_pin.sym} 20 -750 1 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 -670 20 -650 {lab=n0}
C {devices/lab_pin.sym} 20 -650 3 1 {name=l2 sig_type=std_logic lab=n0}
N -20 -700 -40 -700 {lab=in}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l3 sig_type=std_logic lab=in}
N 20 -700 40 -700 {lab=vdd}
C {devices/lab_pin.sym} 40 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1.5/3: drives both split paths} 50 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -540 0 0 {name=M2
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -570 20 -590 {lab=n0}
C {devices/lab_pin.sym} 20 -590 1 1 {name=l5 sig_type=std_logic lab=n0}
N 20 -510 20 -490 {lab=vss}
C {devices/lab_pin.sym} 20 -490 3 1 {name=l6 sig_type=std_logic lab=vss}
N -20 -540 -40 -540 {lab=in}
C {devices/lab_pin.sym} -40 -540 0 0 {name=l7 sig_type=std_logic lab=in}
N 20 -540 40 -540 {lab=vss}
C {devices/lab_pin.sym} 40 -540 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=M3
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 -730 320 -750 {lab=vdd}
C {devices/lab_pin.sym} 320 -750 1 1 {name=l9 sig_type=std_logic lab=vdd}
N 320 -670 320 -650 {lab=a1}
C {devices/lab_pin.sym} 320 -650 3 1 {name=l10 sig_type=std_logic lab=a1}
N 280 -700 260 -700 {lab=n0}
C {devices/lab_pin.sym} 260 -700 0 0 {name=l11 sig_type=std_logic lab=n0}
N 320 -700 340 -700 {lab=vdd}
C {devices/lab_pin.sym} 340 -700 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {true path} 350 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -540 0 0 {name=M4
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -570 320 -590 {lab=a1}
C {devices/lab_pin.sym} 320 -590 1 1 {name=l13 sig_type=std_logic lab=a1}
N 320 -510 320 -490 {lab=vss}
C {devices/lab_pin.sym} 320 -490 3 1 {name=l14 sig_type=std_logic lab=vss}
N 280 -540 260 -540 {lab=n0}
C {devices/lab_pin.sym} 260 -540 0 0 {name=l15 sig_type=std_logic lab=n0}
N 320 -540 340 -540 {lab=vss}
C {devices/lab_pin.sym} 340 -540 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -430 320 -450 {lab=n0}
C {devices/lab_pin.sym} 320 -450 1 1 {name=l17 sig_type=std_logic lab=n0}
N 320 -370 320 -350 {lab=b1}
C {devices/lab_pin.sym} 320 -350 3 1 {name=l18 sig_type=std_logic lab=b1}
N 280 -400 260 -400 {lab=vdd}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 320 -400 340 -400 {lab=vss}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=M6
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 -270 320 -290 {lab=b1}
C {devices/lab_pin.sym} 320 -290 1 1 {name=l21 sig_type=std_logic lab=b1}
N 320 -210 320 -190 {lab=n0}
C {devices/lab_pin.sym} 320 -190 3 1 {name=l22 sig_type=std_logic lab=n0}
N 280 -240 260 -240 {lab=vss}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l23 sig_type=std_logic lab=vss}
N 320 -240 340 -240 {lab=vdd}
C {devices/lab_pin.sym} 340 -240 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {always-on pass gate, minimum size: the complement
path without an inversion, its delay matched
to the inverter above within 2 ps} 350 -420 0 0 0.25 0.25 {}
T {taper, each stage cross-coupled to hold the pair in antiphase} 800 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M7
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 -730 820 -750 {lab=vdd}
C {devices/lab_pin.sym} 820 -750 1 1 {name=l25 sig_type=std_logic lab=vdd}
N 820 -670 820 -650 {lab=a2}
C {devices/lab_pin.sym} 820 -650 3 1 {name=l26 sig_type=std_logic lab=a2}
N 780 -700 760 -700 {lab=a1}
C {devices/lab_pin.sym} 760 -700 0 0 {name=l27 sig_type=std_logic lab=a1}
N 820 -700 840 -700 {lab=vdd}
C {devices/lab_pin.sym} 840 -700 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -540 0 0 {name=M8
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 820 -570 820 -590 {lab=a2}
C {devices/lab_pin.sym} 820 -590 1 1 {name=l29 sig_type=std_logic lab=a2}
N 820 -510 820 -490 {lab=vss}
C {devices/lab_pin.sym} 820 -490 3 1 {name=l30 sig_type=std_logic lab=vss}
N 780 -540 760 -540 {lab=a1}
C {devices/lab_pin.sym} 760 -540 0 0 {name=l31 sig_type=std_logic lab=a1}
N 820 -540 840 -540 {lab=vss}
C {devices/lab_pin.sym} 840 -540 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M9
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 -430 820 -450 {lab=vdd}
C {devices/lab_pin.sym} 820 -450 1 1 {name=l33 sig_type=std_logic lab=vdd}
N 820 -370 820 -350 {lab=b2}
C {devices/lab_pin.sym} 820 -350 3 1 {name=l34 sig_type=std_logic lab=b2}
N 780 -400 760 -400 {lab=b1}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l35 sig_type=std_logic lab=b1}
N 820 -400 840 -400 {lab=vdd}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -240 0 0 {name=M10
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 820 -270 820 -290 {lab=b2}
C {devices/lab_pin.sym} 820 -290 1 1 {name=l37 sig_type=std_logic lab=b2}
N 820 -210 820 -190 {lab=vss}
C {devices/lab_pin.sym} 820 -190 3 1 {name=l38 sig_type=std_logic lab=vss}
N 780 -240 760 -240 {lab=b1}
C {devices/lab_pin.sym} 760 -240 0 0 {name=l39 sig_type=std_logic lab=b1}
N 820 -240 840 -240 {lab=vss}
C {devices/lab_pin.sym} 840 -240 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=M11
L=0.15
W=3.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1120 -730 1120 -750 {lab=vdd}
C {devices/lab_pin.sym} 1120 -750 1 1 {name=l41 sig_type=std_logic lab=vdd}
N 1120 -670 1120 -650 {lab=b2}
C {devices/lab_pin.sym} 1120 -650 3 1 {name=l42 sig_type=std_logic lab=b2}
N 1080 -700 1060 -700 {lab=a2}
C {devices/lab_pin.sym} 1060 -700 0 0 {name=l43 sig_type=std_logic lab=a2}
N 1120 -700 1140 -700 {lab=vdd}
C {devices/lab_pin.sym} 1140 -700 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {cross-coupled pairs hold the true
and complement paths in antiphase} 1150 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -540 0 0 {name=M12
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1120 -570 1120 -590 {lab=b2}
C {devices/lab_pin.sym} 1120 -590 1 1 {name=l45 sig_type=std_logic lab=b2}
N 1120 -510 1120 -490 {lab=vss}
C {devices/lab_pin.sym} 1120 -490 3 1 {name=l46 sig_type=std_logic lab=vss}
N 1080 -540 1060 -540 {lab=a2}
C {devices/lab_pin.sym} 1060 -540 0 0 {name=l47 sig_type=std_logic lab=a2}
N 1120 -540 1140 -540 {lab=vss}
C {devices/lab_pin.sym} 1140 -540 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=M13
L=0.15
W=3.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1120 -430 1120 -450 {lab=vdd}
C {devices/lab_pin.sym} 1120 -450 1 1 {name=l49 sig_type=std_logic lab=vdd}
N 1120 -370 1120 -350 {lab=a2}
C {devices/lab_pin.sym} 1120 -350 3 1 {name=l50 sig_type=std_logic lab=a2}
N 1080 -400 1060 -400 {lab=b2}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l51 sig_type=std_logic lab=b2}
N 1120 -400 1140 -400 {lab=vdd}
C {devices/lab_pin.sym} 1140 -400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -240 0 0 {name=M14
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1120 -270 1120 -290 {lab=a2}
C {devices/lab_pin.sym} 1120 -290 1 1 {name=l53 sig_type=std_logic lab=a2}
N 1120 -210 1120 -190 {lab=vss}
C {devices/lab_pin.sym} 1120 -190 3 1 {name=l54 sig_type=std_logic lab=vss}
N 1080 -240 1060 -240 {lab=b2}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l55 sig_type=std_logic lab=b2}
N 1120 -240 1140 -240 {lab=vss}
C {devices/lab_pin.sym} 1140 -240 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=M15
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1520 -730 1520 -750 {lab=vdd}
C {devices/lab_pin.sym} 1520 -750 1 1 {name=l57 sig_type=std_logic lab=vdd}
N 1520 -670 1520 -650 {lab=a3}
C {devices/lab_pin.sym} 1520 -650 3 1 {name=l58 sig_type=std_logic lab=a3}
N 1480 -700 1460 -700 {lab=a2}
C {devices/lab_pin.sym} 1460 -700 0 0 {name=l59 sig_type=std_logic lab=a2}
N 1520 -700 1540 -700 {lab=vdd}
C {devices/lab_pin.sym} 1540 -700 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {3/6: drives both split stages} 1550 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -540 0 0 {name=M16
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -570 1520 -590 {lab=a3}
C {devices/lab_pin.sym} 1520 -590 1 1 {name=l61 sig_type=std_logic lab=a3}
N 1520 -510 1520 -490 {lab=vss}
C {devices/lab_pin.sym} 1520 -490 3 1 {name=l62 sig_type=std_logic lab=vss}
N 1480 -540 1460 -540 {lab=a2}
C {devices/lab_pin.sym} 1460 -540 0 0 {name=l63 sig_type=std_logic lab=a2}
N 1520 -540 1540 -540 {lab=vss}
C {devices/lab_pin.sym} 1540 -540 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M17
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1520 -430 1520 -450 {lab=vdd}
C {devices/lab_pin.sym} 1520 -450 1 1 {name=l65 sig_type=std_logic lab=vdd}
N 1520 -370 1520 -350 {lab=b3}
C {devices/lab_pin.sym} 1520 -350 3 1 {name=l66 sig_type=std_logic lab=b3}
N 1480 -400 1460 -400 {lab=b2}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l67 sig_type=std_logic lab=b2}
N 1520 -400 1540 -400 {lab=vdd}
C {devices/lab_pin.sym} 1540 -400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=M18
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -270 1520 -290 {lab=b3}
C {devices/lab_pin.sym} 1520 -290 1 1 {name=l69 sig_type=std_logic lab=b3}
N 1520 -210 1520 -190 {lab=vss}
C {devices/lab_pin.sym} 1520 -190 3 1 {name=l70 sig_type=std_logic lab=vss}
N 1480 -240 1460 -240 {lab=b2}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l71 sig_type=std_logic lab=b2}
N 1520 -240 1540 -240 {lab=vss}
C {devices/lab_pin.sym} 1540 -240 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=M19
L=0.15
W=3.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 -730 1820 -750 {lab=vdd}
C {devices/lab_pin.sym} 1820 -750 1 1 {name=l73 sig_type=std_logic lab=vdd}
N 1820 -670 1820 -650 {lab=b3}
C {devices/lab_pin.sym} 1820 -650 3 1 {name=l74 sig_type=std_logic lab=b3}
N 1780 -700 1760 -700 {lab=a3}
C {devices/lab_pin.sym} 1760 -700 0 0 {name=l75 sig_type=std_logic lab=a3}
N 1820 -700 1840 -700 {lab=vdd}
C {devices/lab_pin.sym} 1840 -700 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -540 0 0 {name=M20
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 -570 1820 -590 {lab=b3}
C {devices/lab_pin.sym} 1820 -590 1 1 {name=l77 sig_type=std_logic lab=b3}
N 1820 -510 1820 -490 {lab=vss}
C {devices/lab_pin.sym} 1820 -490 3 1 {name=l78 sig_type=std_logic lab=vss}
N 1780 -540 1760 -540 {lab=a3}
C {devices/lab_pin.sym} 1760 -540 0 0 {name=l79 sig_type=std_logic lab=a3}
N 1820 -540 1840 -540 {lab=vss}
C {devices/lab_pin.sym} 1840 -540 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M21
L=0.15
W=3.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 -430 1820 -450 {lab=vdd}
C {devices/lab_pin.sym} 1820 -450 1 1 {name=l81 sig_type=std_logic lab=vdd}
N 1820 -370 1820 -350 {lab=a3}
C {devices/lab_pin.sym} 1820 -350 3 1 {name=l82 sig_type=std_logic lab=a3}
N 1780 -400 1760 -400 {lab=b3}
C {devices/lab_pin.sym} 1760 -400 0 0 {name=l83 sig_type=std_logic lab=b3}
N 1820 -400 1840 -400 {lab=vdd}
C {devices/lab_pin.sym} 1840 -400 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -240 0 0 {name=M22
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 -270 1820 -290 {lab=a3}
C {devices/lab_pin.sym} 1820 -290 1 1 {name=l85 sig_type=std_logic lab=a3}
N 1820 -210 1820 -190 {lab=vss}
C {devices/lab_pin.sym} 1820 -190 3 1 {name=l86 sig_type=std_logic lab=vss}
N 1780 -240 1760 -240 {lab=b3}
C {devices/lab_pin.sym} 1760 -240 0 0 {name=l87 sig_type=std_logic lab=b3}
N 1820 -240 1840 -240 {lab=vss}
C {devices/lab_pin.sym} 1840 -240 0 1 {name=l88 sig_type=std_logic lab=vss}
T {side p: split-output stage, then one driver chain for each rail} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M23
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 1 1 {name=l89 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=p_hi}
C {devices/lab_pin.sym} 20 50 3 1 {name=l90 sig_type=std_logic lab=p_hi}
N -20 0 -40 0 {lab=b3}
C {devices/lab_pin.sym} -40 0 0 0 {name=l91 sig_type=std_logic lab=b3}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {hi leads on the rising edge} 50 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M24
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 270 20 250 {lab=p_lo}
C {devices/lab_pin.sym} 20 250 1 1 {name=l93 sig_type=std_logic lab=p_lo}
N 20 330 20 350 {lab=vss}
C {devices/lab_pin.sym} 20 350 3 1 {name=l94 sig_type=std_logic lab=vss}
N -20 300 -40 300 {lab=b3}
C {devices/lab_pin.sym} -40 300 0 0 {name=l95 sig_type=std_logic lab=b3}
N 20 300 40 300 {lab=vss}
C {devices/lab_pin.sym} 40 300 0 1 {name=l96 sig_type=std_logic lab=vss}
T {lo leads on the falling edge} 50 275 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 150 0 0 {name=R1
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 400 120 400 100 {lab=p_hi}
C {devices/lab_pin.sym} 400 100 1 1 {name=l97 sig_type=std_logic lab=p_hi}
N 400 180 400 200 {lab=p_lo}
C {devices/lab_pin.sym} 400 200 3 1 {name=l98 sig_type=std_logic lab=p_lo}
N 380 150 360 150 {lab=vss}
C {devices/lab_pin.sym} 360 150 0 0 {name=l99 sig_type=std_logic lab=vss}
T {poly resistor between the split outputs: its RC
with the next gates sets the dead time. A resistor,
not a pass gate, so that the dead time holds
from ss_cold to ff_cold} 450 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M25
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 -30 920 -50 {lab=vdd}
C {devices/lab_pin.sym} 920 -50 1 1 {name=l100 sig_type=std_logic lab=vdd}
N 920 30 920 50 {lab=p_hib}
C {devices/lab_pin.sym} 920 50 3 1 {name=l101 sig_type=std_logic lab=p_hib}
N 880 0 860 0 {lab=p_hi}
C {devices/lab_pin.sym} 860 0 0 0 {name=l102 sig_type=std_logic lab=p_hi}
N 920 0 940 0 {lab=vdd}
C {devices/lab_pin.sym} 940 0 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {PMOS drive chain} 950 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=M26
L=0.15
W=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 130 920 110 {lab=p_hib}
C {devices/lab_pin.sym} 920 110 1 1 {name=l104 sig_type=std_logic lab=p_hib}
N 920 190 920 210 {lab=vss}
C {devices/lab_pin.sym} 920 210 3 1 {name=l105 sig_type=std_logic lab=vss}
N 880 160 860 160 {lab=p_hi}
C {devices/lab_pin.sym} 860 160 0 0 {name=l106 sig_type=std_logic lab=p_hi}
N 920 160 940 160 {lab=vss}
C {devices/lab_pin.sym} 940 160 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M27
L=0.15
W=20
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 -30 1220 -50 {lab=vdd}
C {devices/lab_pin.sym} 1220 -50 1 1 {name=l108 sig_type=std_logic lab=vdd}
N 1220 30 1220 50 {lab=p_pdrv}
C {devices/lab_pin.sym} 1220 50 3 1 {name=l109 sig_type=std_logic lab=p_pdrv}
N 1180 0 1160 0 {lab=p_hib}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l110 sig_type=std_logic lab=p_hib}
N 1220 0 1240 0 {lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {10/20: 31 fixed inverters and the rail wire,
about 200 fF, with 40 ps edges} 1250 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M28
L=0.15
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 130 1220 110 {lab=p_pdrv}
C {devices/lab_pin.sym} 1220 110 1 1 {name=l112 sig_type=std_logic lab=p_pdrv}
N 1220 190 1220 210 {lab=vss}
C {devices/lab_pin.sym} 1220 210 3 1 {name=l113 sig_type=std_logic lab=vss}
N 1180 160 1160 160 {lab=p_hib}
C {devices/lab_pin.sym} 1160 160 0 0 {name=l114 sig_type=std_logic lab=p_hib}
N 1220 160 1240 160 {lab=vss}
C {devices/lab_pin.sym} 1240 160 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 350 0 0 {name=M29
L=0.15
W=2.4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 320 920 300 {lab=vdd}
C {devices/lab_pin.sym} 920 300 1 1 {name=l116 sig_type=std_logic lab=vdd}
N 920 380 920 400 {lab=p_lob}
C {devices/lab_pin.sym} 920 400 3 1 {name=l117 sig_type=std_logic lab=p_lob}
N 880 350 860 350 {lab=p_lo}
C {devices/lab_pin.sym} 860 350 0 0 {name=l118 sig_type=std_logic lab=p_lo}
N 920 350 940 350 {lab=vdd}
C {devices/lab_pin.sym} 940 350 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {1.2/2.4, weaker than the PMOS chain: delays the
NMOS drive by the extra delay of the
unit's PMOS gate path, so that both edges
get about the same dead time} 950 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 510 0 0 {name=M30
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 480 920 460 {lab=p_lob}
C {devices/lab_pin.sym} 920 460 1 1 {name=l120 sig_type=std_logic lab=p_lob}
N 920 540 920 560 {lab=vss}
C {devices/lab_pin.sym} 920 560 3 1 {name=l121 sig_type=std_logic lab=vss}
N 880 510 860 510 {lab=p_lo}
C {devices/lab_pin.sym} 860 510 0 0 {name=l122 sig_type=std_logic lab=p_lo}
N 920 510 940 510 {lab=vss}
C {devices/lab_pin.sym} 940 510 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 350 0 0 {name=M31
L=0.15
W=12
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 320 1220 300 {lab=vdd}
C {devices/lab_pin.sym} 1220 300 1 1 {name=l124 sig_type=std_logic lab=vdd}
N 1220 380 1220 400 {lab=p_ndrv}
C {devices/lab_pin.sym} 1220 400 3 1 {name=l125 sig_type=std_logic lab=p_ndrv}
N 1180 350 1160 350 {lab=p_lob}
C {devices/lab_pin.sym} 1160 350 0 0 {name=l126 sig_type=std_logic lab=p_lob}
N 1220 350 1240 350 {lab=vdd}
C {devices/lab_pin.sym} 1240 350 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {6/12: 31 fixed inverters and the rail wire,
about 120 fF} 1250 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 510 0 0 {name=M32
L=0.15
W=6
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 480 1220 460 {lab=p_ndrv}
C {devices/lab_pin.sym} 1220 460 1 1 {name=l128 sig_type=std_logic lab=p_ndrv}
N 1220 540 1220 560 {lab=vss}
C {devices/lab_pin.sym} 1220 560 3 1 {name=l129 sig_type=std_logic lab=vss}
N 1180 510 1160 510 {lab=p_lob}
C {devices/lab_pin.sym} 1160 510 0 0 {name=l130 sig_type=std_logic lab=p_lob}
N 1220 510 1240 510 {lab=vss}
C {devices/lab_pin.sym} 1240 510 0 1 {name=l131 sig_type=std_logic lab=vss}
T {side m: split-output stage, then one driver chain for each rail} 0 580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M33
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 670 20 650 {lab=vdd}
C {devices/lab_pin.sym} 20 650 1 1 {name=l132 sig_type=std_logic lab=vdd}
N 20 730 20 750 {lab=m_hi}
C {devices/lab_pin.sym} 20 750 3 1 {name=l133 sig_type=std_logic lab=m_hi}
N -20 700 -40 700 {lab=a3}
C {devices/lab_pin.sym} -40 700 0 0 {name=l134 sig_type=std_logic lab=a3}
N 20 700 40 700 {lab=vdd}
C {devices/lab_pin.sym} 40 700 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {hi leads on the rising edge} 50 675 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M34
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 970 20 950 {lab=m_lo}
C {devices/lab_pin.sym} 20 950 1 1 {name=l136 sig_type=std_logic lab=m_lo}
N 20 1030 20 1050 {lab=vss}
C {devices/lab_pin.sym} 20 1050 3 1 {name=l137 sig_type=std_logic lab=vss}
N -20 1000 -40 1000 {lab=a3}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l138 sig_type=std_logic lab=a3}
N 20 1000 40 1000 {lab=vss}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l139 sig_type=std_logic lab=vss}
T {lo leads on the falling edge} 50 975 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 850 0 0 {name=R2
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 400 820 400 800 {lab=m_hi}
C {devices/lab_pin.sym} 400 800 1 1 {name=l140 sig_type=std_logic lab=m_hi}
N 400 880 400 900 {lab=m_lo}
C {devices/lab_pin.sym} 400 900 3 1 {name=l141 sig_type=std_logic lab=m_lo}
N 380 850 360 850 {lab=vss}
C {devices/lab_pin.sym} 360 850 0 0 {name=l142 sig_type=std_logic lab=vss}
T {poly resistor between the split outputs: its RC
with the next gates sets the dead time. A resistor,
not a pass gate, so that the dead time holds
from ss_cold to ff_cold} 450 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=M35
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 670 920 650 {lab=vdd}
C {devices/lab_pin.sym} 920 650 1 1 {name=l143 sig_type=std_logic lab=vdd}
N 920 730 920 750 {lab=m_hib}
C {devices/lab_pin.sym} 920 750 3 1 {name=l144 sig_type=std_logic lab=m_hib}
N 880 700 860 700 {lab=m_hi}
C {devices/lab_pin.sym} 860 700 0 0 {name=l145 sig_type=std_logic lab=m_hi}
N 920 700 940 700 {lab=vdd}
C {devices/lab_pin.sym} 940 700 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {PMOS drive chain} 950 675 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 860 0 0 {name=M36
L=0.15
W=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 830 920 810 {lab=m_hib}
C {devices/lab_pin.sym} 920 810 1 1 {name=l147 sig_type=std_logic lab=m_hib}
N 920 890 920 910 {lab=vss}
C {devices/lab_pin.sym} 920 910 3 1 {name=l148 sig_type=std_logic lab=vss}
N 880 860 860 860 {lab=m_hi}
C {devices/lab_pin.sym} 860 860 0 0 {name=l149 sig_type=std_logic lab=m_hi}
N 920 860 940 860 {lab=vss}
C {devices/lab_pin.sym} 940 860 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=M37
L=0.15
W=20
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 670 1220 650 {lab=vdd}
C {devices/lab_pin.sym} 1220 650 1 1 {name=l151 sig_type=std_logic lab=vdd}
N 1220 730 1220 750 {lab=m_pdrv}
C {devices/lab_pin.sym} 1220 750 3 1 {name=l152 sig_type=std_logic lab=m_pdrv}
N 1180 700 1160 700 {lab=m_hib}
C {devices/lab_pin.sym} 1160 700 0 0 {name=l153 sig_type=std_logic lab=m_hib}
N 1220 700 1240 700 {lab=vdd}
C {devices/lab_pin.sym} 1240 700 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {10/20: 31 fixed inverters and the rail wire,
about 200 fF, with 40 ps edges} 1250 675 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 860 0 0 {name=M38
L=0.15
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 830 1220 810 {lab=m_pdrv}
C {devices/lab_pin.sym} 1220 810 1 1 {name=l155 sig_type=std_logic lab=m_pdrv}
N 1220 890 1220 910 {lab=vss}
C {devices/lab_pin.sym} 1220 910 3 1 {name=l156 sig_type=std_logic lab=vss}
N 1180 860 1160 860 {lab=m_hib}
C {devices/lab_pin.sym} 1160 860 0 0 {name=l157 sig_type=std_logic lab=m_hib}
N 1220 860 1240 860 {lab=vss}
C {devices/lab_pin.sym} 1240 860 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1050 0 0 {name=M39
L=0.15
W=2.4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 1020 920 1000 {lab=vdd}
C {devices/lab_pin.sym} 920 1000 1 1 {name=l159 sig_type=std_logic lab=vdd}
N 920 1080 920 1100 {lab=m_lob}
C {devices/lab_pin.sym} 920 1100 3 1 {name=l160 sig_type=std_logic lab=m_lob}
N 880 1050 860 1050 {lab=m_lo}
C {devices/lab_pin.sym} 860 1050 0 0 {name=l161 sig_type=std_logic lab=m_lo}
N 920 1050 940 1050 {lab=vdd}
C {devices/lab_pin.sym} 940 1050 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {1.2/2.4, weaker than the PMOS chain: delays the
NMOS drive by the extra delay of the
unit's PMOS gate path, so that both edges
get about the same dead time} 950 1025 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1210 0 0 {name=M40
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 1180 920 1160 {lab=m_lob}
C {devices/lab_pin.sym} 920 1160 1 1 {name=l163 sig_type=std_logic lab=m_lob}
N 920 1240 920 1260 {lab=vss}
C {devices/lab_pin.sym} 920 1260 3 1 {name=l164 sig_type=std_logic lab=vss}
N 880 1210 860 1210 {lab=m_lo}
C {devices/lab_pin.sym} 860 1210 0 0 {name=l165 sig_type=std_logic lab=m_lo}
N 920 1210 940 1210 {lab=vss}
C {devices/lab_pin.sym} 940 1210 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1050 0 0 {name=M41
L=0.15
W=12
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 1020 1220 1000 {lab=vdd}
C {devices/lab_pin.sym} 1220 1000 1 1 {name=l167 sig_type=std_logic lab=vdd}
N 1220 1080 1220 1100 {lab=m_ndrv}
C {devices/lab_pin.sym} 1220 1100 3 1 {name=l168 sig_type=std_logic lab=m_ndrv}
N 1180 1050 1160 1050 {lab=m_lob}
C {devices/lab_pin.sym} 1160 1050 0 0 {name=l169 sig_type=std_logic lab=m_lob}
N 1220 1050 1240 1050 {lab=vdd}
C {devices/lab_pin.sym} 1240 1050 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {6/12: 31 fixed inverters and the rail wire,
about 120 fF} 1250 1025 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1210 0 0 {name=M42
L=0.15
W=6
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 1180 1220 1160 {lab=m_ndrv}
C {devices/lab_pin.sym} 1220 1160 1 1 {name=l171 sig_type=std_logic lab=m_ndrv}
N 1220 1240 1220 1260 {lab=vss}
C {devices/lab_pin.sym} 1220 1260 3 1 {name=l172 sig_type=std_logic lab=vss}
N 1180 1210 1160 1210 {lab=m_lob}
C {devices/lab_pin.sym} 1160 1210 0 0 {name=l173 sig_type=std_logic lab=m_lob}
N 1220 1210 1240 1210 {lab=vss}
C {devices/lab_pin.sym} 1240 1210 0 1 {name=l174 sig_type=std_logic lab=vss}
