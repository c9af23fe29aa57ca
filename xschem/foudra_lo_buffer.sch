v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer} -300 -900 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 -760 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -720 0 0 {name=p2 lab=p_drv}
C {devices/opin.sym} -300 -680 0 0 {name=p3 lab=m_drv}
C {devices/iopin.sym} -300 -640 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -600 0 0 {name=p5 lab=vss}
T {phase split} 0 -820 0 0 0.4 0.4 {}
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
T {1.5/3} 50 -725 0 0 0.25 0.25 {}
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
W=2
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
T {1/2: true path, slower than the pass gate
by the split's mean skew} 350 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -540 0 0 {name=M4
L=0.15
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=M5
L=0.15
W=1.4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -410 320 -430 {lab=b1}
C {devices/lab_pin.sym} 320 -430 1 1 {name=l17 sig_type=std_logic lab=b1}
N 320 -350 320 -330 {lab=n0}
C {devices/lab_pin.sym} 320 -330 3 1 {name=l18 sig_type=std_logic lab=n0}
N 280 -380 260 -380 {lab=vdd}
C {devices/lab_pin.sym} 260 -380 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 320 -380 340 -380 {lab=vss}
C {devices/lab_pin.sym} 340 -380 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1.4/3.6 always-on pass gate: the complement
path without an inversion} 350 -405 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -220 0 0 {name=M6
L=0.15
W=3.6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 -250 320 -270 {lab=n0}
C {devices/lab_pin.sym} 320 -270 1 1 {name=l21 sig_type=std_logic lab=n0}
N 320 -190 320 -170 {lab=b1}
C {devices/lab_pin.sym} 320 -170 3 1 {name=l22 sig_type=std_logic lab=b1}
N 280 -220 260 -220 {lab=vss}
C {devices/lab_pin.sym} 260 -220 0 0 {name=l23 sig_type=std_logic lab=vss}
N 320 -220 340 -220 {lab=vdd}
C {devices/lab_pin.sym} 340 -220 0 1 {name=l24 sig_type=std_logic lab=vdd}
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
T {2/4} 850 -725 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -380 0 0 {name=M9
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 -410 820 -430 {lab=vdd}
C {devices/lab_pin.sym} 820 -430 1 1 {name=l33 sig_type=std_logic lab=vdd}
N 820 -350 820 -330 {lab=b2}
C {devices/lab_pin.sym} 820 -330 3 1 {name=l34 sig_type=std_logic lab=b2}
N 780 -380 760 -380 {lab=b1}
C {devices/lab_pin.sym} 760 -380 0 0 {name=l35 sig_type=std_logic lab=b1}
N 820 -380 840 -380 {lab=vdd}
C {devices/lab_pin.sym} 840 -380 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2/4} 850 -405 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -220 0 0 {name=M10
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 820 -250 820 -270 {lab=b2}
C {devices/lab_pin.sym} 820 -270 1 1 {name=l37 sig_type=std_logic lab=b2}
N 820 -190 820 -170 {lab=vss}
C {devices/lab_pin.sym} 820 -170 3 1 {name=l38 sig_type=std_logic lab=vss}
N 780 -220 760 -220 {lab=b1}
C {devices/lab_pin.sym} 760 -220 0 0 {name=l39 sig_type=std_logic lab=b1}
N 820 -220 840 -220 {lab=vss}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l40 sig_type=std_logic lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 -380 0 0 {name=M13
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1120 -410 1120 -430 {lab=vdd}
C {devices/lab_pin.sym} 1120 -430 1 1 {name=l49 sig_type=std_logic lab=vdd}
N 1120 -350 1120 -330 {lab=a2}
C {devices/lab_pin.sym} 1120 -330 3 1 {name=l50 sig_type=std_logic lab=a2}
N 1080 -380 1060 -380 {lab=b2}
C {devices/lab_pin.sym} 1060 -380 0 0 {name=l51 sig_type=std_logic lab=b2}
N 1120 -380 1140 -380 {lab=vdd}
C {devices/lab_pin.sym} 1140 -380 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -220 0 0 {name=M14
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1120 -250 1120 -270 {lab=a2}
C {devices/lab_pin.sym} 1120 -270 1 1 {name=l53 sig_type=std_logic lab=a2}
N 1120 -190 1120 -170 {lab=vss}
C {devices/lab_pin.sym} 1120 -170 3 1 {name=l54 sig_type=std_logic lab=vss}
N 1080 -220 1060 -220 {lab=b2}
C {devices/lab_pin.sym} 1060 -220 0 0 {name=l55 sig_type=std_logic lab=b2}
N 1120 -220 1140 -220 {lab=vss}
C {devices/lab_pin.sym} 1140 -220 0 1 {name=l56 sig_type=std_logic lab=vss}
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
T {4/10: end of the phase split} 1550 -725 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -380 0 0 {name=M17
L=0.15
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1520 -410 1520 -430 {lab=vdd}
C {devices/lab_pin.sym} 1520 -430 1 1 {name=l65 sig_type=std_logic lab=vdd}
N 1520 -350 1520 -330 {lab=b3}
C {devices/lab_pin.sym} 1520 -330 3 1 {name=l66 sig_type=std_logic lab=b3}
N 1480 -380 1460 -380 {lab=b2}
C {devices/lab_pin.sym} 1460 -380 0 0 {name=l67 sig_type=std_logic lab=b2}
N 1520 -380 1540 -380 {lab=vdd}
C {devices/lab_pin.sym} 1540 -380 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {4/10} 1550 -405 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -220 0 0 {name=M18
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -250 1520 -270 {lab=b3}
C {devices/lab_pin.sym} 1520 -270 1 1 {name=l69 sig_type=std_logic lab=b3}
N 1520 -190 1520 -170 {lab=vss}
C {devices/lab_pin.sym} 1520 -170 3 1 {name=l70 sig_type=std_logic lab=vss}
N 1480 -220 1460 -220 {lab=b2}
C {devices/lab_pin.sym} 1460 -220 0 0 {name=l71 sig_type=std_logic lab=b2}
N 1520 -220 1540 -220 {lab=vss}
C {devices/lab_pin.sym} 1540 -220 0 1 {name=l72 sig_type=std_logic lab=vss}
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
T {2/5} 1850 -725 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -380 0 0 {name=M21
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 -410 1820 -430 {lab=vdd}
C {devices/lab_pin.sym} 1820 -430 1 1 {name=l81 sig_type=std_logic lab=vdd}
N 1820 -350 1820 -330 {lab=a3}
C {devices/lab_pin.sym} 1820 -330 3 1 {name=l82 sig_type=std_logic lab=a3}
N 1780 -380 1760 -380 {lab=b3}
C {devices/lab_pin.sym} 1760 -380 0 0 {name=l83 sig_type=std_logic lab=b3}
N 1820 -380 1840 -380 {lab=vdd}
C {devices/lab_pin.sym} 1840 -380 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -220 0 0 {name=M22
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 -250 1820 -270 {lab=a3}
C {devices/lab_pin.sym} 1820 -270 1 1 {name=l85 sig_type=std_logic lab=a3}
N 1820 -190 1820 -170 {lab=vss}
C {devices/lab_pin.sym} 1820 -170 3 1 {name=l86 sig_type=std_logic lab=vss}
N 1780 -220 1760 -220 {lab=b3}
C {devices/lab_pin.sym} 1760 -220 0 0 {name=l87 sig_type=std_logic lab=b3}
N 1820 -220 1840 -220 {lab=vss}
C {devices/lab_pin.sym} 1840 -220 0 1 {name=l88 sig_type=std_logic lab=vss}
T {side p taper} 0 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M23
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 70 20 50 {lab=vdd}
C {devices/lab_pin.sym} 20 50 1 1 {name=l89 sig_type=std_logic lab=vdd}
N 20 130 20 150 {lab=p1}
C {devices/lab_pin.sym} 20 150 3 1 {name=l90 sig_type=std_logic lab=p1}
N -20 100 -40 100 {lab=a3}
C {devices/lab_pin.sym} -40 100 0 0 {name=l91 sig_type=std_logic lab=a3}
N 20 100 40 100 {lab=vdd}
C {devices/lab_pin.sym} 40 100 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {1.2/3: a light load keeps the split's
edges fast, so their skew moves
little with the PMOS to NMOS ratio} 50 75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M24
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 230 20 210 {lab=p1}
C {devices/lab_pin.sym} 20 210 1 1 {name=l93 sig_type=std_logic lab=p1}
N 20 290 20 310 {lab=vss}
C {devices/lab_pin.sym} 20 310 3 1 {name=l94 sig_type=std_logic lab=vss}
N -20 260 -40 260 {lab=a3}
C {devices/lab_pin.sym} -40 260 0 0 {name=l95 sig_type=std_logic lab=a3}
N 20 260 40 260 {lab=vss}
C {devices/lab_pin.sym} 40 260 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M25
L=0.15
W=15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 70 420 50 {lab=vdd}
C {devices/lab_pin.sym} 420 50 1 1 {name=l97 sig_type=std_logic lab=vdd}
N 420 130 420 150 {lab=p2}
C {devices/lab_pin.sym} 420 150 3 1 {name=l98 sig_type=std_logic lab=p2}
N 380 100 360 100 {lab=p1}
C {devices/lab_pin.sym} 360 100 0 0 {name=l99 sig_type=std_logic lab=p1}
N 420 100 440 100 {lab=vdd}
C {devices/lab_pin.sym} 440 100 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {6/15} 450 75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=M26
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 230 420 210 {lab=p2}
C {devices/lab_pin.sym} 420 210 1 1 {name=l101 sig_type=std_logic lab=p2}
N 420 290 420 310 {lab=vss}
C {devices/lab_pin.sym} 420 310 3 1 {name=l102 sig_type=std_logic lab=vss}
N 380 260 360 260 {lab=p1}
C {devices/lab_pin.sym} 360 260 0 0 {name=l103 sig_type=std_logic lab=p1}
N 420 260 440 260 {lab=vss}
C {devices/lab_pin.sym} 440 260 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M27
L=0.15
W=64
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 70 820 50 {lab=vdd}
C {devices/lab_pin.sym} 820 50 1 1 {name=l105 sig_type=std_logic lab=vdd}
N 820 130 820 150 {lab=p_drv}
C {devices/lab_pin.sym} 820 150 3 1 {name=l106 sig_type=std_logic lab=p_drv}
N 780 100 760 100 {lab=p2}
C {devices/lab_pin.sym} 760 100 0 0 {name=l107 sig_type=std_logic lab=p2}
N 820 100 840 100 {lab=vdd}
C {devices/lab_pin.sym} 840 100 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {26/64: fan-out 4 to about 150 fF of rail
wire and 31 enable-gate inputs} 850 75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=M28
L=0.15
W=26
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 820 230 820 210 {lab=p_drv}
C {devices/lab_pin.sym} 820 210 1 1 {name=l109 sig_type=std_logic lab=p_drv}
N 820 290 820 310 {lab=vss}
C {devices/lab_pin.sym} 820 310 3 1 {name=l110 sig_type=std_logic lab=vss}
N 780 260 760 260 {lab=p2}
C {devices/lab_pin.sym} 760 260 0 0 {name=l111 sig_type=std_logic lab=p2}
N 820 260 840 260 {lab=vss}
C {devices/lab_pin.sym} 840 260 0 1 {name=l112 sig_type=std_logic lab=vss}
T {side m taper} 0 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M29
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 570 20 550 {lab=vdd}
C {devices/lab_pin.sym} 20 550 1 1 {name=l113 sig_type=std_logic lab=vdd}
N 20 630 20 650 {lab=m1}
C {devices/lab_pin.sym} 20 650 3 1 {name=l114 sig_type=std_logic lab=m1}
N -20 600 -40 600 {lab=b3}
C {devices/lab_pin.sym} -40 600 0 0 {name=l115 sig_type=std_logic lab=b3}
N 20 600 40 600 {lab=vdd}
C {devices/lab_pin.sym} 40 600 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {1.2/3} 50 575 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=M30
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 730 20 710 {lab=m1}
C {devices/lab_pin.sym} 20 710 1 1 {name=l117 sig_type=std_logic lab=m1}
N 20 790 20 810 {lab=vss}
C {devices/lab_pin.sym} 20 810 3 1 {name=l118 sig_type=std_logic lab=vss}
N -20 760 -40 760 {lab=b3}
C {devices/lab_pin.sym} -40 760 0 0 {name=l119 sig_type=std_logic lab=b3}
N 20 760 40 760 {lab=vss}
C {devices/lab_pin.sym} 40 760 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M31
L=0.15
W=15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 570 420 550 {lab=vdd}
C {devices/lab_pin.sym} 420 550 1 1 {name=l121 sig_type=std_logic lab=vdd}
N 420 630 420 650 {lab=m2}
C {devices/lab_pin.sym} 420 650 3 1 {name=l122 sig_type=std_logic lab=m2}
N 380 600 360 600 {lab=m1}
C {devices/lab_pin.sym} 360 600 0 0 {name=l123 sig_type=std_logic lab=m1}
N 420 600 440 600 {lab=vdd}
C {devices/lab_pin.sym} 440 600 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {6/15} 450 575 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=M32
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 730 420 710 {lab=m2}
C {devices/lab_pin.sym} 420 710 1 1 {name=l125 sig_type=std_logic lab=m2}
N 420 790 420 810 {lab=vss}
C {devices/lab_pin.sym} 420 810 3 1 {name=l126 sig_type=std_logic lab=vss}
N 380 760 360 760 {lab=m1}
C {devices/lab_pin.sym} 360 760 0 0 {name=l127 sig_type=std_logic lab=m1}
N 420 760 440 760 {lab=vss}
C {devices/lab_pin.sym} 440 760 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M33
L=0.15
W=64
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 570 820 550 {lab=vdd}
C {devices/lab_pin.sym} 820 550 1 1 {name=l129 sig_type=std_logic lab=vdd}
N 820 630 820 650 {lab=m_drv}
C {devices/lab_pin.sym} 820 650 3 1 {name=l130 sig_type=std_logic lab=m_drv}
N 780 600 760 600 {lab=m2}
C {devices/lab_pin.sym} 760 600 0 0 {name=l131 sig_type=std_logic lab=m2}
N 820 600 840 600 {lab=vdd}
C {devices/lab_pin.sym} 840 600 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {26/64, as side p} 850 575 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 760 0 0 {name=M34
L=0.15
W=26
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 820 730 820 710 {lab=m_drv}
C {devices/lab_pin.sym} 820 710 1 1 {name=l133 sig_type=std_logic lab=m_drv}
N 820 790 820 810 {lab=vss}
C {devices/lab_pin.sym} 820 810 3 1 {name=l134 sig_type=std_logic lab=vss}
N 780 760 760 760 {lab=m2}
C {devices/lab_pin.sym} 760 760 0 0 {name=l135 sig_type=std_logic lab=m2}
N 820 760 840 760 {lab=vss}
C {devices/lab_pin.sym} 840 760 0 1 {name=l136 sig_type=std_logic lab=vss}
