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
T {1.5/3: true path} 350 -725 0 0 0.25 0.25 {}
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
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -430 320 -450 {lab=b1}
C {devices/lab_pin.sym} 320 -450 1 1 {name=l17 sig_type=std_logic lab=b1}
N 320 -370 320 -350 {lab=n0}
C {devices/lab_pin.sym} 320 -350 3 1 {name=l18 sig_type=std_logic lab=n0}
N 280 -400 260 -400 {lab=vdd}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 320 -400 340 -400 {lab=vss}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {0.7/1.8 always-on pass gate: the complement
path without an inversion. Sized with the
stage 3 ratio for the least skew over corners} 350 -425 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=M6
L=0.15
W=1.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 -270 320 -290 {lab=n0}
C {devices/lab_pin.sym} 320 -290 1 1 {name=l21 sig_type=std_logic lab=n0}
N 320 -210 320 -190 {lab=b1}
C {devices/lab_pin.sym} 320 -190 3 1 {name=l22 sig_type=std_logic lab=b1}
N 280 -240 260 -240 {lab=vss}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l23 sig_type=std_logic lab=vss}
N 320 -240 340 -240 {lab=vdd}
C {devices/lab_pin.sym} 340 -240 0 1 {name=l24 sig_type=std_logic lab=vdd}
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
T {2/4 taper} 850 -725 0 0 0.25 0.25 {}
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
W=3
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
T {1.5/3: cross-coupled pairs hold the true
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
W=3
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
W=10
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
T {4/10: drives the gates of both sides. The wide
PMOS evens the rising and falling edges} 1550 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -540 0 0 {name=M16
L=0.15
W=4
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
W=10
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
W=4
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
W=5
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
T {2/5, the ratio of stage 3} 1850 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -540 0 0 {name=M20
L=0.15
W=2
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
W=5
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
W=2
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
T {side p: non-overlap generator and rail drivers} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M23
L=0.15
W=2.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 1 1 {name=l89 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=p_pset}
C {devices/lab_pin.sym} 20 50 3 1 {name=l90 sig_type=std_logic lab=p_pset}
N -20 0 -40 0 {lab=b3}
C {devices/lab_pin.sym} -40 0 0 0 {name=l91 sig_type=std_logic lab=b3}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {NAND2 3/2.5: the PMOS drive rises at once
and falls with the delayed copy} 50 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M24
L=0.15
W=2.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 130 20 110 {lab=vdd}
C {devices/lab_pin.sym} 20 110 1 1 {name=l93 sig_type=std_logic lab=vdd}
N 20 190 20 210 {lab=p_pset}
C {devices/lab_pin.sym} 20 210 3 1 {name=l94 sig_type=std_logic lab=p_pset}
N -20 160 -40 160 {lab=p_late}
C {devices/lab_pin.sym} -40 160 0 0 {name=l95 sig_type=std_logic lab=p_late}
N 20 160 40 160 {lab=vdd}
C {devices/lab_pin.sym} 40 160 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M25
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 290 20 270 {lab=p_pset}
C {devices/lab_pin.sym} 20 270 1 1 {name=l97 sig_type=std_logic lab=p_pset}
N 20 350 20 370 {lab=p_px}
C {devices/lab_pin.sym} 20 370 3 1 {name=l98 sig_type=std_logic lab=p_px}
N -20 320 -40 320 {lab=p_late}
C {devices/lab_pin.sym} -40 320 0 0 {name=l99 sig_type=std_logic lab=p_late}
N 20 320 40 320 {lab=vss}
C {devices/lab_pin.sym} 40 320 0 1 {name=l100 sig_type=std_logic lab=vss}
T {late input next to the output} 50 295 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M26
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 450 20 430 {lab=p_px}
C {devices/lab_pin.sym} 20 430 1 1 {name=l101 sig_type=std_logic lab=p_px}
N 20 510 20 530 {lab=vss}
C {devices/lab_pin.sym} 20 530 3 1 {name=l102 sig_type=std_logic lab=vss}
N -20 480 -40 480 {lab=b3}
C {devices/lab_pin.sym} -40 480 0 0 {name=l103 sig_type=std_logic lab=b3}
N 20 480 40 480 {lab=vss}
C {devices/lab_pin.sym} 40 480 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M27
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 670 20 650 {lab=vdd}
C {devices/lab_pin.sym} 20 650 1 1 {name=l105 sig_type=std_logic lab=vdd}
N 20 730 20 750 {lab=p_py}
C {devices/lab_pin.sym} 20 750 3 1 {name=l106 sig_type=std_logic lab=p_py}
N -20 700 -40 700 {lab=b3}
C {devices/lab_pin.sym} -40 700 0 0 {name=l107 sig_type=std_logic lab=b3}
N 20 700 40 700 {lab=vdd}
C {devices/lab_pin.sym} 40 700 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {NOR2 1.5/5: the NMOS drive falls at once
and rises with the delayed copy} 50 675 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=M28
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 830 20 810 {lab=p_py}
C {devices/lab_pin.sym} 20 810 1 1 {name=l109 sig_type=std_logic lab=p_py}
N 20 890 20 910 {lab=p_nset}
C {devices/lab_pin.sym} 20 910 3 1 {name=l110 sig_type=std_logic lab=p_nset}
N -20 860 -40 860 {lab=p_late}
C {devices/lab_pin.sym} -40 860 0 0 {name=l111 sig_type=std_logic lab=p_late}
N 20 860 40 860 {lab=vdd}
C {devices/lab_pin.sym} 40 860 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {late input next to the output} 50 835 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=M29
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 990 20 970 {lab=p_nset}
C {devices/lab_pin.sym} 20 970 1 1 {name=l113 sig_type=std_logic lab=p_nset}
N 20 1050 20 1070 {lab=vss}
C {devices/lab_pin.sym} 20 1070 3 1 {name=l114 sig_type=std_logic lab=vss}
N -20 1020 -40 1020 {lab=b3}
C {devices/lab_pin.sym} -40 1020 0 0 {name=l115 sig_type=std_logic lab=b3}
N 20 1020 40 1020 {lab=vss}
C {devices/lab_pin.sym} 40 1020 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=M30
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 1150 20 1130 {lab=p_nset}
C {devices/lab_pin.sym} 20 1130 1 1 {name=l117 sig_type=std_logic lab=p_nset}
N 20 1210 20 1230 {lab=vss}
C {devices/lab_pin.sym} 20 1230 3 1 {name=l118 sig_type=std_logic lab=vss}
N -20 1180 -40 1180 {lab=p_late}
C {devices/lab_pin.sym} -40 1180 0 0 {name=l119 sig_type=std_logic lab=p_late}
N 20 1180 40 1180 {lab=vss}
C {devices/lab_pin.sym} 40 1180 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M31
L=0.15
W=2.6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 1370 420 1350 {lab=vdd}
C {devices/lab_pin.sym} 420 1350 1 1 {name=l121 sig_type=std_logic lab=vdd}
N 420 1430 420 1450 {lab=p_d1}
C {devices/lab_pin.sym} 420 1450 3 1 {name=l122 sig_type=std_logic lab=p_d1}
N 380 1400 360 1400 {lab=b3}
C {devices/lab_pin.sym} 360 1400 0 0 {name=l123 sig_type=std_logic lab=b3}
N 420 1400 440 1400 {lab=vdd}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {1.3/2.6: delayed copy of the side's input.
Its delay sets the dead time on both edges,
so the dead time follows the gate delay} 450 1375 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=M32
L=0.15
W=1.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 1530 420 1510 {lab=p_d1}
C {devices/lab_pin.sym} 420 1510 1 1 {name=l125 sig_type=std_logic lab=p_d1}
N 420 1590 420 1610 {lab=vss}
C {devices/lab_pin.sym} 420 1610 3 1 {name=l126 sig_type=std_logic lab=vss}
N 380 1560 360 1560 {lab=b3}
C {devices/lab_pin.sym} 360 1560 0 0 {name=l127 sig_type=std_logic lab=b3}
N 420 1560 440 1560 {lab=vss}
C {devices/lab_pin.sym} 440 1560 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1400 0 0 {name=M33
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 720 1370 720 1350 {lab=vdd}
C {devices/lab_pin.sym} 720 1350 1 1 {name=l129 sig_type=std_logic lab=vdd}
N 720 1430 720 1450 {lab=p_late}
C {devices/lab_pin.sym} 720 1450 3 1 {name=l130 sig_type=std_logic lab=p_late}
N 680 1400 660 1400 {lab=p_d1}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l131 sig_type=std_logic lab=p_d1}
N 720 1400 740 1400 {lab=vdd}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {2/4 into the late inputs} 750 1375 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1560 0 0 {name=M34
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 720 1530 720 1510 {lab=p_late}
C {devices/lab_pin.sym} 720 1510 1 1 {name=l133 sig_type=std_logic lab=p_late}
N 720 1590 720 1610 {lab=vss}
C {devices/lab_pin.sym} 720 1610 3 1 {name=l134 sig_type=std_logic lab=vss}
N 680 1560 660 1560 {lab=p_d1}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l135 sig_type=std_logic lab=p_d1}
N 720 1560 740 1560 {lab=vss}
C {devices/lab_pin.sym} 740 1560 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M35
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 -30 420 -50 {lab=vdd}
C {devices/lab_pin.sym} 420 -50 1 1 {name=l137 sig_type=std_logic lab=vdd}
N 420 30 420 50 {lab=p_p1}
C {devices/lab_pin.sym} 420 50 3 1 {name=l138 sig_type=std_logic lab=p_p1}
N 380 0 360 0 {lab=p_pset}
C {devices/lab_pin.sym} 360 0 0 0 {name=l139 sig_type=std_logic lab=p_pset}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {1/2} 450 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M36
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 130 420 110 {lab=p_p1}
C {devices/lab_pin.sym} 420 110 1 1 {name=l141 sig_type=std_logic lab=p_p1}
N 420 190 420 210 {lab=vss}
C {devices/lab_pin.sym} 420 210 3 1 {name=l142 sig_type=std_logic lab=vss}
N 380 160 360 160 {lab=p_pset}
C {devices/lab_pin.sym} 360 160 0 0 {name=l143 sig_type=std_logic lab=p_pset}
N 420 160 440 160 {lab=vss}
C {devices/lab_pin.sym} 440 160 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M37
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 720 -30 720 -50 {lab=vdd}
C {devices/lab_pin.sym} 720 -50 1 1 {name=l145 sig_type=std_logic lab=vdd}
N 720 30 720 50 {lab=p_p2}
C {devices/lab_pin.sym} 720 50 3 1 {name=l146 sig_type=std_logic lab=p_p2}
N 680 0 660 0 {lab=p_p1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l147 sig_type=std_logic lab=p_p1}
N 720 0 740 0 {lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {3/6} 750 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M38
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 720 130 720 110 {lab=p_p2}
C {devices/lab_pin.sym} 720 110 1 1 {name=l149 sig_type=std_logic lab=p_p2}
N 720 190 720 210 {lab=vss}
C {devices/lab_pin.sym} 720 210 3 1 {name=l150 sig_type=std_logic lab=vss}
N 680 160 660 160 {lab=p_p1}
C {devices/lab_pin.sym} 660 160 0 0 {name=l151 sig_type=std_logic lab=p_p1}
N 720 160 740 160 {lab=vss}
C {devices/lab_pin.sym} 740 160 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M39
L=0.15
W=16
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1020 -30 1020 -50 {lab=vdd}
C {devices/lab_pin.sym} 1020 -50 1 1 {name=l153 sig_type=std_logic lab=vdd}
N 1020 30 1020 50 {lab=p_p3}
C {devices/lab_pin.sym} 1020 50 3 1 {name=l154 sig_type=std_logic lab=p_p3}
N 980 0 960 0 {lab=p_p2}
C {devices/lab_pin.sym} 960 0 0 0 {name=l155 sig_type=std_logic lab=p_p2}
N 1020 0 1040 0 {lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {8/16} 1050 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=M40
L=0.15
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 130 1020 110 {lab=p_p3}
C {devices/lab_pin.sym} 1020 110 1 1 {name=l157 sig_type=std_logic lab=p_p3}
N 1020 190 1020 210 {lab=vss}
C {devices/lab_pin.sym} 1020 210 3 1 {name=l158 sig_type=std_logic lab=vss}
N 980 160 960 160 {lab=p_p2}
C {devices/lab_pin.sym} 960 160 0 0 {name=l159 sig_type=std_logic lab=p_p2}
N 1020 160 1040 160 {lab=vss}
C {devices/lab_pin.sym} 1040 160 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M41
L=0.15
W=40
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1320 -30 1320 -50 {lab=vdd}
C {devices/lab_pin.sym} 1320 -50 1 1 {name=l161 sig_type=std_logic lab=vdd}
N 1320 30 1320 50 {lab=p_pdrv}
C {devices/lab_pin.sym} 1320 50 3 1 {name=l162 sig_type=std_logic lab=p_pdrv}
N 1280 0 1260 0 {lab=p_p3}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l163 sig_type=std_logic lab=p_p3}
N 1320 0 1340 0 {lab=vdd}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {20/40: about 320 fF of rail wire, 31 fixed
inverters and up to 31 compensation
MIMs, about 500 fF} 1350 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=M42
L=0.15
W=20
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1320 130 1320 110 {lab=p_pdrv}
C {devices/lab_pin.sym} 1320 110 1 1 {name=l165 sig_type=std_logic lab=p_pdrv}
N 1320 190 1320 210 {lab=vss}
C {devices/lab_pin.sym} 1320 210 3 1 {name=l166 sig_type=std_logic lab=vss}
N 1280 160 1260 160 {lab=p_p3}
C {devices/lab_pin.sym} 1260 160 0 0 {name=l167 sig_type=std_logic lab=p_p3}
N 1320 160 1340 160 {lab=vss}
C {devices/lab_pin.sym} 1340 160 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=M43
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 670 420 650 {lab=vdd}
C {devices/lab_pin.sym} 420 650 1 1 {name=l169 sig_type=std_logic lab=vdd}
N 420 730 420 750 {lab=p_n1}
C {devices/lab_pin.sym} 420 750 3 1 {name=l170 sig_type=std_logic lab=p_n1}
N 380 700 360 700 {lab=p_nset}
C {devices/lab_pin.sym} 360 700 0 0 {name=l171 sig_type=std_logic lab=p_nset}
N 420 700 440 700 {lab=vdd}
C {devices/lab_pin.sym} 440 700 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {1/2, as the PMOS chain: the weaker 0.52/1.05
that suited the schematic unit left the drawn
unit 4 ps of non-overlap at ff_cold} 450 675 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 860 0 0 {name=M44
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 830 420 810 {lab=p_n1}
C {devices/lab_pin.sym} 420 810 1 1 {name=l173 sig_type=std_logic lab=p_n1}
N 420 890 420 910 {lab=vss}
C {devices/lab_pin.sym} 420 910 3 1 {name=l174 sig_type=std_logic lab=vss}
N 380 860 360 860 {lab=p_nset}
C {devices/lab_pin.sym} 360 860 0 0 {name=l175 sig_type=std_logic lab=p_nset}
N 420 860 440 860 {lab=vss}
C {devices/lab_pin.sym} 440 860 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=M45
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 720 670 720 650 {lab=vdd}
C {devices/lab_pin.sym} 720 650 1 1 {name=l177 sig_type=std_logic lab=vdd}
N 720 730 720 750 {lab=p_n2}
C {devices/lab_pin.sym} 720 750 3 1 {name=l178 sig_type=std_logic lab=p_n2}
N 680 700 660 700 {lab=p_n1}
C {devices/lab_pin.sym} 660 700 0 0 {name=l179 sig_type=std_logic lab=p_n1}
N 720 700 740 700 {lab=vdd}
C {devices/lab_pin.sym} 740 700 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {3/6} 750 675 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 860 0 0 {name=M46
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 720 830 720 810 {lab=p_n2}
C {devices/lab_pin.sym} 720 810 1 1 {name=l181 sig_type=std_logic lab=p_n2}
N 720 890 720 910 {lab=vss}
C {devices/lab_pin.sym} 720 910 3 1 {name=l182 sig_type=std_logic lab=vss}
N 680 860 660 860 {lab=p_n1}
C {devices/lab_pin.sym} 660 860 0 0 {name=l183 sig_type=std_logic lab=p_n1}
N 720 860 740 860 {lab=vss}
C {devices/lab_pin.sym} 740 860 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=M47
L=0.15
W=16
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1020 670 1020 650 {lab=vdd}
C {devices/lab_pin.sym} 1020 650 1 1 {name=l185 sig_type=std_logic lab=vdd}
N 1020 730 1020 750 {lab=p_n3}
C {devices/lab_pin.sym} 1020 750 3 1 {name=l186 sig_type=std_logic lab=p_n3}
N 980 700 960 700 {lab=p_n2}
C {devices/lab_pin.sym} 960 700 0 0 {name=l187 sig_type=std_logic lab=p_n2}
N 1020 700 1040 700 {lab=vdd}
C {devices/lab_pin.sym} 1040 700 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {8/16} 1050 675 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 860 0 0 {name=M48
L=0.15
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 830 1020 810 {lab=p_n3}
C {devices/lab_pin.sym} 1020 810 1 1 {name=l189 sig_type=std_logic lab=p_n3}
N 1020 890 1020 910 {lab=vss}
C {devices/lab_pin.sym} 1020 910 3 1 {name=l190 sig_type=std_logic lab=vss}
N 980 860 960 860 {lab=p_n2}
C {devices/lab_pin.sym} 960 860 0 0 {name=l191 sig_type=std_logic lab=p_n2}
N 1020 860 1040 860 {lab=vss}
C {devices/lab_pin.sym} 1040 860 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=M49
L=0.15
W=40
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1320 670 1320 650 {lab=vdd}
C {devices/lab_pin.sym} 1320 650 1 1 {name=l193 sig_type=std_logic lab=vdd}
N 1320 730 1320 750 {lab=p_ndrv}
C {devices/lab_pin.sym} 1320 750 3 1 {name=l194 sig_type=std_logic lab=p_ndrv}
N 1280 700 1260 700 {lab=p_n3}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l195 sig_type=std_logic lab=p_n3}
N 1320 700 1340 700 {lab=vdd}
C {devices/lab_pin.sym} 1340 700 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {20/40, as the PMOS drive} 1350 675 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 860 0 0 {name=M50
L=0.15
W=20
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1320 830 1320 810 {lab=p_ndrv}
C {devices/lab_pin.sym} 1320 810 1 1 {name=l197 sig_type=std_logic lab=p_ndrv}
N 1320 890 1320 910 {lab=vss}
C {devices/lab_pin.sym} 1320 910 3 1 {name=l198 sig_type=std_logic lab=vss}
N 1280 860 1260 860 {lab=p_n3}
C {devices/lab_pin.sym} 1260 860 0 0 {name=l199 sig_type=std_logic lab=p_n3}
N 1320 860 1340 860 {lab=vss}
C {devices/lab_pin.sym} 1340 860 0 1 {name=l200 sig_type=std_logic lab=vss}
T {side m: non-overlap generator and rail drivers} 0 1880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M51
L=0.15
W=2.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 1970 20 1950 {lab=vdd}
C {devices/lab_pin.sym} 20 1950 1 1 {name=l201 sig_type=std_logic lab=vdd}
N 20 2030 20 2050 {lab=m_pset}
C {devices/lab_pin.sym} 20 2050 3 1 {name=l202 sig_type=std_logic lab=m_pset}
N -20 2000 -40 2000 {lab=a3}
C {devices/lab_pin.sym} -40 2000 0 0 {name=l203 sig_type=std_logic lab=a3}
N 20 2000 40 2000 {lab=vdd}
C {devices/lab_pin.sym} 40 2000 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {NAND2 3/2.5: the PMOS drive rises at once
and falls with the delayed copy} 50 1975 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=M52
L=0.15
W=2.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 2130 20 2110 {lab=vdd}
C {devices/lab_pin.sym} 20 2110 1 1 {name=l205 sig_type=std_logic lab=vdd}
N 20 2190 20 2210 {lab=m_pset}
C {devices/lab_pin.sym} 20 2210 3 1 {name=l206 sig_type=std_logic lab=m_pset}
N -20 2160 -40 2160 {lab=m_late}
C {devices/lab_pin.sym} -40 2160 0 0 {name=l207 sig_type=std_logic lab=m_late}
N 20 2160 40 2160 {lab=vdd}
C {devices/lab_pin.sym} 40 2160 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=M53
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 2290 20 2270 {lab=m_pset}
C {devices/lab_pin.sym} 20 2270 1 1 {name=l209 sig_type=std_logic lab=m_pset}
N 20 2350 20 2370 {lab=m_px}
C {devices/lab_pin.sym} 20 2370 3 1 {name=l210 sig_type=std_logic lab=m_px}
N -20 2320 -40 2320 {lab=m_late}
C {devices/lab_pin.sym} -40 2320 0 0 {name=l211 sig_type=std_logic lab=m_late}
N 20 2320 40 2320 {lab=vss}
C {devices/lab_pin.sym} 40 2320 0 1 {name=l212 sig_type=std_logic lab=vss}
T {late input next to the output} 50 2295 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2480 0 0 {name=M54
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 2450 20 2430 {lab=m_px}
C {devices/lab_pin.sym} 20 2430 1 1 {name=l213 sig_type=std_logic lab=m_px}
N 20 2510 20 2530 {lab=vss}
C {devices/lab_pin.sym} 20 2530 3 1 {name=l214 sig_type=std_logic lab=vss}
N -20 2480 -40 2480 {lab=a3}
C {devices/lab_pin.sym} -40 2480 0 0 {name=l215 sig_type=std_logic lab=a3}
N 20 2480 40 2480 {lab=vss}
C {devices/lab_pin.sym} 40 2480 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=M55
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 2670 20 2650 {lab=vdd}
C {devices/lab_pin.sym} 20 2650 1 1 {name=l217 sig_type=std_logic lab=vdd}
N 20 2730 20 2750 {lab=m_py}
C {devices/lab_pin.sym} 20 2750 3 1 {name=l218 sig_type=std_logic lab=m_py}
N -20 2700 -40 2700 {lab=a3}
C {devices/lab_pin.sym} -40 2700 0 0 {name=l219 sig_type=std_logic lab=a3}
N 20 2700 40 2700 {lab=vdd}
C {devices/lab_pin.sym} 40 2700 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {NOR2 1.5/5: the NMOS drive falls at once
and rises with the delayed copy} 50 2675 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=M56
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 2830 20 2810 {lab=m_py}
C {devices/lab_pin.sym} 20 2810 1 1 {name=l221 sig_type=std_logic lab=m_py}
N 20 2890 20 2910 {lab=m_nset}
C {devices/lab_pin.sym} 20 2910 3 1 {name=l222 sig_type=std_logic lab=m_nset}
N -20 2860 -40 2860 {lab=m_late}
C {devices/lab_pin.sym} -40 2860 0 0 {name=l223 sig_type=std_logic lab=m_late}
N 20 2860 40 2860 {lab=vdd}
C {devices/lab_pin.sym} 40 2860 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {late input next to the output} 50 2835 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3020 0 0 {name=M57
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 2990 20 2970 {lab=m_nset}
C {devices/lab_pin.sym} 20 2970 1 1 {name=l225 sig_type=std_logic lab=m_nset}
N 20 3050 20 3070 {lab=vss}
C {devices/lab_pin.sym} 20 3070 3 1 {name=l226 sig_type=std_logic lab=vss}
N -20 3020 -40 3020 {lab=a3}
C {devices/lab_pin.sym} -40 3020 0 0 {name=l227 sig_type=std_logic lab=a3}
N 20 3020 40 3020 {lab=vss}
C {devices/lab_pin.sym} 40 3020 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3180 0 0 {name=M58
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 3150 20 3130 {lab=m_nset}
C {devices/lab_pin.sym} 20 3130 1 1 {name=l229 sig_type=std_logic lab=m_nset}
N 20 3210 20 3230 {lab=vss}
C {devices/lab_pin.sym} 20 3230 3 1 {name=l230 sig_type=std_logic lab=vss}
N -20 3180 -40 3180 {lab=m_late}
C {devices/lab_pin.sym} -40 3180 0 0 {name=l231 sig_type=std_logic lab=m_late}
N 20 3180 40 3180 {lab=vss}
C {devices/lab_pin.sym} 40 3180 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3400 0 0 {name=M59
L=0.15
W=2.6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 3370 420 3350 {lab=vdd}
C {devices/lab_pin.sym} 420 3350 1 1 {name=l233 sig_type=std_logic lab=vdd}
N 420 3430 420 3450 {lab=m_d1}
C {devices/lab_pin.sym} 420 3450 3 1 {name=l234 sig_type=std_logic lab=m_d1}
N 380 3400 360 3400 {lab=a3}
C {devices/lab_pin.sym} 360 3400 0 0 {name=l235 sig_type=std_logic lab=a3}
N 420 3400 440 3400 {lab=vdd}
C {devices/lab_pin.sym} 440 3400 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {1.3/2.6: delayed copy of the side's input.
Its delay sets the dead time on both edges,
so the dead time follows the gate delay} 450 3375 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3560 0 0 {name=M60
L=0.15
W=1.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 3530 420 3510 {lab=m_d1}
C {devices/lab_pin.sym} 420 3510 1 1 {name=l237 sig_type=std_logic lab=m_d1}
N 420 3590 420 3610 {lab=vss}
C {devices/lab_pin.sym} 420 3610 3 1 {name=l238 sig_type=std_logic lab=vss}
N 380 3560 360 3560 {lab=a3}
C {devices/lab_pin.sym} 360 3560 0 0 {name=l239 sig_type=std_logic lab=a3}
N 420 3560 440 3560 {lab=vss}
C {devices/lab_pin.sym} 440 3560 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 3400 0 0 {name=M61
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 720 3370 720 3350 {lab=vdd}
C {devices/lab_pin.sym} 720 3350 1 1 {name=l241 sig_type=std_logic lab=vdd}
N 720 3430 720 3450 {lab=m_late}
C {devices/lab_pin.sym} 720 3450 3 1 {name=l242 sig_type=std_logic lab=m_late}
N 680 3400 660 3400 {lab=m_d1}
C {devices/lab_pin.sym} 660 3400 0 0 {name=l243 sig_type=std_logic lab=m_d1}
N 720 3400 740 3400 {lab=vdd}
C {devices/lab_pin.sym} 740 3400 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {2/4 into the late inputs} 750 3375 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3560 0 0 {name=M62
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 720 3530 720 3510 {lab=m_late}
C {devices/lab_pin.sym} 720 3510 1 1 {name=l245 sig_type=std_logic lab=m_late}
N 720 3590 720 3610 {lab=vss}
C {devices/lab_pin.sym} 720 3610 3 1 {name=l246 sig_type=std_logic lab=vss}
N 680 3560 660 3560 {lab=m_d1}
C {devices/lab_pin.sym} 660 3560 0 0 {name=l247 sig_type=std_logic lab=m_d1}
N 720 3560 740 3560 {lab=vss}
C {devices/lab_pin.sym} 740 3560 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=M63
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 1970 420 1950 {lab=vdd}
C {devices/lab_pin.sym} 420 1950 1 1 {name=l249 sig_type=std_logic lab=vdd}
N 420 2030 420 2050 {lab=m_p1}
C {devices/lab_pin.sym} 420 2050 3 1 {name=l250 sig_type=std_logic lab=m_p1}
N 380 2000 360 2000 {lab=m_pset}
C {devices/lab_pin.sym} 360 2000 0 0 {name=l251 sig_type=std_logic lab=m_pset}
N 420 2000 440 2000 {lab=vdd}
C {devices/lab_pin.sym} 440 2000 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {1/2} 450 1975 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2160 0 0 {name=M64
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 2130 420 2110 {lab=m_p1}
C {devices/lab_pin.sym} 420 2110 1 1 {name=l253 sig_type=std_logic lab=m_p1}
N 420 2190 420 2210 {lab=vss}
C {devices/lab_pin.sym} 420 2210 3 1 {name=l254 sig_type=std_logic lab=vss}
N 380 2160 360 2160 {lab=m_pset}
C {devices/lab_pin.sym} 360 2160 0 0 {name=l255 sig_type=std_logic lab=m_pset}
N 420 2160 440 2160 {lab=vss}
C {devices/lab_pin.sym} 440 2160 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 2000 0 0 {name=M65
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 720 1970 720 1950 {lab=vdd}
C {devices/lab_pin.sym} 720 1950 1 1 {name=l257 sig_type=std_logic lab=vdd}
N 720 2030 720 2050 {lab=m_p2}
C {devices/lab_pin.sym} 720 2050 3 1 {name=l258 sig_type=std_logic lab=m_p2}
N 680 2000 660 2000 {lab=m_p1}
C {devices/lab_pin.sym} 660 2000 0 0 {name=l259 sig_type=std_logic lab=m_p1}
N 720 2000 740 2000 {lab=vdd}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {3/6} 750 1975 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2160 0 0 {name=M66
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 720 2130 720 2110 {lab=m_p2}
C {devices/lab_pin.sym} 720 2110 1 1 {name=l261 sig_type=std_logic lab=m_p2}
N 720 2190 720 2210 {lab=vss}
C {devices/lab_pin.sym} 720 2210 3 1 {name=l262 sig_type=std_logic lab=vss}
N 680 2160 660 2160 {lab=m_p1}
C {devices/lab_pin.sym} 660 2160 0 0 {name=l263 sig_type=std_logic lab=m_p1}
N 720 2160 740 2160 {lab=vss}
C {devices/lab_pin.sym} 740 2160 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=M67
L=0.15
W=16
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1020 1970 1020 1950 {lab=vdd}
C {devices/lab_pin.sym} 1020 1950 1 1 {name=l265 sig_type=std_logic lab=vdd}
N 1020 2030 1020 2050 {lab=m_p3}
C {devices/lab_pin.sym} 1020 2050 3 1 {name=l266 sig_type=std_logic lab=m_p3}
N 980 2000 960 2000 {lab=m_p2}
C {devices/lab_pin.sym} 960 2000 0 0 {name=l267 sig_type=std_logic lab=m_p2}
N 1020 2000 1040 2000 {lab=vdd}
C {devices/lab_pin.sym} 1040 2000 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {8/16} 1050 1975 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2160 0 0 {name=M68
L=0.15
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 2130 1020 2110 {lab=m_p3}
C {devices/lab_pin.sym} 1020 2110 1 1 {name=l269 sig_type=std_logic lab=m_p3}
N 1020 2190 1020 2210 {lab=vss}
C {devices/lab_pin.sym} 1020 2210 3 1 {name=l270 sig_type=std_logic lab=vss}
N 980 2160 960 2160 {lab=m_p2}
C {devices/lab_pin.sym} 960 2160 0 0 {name=l271 sig_type=std_logic lab=m_p2}
N 1020 2160 1040 2160 {lab=vss}
C {devices/lab_pin.sym} 1040 2160 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2000 0 0 {name=M69
L=0.15
W=40
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1320 1970 1320 1950 {lab=vdd}
C {devices/lab_pin.sym} 1320 1950 1 1 {name=l273 sig_type=std_logic lab=vdd}
N 1320 2030 1320 2050 {lab=m_pdrv}
C {devices/lab_pin.sym} 1320 2050 3 1 {name=l274 sig_type=std_logic lab=m_pdrv}
N 1280 2000 1260 2000 {lab=m_p3}
C {devices/lab_pin.sym} 1260 2000 0 0 {name=l275 sig_type=std_logic lab=m_p3}
N 1320 2000 1340 2000 {lab=vdd}
C {devices/lab_pin.sym} 1340 2000 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {20/40: about 320 fF of rail wire, 31 fixed
inverters and up to 31 compensation
MIMs, about 500 fF} 1350 1975 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2160 0 0 {name=M70
L=0.15
W=20
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1320 2130 1320 2110 {lab=m_pdrv}
C {devices/lab_pin.sym} 1320 2110 1 1 {name=l277 sig_type=std_logic lab=m_pdrv}
N 1320 2190 1320 2210 {lab=vss}
C {devices/lab_pin.sym} 1320 2210 3 1 {name=l278 sig_type=std_logic lab=vss}
N 1280 2160 1260 2160 {lab=m_p3}
C {devices/lab_pin.sym} 1260 2160 0 0 {name=l279 sig_type=std_logic lab=m_p3}
N 1320 2160 1340 2160 {lab=vss}
C {devices/lab_pin.sym} 1340 2160 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=M71
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 2670 420 2650 {lab=vdd}
C {devices/lab_pin.sym} 420 2650 1 1 {name=l281 sig_type=std_logic lab=vdd}
N 420 2730 420 2750 {lab=m_n1}
C {devices/lab_pin.sym} 420 2750 3 1 {name=l282 sig_type=std_logic lab=m_n1}
N 380 2700 360 2700 {lab=m_nset}
C {devices/lab_pin.sym} 360 2700 0 0 {name=l283 sig_type=std_logic lab=m_nset}
N 420 2700 440 2700 {lab=vdd}
C {devices/lab_pin.sym} 440 2700 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {1/2, as the PMOS chain: the weaker 0.52/1.05
that suited the schematic unit left the drawn
unit 4 ps of non-overlap at ff_cold} 450 2675 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2860 0 0 {name=M72
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 2830 420 2810 {lab=m_n1}
C {devices/lab_pin.sym} 420 2810 1 1 {name=l285 sig_type=std_logic lab=m_n1}
N 420 2890 420 2910 {lab=vss}
C {devices/lab_pin.sym} 420 2910 3 1 {name=l286 sig_type=std_logic lab=vss}
N 380 2860 360 2860 {lab=m_nset}
C {devices/lab_pin.sym} 360 2860 0 0 {name=l287 sig_type=std_logic lab=m_nset}
N 420 2860 440 2860 {lab=vss}
C {devices/lab_pin.sym} 440 2860 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 2700 0 0 {name=M73
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 720 2670 720 2650 {lab=vdd}
C {devices/lab_pin.sym} 720 2650 1 1 {name=l289 sig_type=std_logic lab=vdd}
N 720 2730 720 2750 {lab=m_n2}
C {devices/lab_pin.sym} 720 2750 3 1 {name=l290 sig_type=std_logic lab=m_n2}
N 680 2700 660 2700 {lab=m_n1}
C {devices/lab_pin.sym} 660 2700 0 0 {name=l291 sig_type=std_logic lab=m_n1}
N 720 2700 740 2700 {lab=vdd}
C {devices/lab_pin.sym} 740 2700 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {3/6} 750 2675 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2860 0 0 {name=M74
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 720 2830 720 2810 {lab=m_n2}
C {devices/lab_pin.sym} 720 2810 1 1 {name=l293 sig_type=std_logic lab=m_n2}
N 720 2890 720 2910 {lab=vss}
C {devices/lab_pin.sym} 720 2910 3 1 {name=l294 sig_type=std_logic lab=vss}
N 680 2860 660 2860 {lab=m_n1}
C {devices/lab_pin.sym} 660 2860 0 0 {name=l295 sig_type=std_logic lab=m_n1}
N 720 2860 740 2860 {lab=vss}
C {devices/lab_pin.sym} 740 2860 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2700 0 0 {name=M75
L=0.15
W=16
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1020 2670 1020 2650 {lab=vdd}
C {devices/lab_pin.sym} 1020 2650 1 1 {name=l297 sig_type=std_logic lab=vdd}
N 1020 2730 1020 2750 {lab=m_n3}
C {devices/lab_pin.sym} 1020 2750 3 1 {name=l298 sig_type=std_logic lab=m_n3}
N 980 2700 960 2700 {lab=m_n2}
C {devices/lab_pin.sym} 960 2700 0 0 {name=l299 sig_type=std_logic lab=m_n2}
N 1020 2700 1040 2700 {lab=vdd}
C {devices/lab_pin.sym} 1040 2700 0 1 {name=l300 sig_type=std_logic lab=vdd}
T {8/16} 1050 2675 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2860 0 0 {name=M76
L=0.15
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 2830 1020 2810 {lab=m_n3}
C {devices/lab_pin.sym} 1020 2810 1 1 {name=l301 sig_type=std_logic lab=m_n3}
N 1020 2890 1020 2910 {lab=vss}
C {devices/lab_pin.sym} 1020 2910 3 1 {name=l302 sig_type=std_logic lab=vss}
N 980 2860 960 2860 {lab=m_n2}
C {devices/lab_pin.sym} 960 2860 0 0 {name=l303 sig_type=std_logic lab=m_n2}
N 1020 2860 1040 2860 {lab=vss}
C {devices/lab_pin.sym} 1040 2860 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2700 0 0 {name=M77
L=0.15
W=40
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1320 2670 1320 2650 {lab=vdd}
C {devices/lab_pin.sym} 1320 2650 1 1 {name=l305 sig_type=std_logic lab=vdd}
N 1320 2730 1320 2750 {lab=m_ndrv}
C {devices/lab_pin.sym} 1320 2750 3 1 {name=l306 sig_type=std_logic lab=m_ndrv}
N 1280 2700 1260 2700 {lab=m_n3}
C {devices/lab_pin.sym} 1260 2700 0 0 {name=l307 sig_type=std_logic lab=m_n3}
N 1320 2700 1340 2700 {lab=vdd}
C {devices/lab_pin.sym} 1340 2700 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {20/40, as the PMOS drive} 1350 2675 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2860 0 0 {name=M78
L=0.15
W=20
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1320 2830 1320 2810 {lab=m_ndrv}
C {devices/lab_pin.sym} 1320 2810 1 1 {name=l309 sig_type=std_logic lab=m_ndrv}
N 1320 2890 1320 2910 {lab=vss}
C {devices/lab_pin.sym} 1320 2910 3 1 {name=l310 sig_type=std_logic lab=vss}
N 1280 2860 1260 2860 {lab=m_n3}
C {devices/lab_pin.sym} 1260 2860 0 0 {name=l311 sig_type=std_logic lab=m_n3}
N 1320 2860 1340 2860 {lab=vss}
C {devices/lab_pin.sym} 1340 2860 0 1 {name=l312 sig_type=std_logic lab=vss}
