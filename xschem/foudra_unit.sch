v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SCPA unit cell} -300 -700 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 -560 0 0 {name=p1 lab=p_drv}
C {devices/ipin.sym} -300 -520 0 0 {name=p2 lab=m_drv}
C {devices/ipin.sym} -300 -480 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -300 -440 0 0 {name=p4 lab=top_p}
C {devices/iopin.sym} -300 -400 0 0 {name=p5 lab=top_m}
C {devices/iopin.sym} -300 -360 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -320 0 0 {name=p7 lab=vss}
T {side p} 60 -670 0 0 0.4 0.4 {}
T {d = NAND2(drv, en)} 60 -610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=M1
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 120 -530 120 -550 {lab=vdd}
C {devices/lab_pin.sym} 120 -550 1 1 {name=l1 sig_type=std_logic lab=vdd}
N 120 -470 120 -450 {lab=p_d}
C {devices/lab_pin.sym} 120 -450 3 1 {name=l2 sig_type=std_logic lab=p_d}
N 80 -500 60 -500 {lab=p_drv}
C {devices/lab_pin.sym} 60 -500 0 0 {name=l3 sig_type=std_logic lab=p_drv}
N 120 -500 140 -500 {lab=vdd}
C {devices/lab_pin.sym} 140 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {rail input, d rise} 210 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -320 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 120 -350 120 -370 {lab=vdd}
C {devices/lab_pin.sym} 120 -370 1 1 {name=l5 sig_type=std_logic lab=vdd}
N 120 -290 120 -270 {lab=p_d}
C {devices/lab_pin.sym} 120 -270 3 1 {name=l6 sig_type=std_logic lab=p_d}
N 80 -320 60 -320 {lab=en}
C {devices/lab_pin.sym} 60 -320 0 0 {name=l7 sig_type=std_logic lab=en}
N 120 -320 140 -320 {lab=vdd}
C {devices/lab_pin.sym} 140 -320 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {en is static, minimum} 210 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -140 0 0 {name=M3
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -170 120 -190 {lab=p_d}
C {devices/lab_pin.sym} 120 -190 1 1 {name=l9 sig_type=std_logic lab=p_d}
N 120 -110 120 -90 {lab=p_x}
C {devices/lab_pin.sym} 120 -90 3 1 {name=l10 sig_type=std_logic lab=p_x}
N 80 -140 60 -140 {lab=en}
C {devices/lab_pin.sym} 60 -140 0 0 {name=l11 sig_type=std_logic lab=en}
N 120 -140 140 -140 {lab=vss}
C {devices/lab_pin.sym} 140 -140 0 1 {name=l12 sig_type=std_logic lab=vss}
T {en at the output: the rail device below
loads its rail alike whatever en is} 210 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=M4
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 10 120 -10 {lab=p_x}
C {devices/lab_pin.sym} 120 -10 1 1 {name=l13 sig_type=std_logic lab=p_x}
N 120 70 120 90 {lab=vss}
C {devices/lab_pin.sym} 120 90 3 1 {name=l14 sig_type=std_logic lab=vss}
N 80 40 60 40 {lab=p_drv}
C {devices/lab_pin.sym} 60 40 0 0 {name=l15 sig_type=std_logic lab=p_drv}
N 120 40 140 40 {lab=vss}
C {devices/lab_pin.sym} 140 40 0 1 {name=l16 sig_type=std_logic lab=vss}
T {rail input at vss, matches the en device} 210 30 0 0 0.25 0.25 {}
T {kp from d, held low while gn is high} 540 -610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -500 0 0 {name=M5
L=0.15
W=2.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 600 -530 600 -550 {lab=vdd}
C {devices/lab_pin.sym} 600 -550 1 1 {name=l17 sig_type=std_logic lab=vdd}
N 600 -470 600 -450 {lab=p_kp}
C {devices/lab_pin.sym} 600 -450 3 1 {name=l18 sig_type=std_logic lab=p_kp}
N 560 -500 540 -500 {lab=p_d}
C {devices/lab_pin.sym} 540 -500 0 0 {name=l19 sig_type=std_logic lab=p_d}
N 600 -500 620 -500 {lab=vdd}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {kp rise once gn lets go} 690 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -320 0 0 {name=M6
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 600 -350 600 -370 {lab=p_kp}
C {devices/lab_pin.sym} 600 -370 1 1 {name=l21 sig_type=std_logic lab=p_kp}
N 600 -290 600 -270 {lab=vss}
C {devices/lab_pin.sym} 600 -270 3 1 {name=l22 sig_type=std_logic lab=vss}
N 560 -320 540 -320 {lab=p_d}
C {devices/lab_pin.sym} 540 -320 0 0 {name=l23 sig_type=std_logic lab=p_d}
N 600 -320 620 -320 {lab=vss}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l24 sig_type=std_logic lab=vss}
T {sharp kp fall into the gp driver} 690 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -140 0 0 {name=M7
L=0.15
W=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 600 -170 600 -190 {lab=p_kp}
C {devices/lab_pin.sym} 600 -190 1 1 {name=l25 sig_type=std_logic lab=p_kp}
N 600 -110 600 -90 {lab=vss}
C {devices/lab_pin.sym} 600 -90 3 1 {name=l26 sig_type=std_logic lab=vss}
N 560 -140 540 -140 {lab=p_gn}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l27 sig_type=std_logic lab=p_gn}
N 600 -140 620 -140 {lab=vss}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l28 sig_type=std_logic lab=vss}
T {holds kp low until gn falls below threshold} 690 -150 0 0 0.25 0.25 {}
T {kn from d, held high while gp is low} 1020 -610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -500 0 0 {name=M8
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1080 -530 1080 -550 {lab=vdd}
C {devices/lab_pin.sym} 1080 -550 1 1 {name=l29 sig_type=std_logic lab=vdd}
N 1080 -470 1080 -450 {lab=p_kn}
C {devices/lab_pin.sym} 1080 -450 3 1 {name=l30 sig_type=std_logic lab=p_kn}
N 1040 -500 1020 -500 {lab=p_d}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l31 sig_type=std_logic lab=p_d}
N 1080 -500 1100 -500 {lab=vdd}
C {devices/lab_pin.sym} 1100 -500 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {kn rise, NMOS gate break} 1170 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -320 0 0 {name=M9
L=0.15
W=3.6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1080 -350 1080 -370 {lab=vdd}
C {devices/lab_pin.sym} 1080 -370 1 1 {name=l33 sig_type=std_logic lab=vdd}
N 1080 -290 1080 -270 {lab=p_kn}
C {devices/lab_pin.sym} 1080 -270 3 1 {name=l34 sig_type=std_logic lab=p_kn}
N 1040 -320 1020 -320 {lab=p_gp}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l35 sig_type=std_logic lab=p_gp}
N 1080 -320 1100 -320 {lab=vdd}
C {devices/lab_pin.sym} 1100 -320 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {holds kn high until gp rises past vdd - |vtp|} 1170 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -140 0 0 {name=M10
L=0.15
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1080 -170 1080 -190 {lab=p_kn}
C {devices/lab_pin.sym} 1080 -190 1 1 {name=l37 sig_type=std_logic lab=p_kn}
N 1080 -110 1080 -90 {lab=vss}
C {devices/lab_pin.sym} 1080 -90 3 1 {name=l38 sig_type=std_logic lab=vss}
N 1040 -140 1020 -140 {lab=p_d}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l39 sig_type=std_logic lab=p_d}
N 1080 -140 1100 -140 {lab=vss}
C {devices/lab_pin.sym} 1100 -140 0 1 {name=l40 sig_type=std_logic lab=vss}
T {kn fall once gp lets go} 1170 -150 0 0 0.25 0.25 {}
T {switch gate drivers} 1500 -610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -500 0 0 {name=M11
L=0.15
W=4.6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1560 -530 1560 -550 {lab=vdd}
C {devices/lab_pin.sym} 1560 -550 1 1 {name=l41 sig_type=std_logic lab=vdd}
N 1560 -470 1560 -450 {lab=p_gp}
C {devices/lab_pin.sym} 1560 -450 3 1 {name=l42 sig_type=std_logic lab=p_gp}
N 1520 -500 1500 -500 {lab=p_kp}
C {devices/lab_pin.sym} 1500 -500 0 0 {name=l43 sig_type=std_logic lab=p_kp}
N 1560 -500 1580 -500 {lab=vdd}
C {devices/lab_pin.sym} 1580 -500 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {PMOS gate rise, sharp break} 1650 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -320 0 0 {name=M12
L=0.15
W=2.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1560 -350 1560 -370 {lab=p_gp}
C {devices/lab_pin.sym} 1560 -370 1 1 {name=l45 sig_type=std_logic lab=p_gp}
N 1560 -290 1560 -270 {lab=vss}
C {devices/lab_pin.sym} 1560 -270 3 1 {name=l46 sig_type=std_logic lab=vss}
N 1520 -320 1500 -320 {lab=p_kp}
C {devices/lab_pin.sym} 1500 -320 0 0 {name=l47 sig_type=std_logic lab=p_kp}
N 1560 -320 1580 -320 {lab=vss}
C {devices/lab_pin.sym} 1580 -320 0 1 {name=l48 sig_type=std_logic lab=vss}
T {PMOS gate fall, make edge} 1650 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -140 0 0 {name=M13
L=0.15
W=2.6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1560 -170 1560 -190 {lab=vdd}
C {devices/lab_pin.sym} 1560 -190 1 1 {name=l49 sig_type=std_logic lab=vdd}
N 1560 -110 1560 -90 {lab=p_gn}
C {devices/lab_pin.sym} 1560 -90 3 1 {name=l50 sig_type=std_logic lab=p_gn}
N 1520 -140 1500 -140 {lab=p_kn}
C {devices/lab_pin.sym} 1500 -140 0 0 {name=l51 sig_type=std_logic lab=p_kn}
N 1560 -140 1580 -140 {lab=vdd}
C {devices/lab_pin.sym} 1580 -140 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {NMOS gate rise, make edge} 1650 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 40 0 0 {name=M14
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1560 10 1560 -10 {lab=p_gn}
C {devices/lab_pin.sym} 1560 -10 1 1 {name=l53 sig_type=std_logic lab=p_gn}
N 1560 70 1560 90 {lab=vss}
C {devices/lab_pin.sym} 1560 90 3 1 {name=l54 sig_type=std_logic lab=vss}
N 1520 40 1500 40 {lab=p_kn}
C {devices/lab_pin.sym} 1500 40 0 0 {name=l55 sig_type=std_logic lab=p_kn}
N 1560 40 1580 40 {lab=vss}
C {devices/lab_pin.sym} 1580 40 0 1 {name=l56 sig_type=std_logic lab=vss}
T {NMOS gate fall, break edge} 1650 30 0 0 0.25 0.25 {}
T {switches} 1980 -610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -500 0 0 {name=M15
L=0.15
W=16
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2040 -530 2040 -550 {lab=vdd}
C {devices/lab_pin.sym} 2040 -550 1 1 {name=l57 sig_type=std_logic lab=vdd}
N 2040 -470 2040 -450 {lab=p_bot}
C {devices/lab_pin.sym} 2040 -450 3 1 {name=l58 sig_type=std_logic lab=p_bot}
N 2000 -500 1980 -500 {lab=p_gp}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l59 sig_type=std_logic lab=p_gp}
N 2040 -500 2060 -500 {lab=vdd}
C {devices/lab_pin.sym} 2060 -500 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {9.2 ohm a side at ss} 2130 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -320 0 0 {name=M16
L=0.15
W=5.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2040 -350 2040 -370 {lab=p_bot}
C {devices/lab_pin.sym} 2040 -370 1 1 {name=l61 sig_type=std_logic lab=p_bot}
N 2040 -290 2040 -270 {lab=vss}
C {devices/lab_pin.sym} 2040 -270 3 1 {name=l62 sig_type=std_logic lab=vss}
N 2000 -320 1980 -320 {lab=p_gn}
C {devices/lab_pin.sym} 1980 -320 0 0 {name=l63 sig_type=std_logic lab=p_gn}
N 2040 -320 2060 -320 {lab=vss}
C {devices/lab_pin.sym} 2060 -320 0 1 {name=l64 sig_type=std_logic lab=vss}
T {7.3 ohm a side at ss_hot} 2130 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.95 L=5.95 MF=1 spiceprefix=X}
N 2020 -30 2020 -50 {lab=top_p}
C {devices/lab_pin.sym} 2020 -50 1 1 {name=l65 sig_type=std_logic lab=top_p}
N 2020 30 2020 50 {lab=p_bot}
C {devices/lab_pin.sym} 2020 50 3 1 {name=l66 sig_type=std_logic lab=p_bot}
T {76 fF, 2.4 pF a side} 2080 -10 0 0 0.25 0.25 {}
T {side m} 60 430 0 0 0.4 0.4 {}
T {d = NAND2(drv, en)} 60 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=M17
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 120 570 120 550 {lab=vdd}
C {devices/lab_pin.sym} 120 550 1 1 {name=l67 sig_type=std_logic lab=vdd}
N 120 630 120 650 {lab=m_d}
C {devices/lab_pin.sym} 120 650 3 1 {name=l68 sig_type=std_logic lab=m_d}
N 80 600 60 600 {lab=m_drv}
C {devices/lab_pin.sym} 60 600 0 0 {name=l69 sig_type=std_logic lab=m_drv}
N 120 600 140 600 {lab=vdd}
C {devices/lab_pin.sym} 140 600 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {rail input, d rise} 210 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 780 0 0 {name=M18
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 120 750 120 730 {lab=vdd}
C {devices/lab_pin.sym} 120 730 1 1 {name=l71 sig_type=std_logic lab=vdd}
N 120 810 120 830 {lab=m_d}
C {devices/lab_pin.sym} 120 830 3 1 {name=l72 sig_type=std_logic lab=m_d}
N 80 780 60 780 {lab=en}
C {devices/lab_pin.sym} 60 780 0 0 {name=l73 sig_type=std_logic lab=en}
N 120 780 140 780 {lab=vdd}
C {devices/lab_pin.sym} 140 780 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {en is static, minimum} 210 770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 960 0 0 {name=M19
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 930 120 910 {lab=m_d}
C {devices/lab_pin.sym} 120 910 1 1 {name=l75 sig_type=std_logic lab=m_d}
N 120 990 120 1010 {lab=m_x}
C {devices/lab_pin.sym} 120 1010 3 1 {name=l76 sig_type=std_logic lab=m_x}
N 80 960 60 960 {lab=en}
C {devices/lab_pin.sym} 60 960 0 0 {name=l77 sig_type=std_logic lab=en}
N 120 960 140 960 {lab=vss}
C {devices/lab_pin.sym} 140 960 0 1 {name=l78 sig_type=std_logic lab=vss}
T {en at the output: the rail device below
loads its rail alike whatever en is} 210 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=M20
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 1110 120 1090 {lab=m_x}
C {devices/lab_pin.sym} 120 1090 1 1 {name=l79 sig_type=std_logic lab=m_x}
N 120 1170 120 1190 {lab=vss}
C {devices/lab_pin.sym} 120 1190 3 1 {name=l80 sig_type=std_logic lab=vss}
N 80 1140 60 1140 {lab=m_drv}
C {devices/lab_pin.sym} 60 1140 0 0 {name=l81 sig_type=std_logic lab=m_drv}
N 120 1140 140 1140 {lab=vss}
C {devices/lab_pin.sym} 140 1140 0 1 {name=l82 sig_type=std_logic lab=vss}
T {rail input at vss, matches the en device} 210 1130 0 0 0.25 0.25 {}
T {kp from d, held low while gn is high} 540 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 600 0 0 {name=M21
L=0.15
W=2.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 600 570 600 550 {lab=vdd}
C {devices/lab_pin.sym} 600 550 1 1 {name=l83 sig_type=std_logic lab=vdd}
N 600 630 600 650 {lab=m_kp}
C {devices/lab_pin.sym} 600 650 3 1 {name=l84 sig_type=std_logic lab=m_kp}
N 560 600 540 600 {lab=m_d}
C {devices/lab_pin.sym} 540 600 0 0 {name=l85 sig_type=std_logic lab=m_d}
N 600 600 620 600 {lab=vdd}
C {devices/lab_pin.sym} 620 600 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {kp rise once gn lets go} 690 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 780 0 0 {name=M22
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 600 750 600 730 {lab=m_kp}
C {devices/lab_pin.sym} 600 730 1 1 {name=l87 sig_type=std_logic lab=m_kp}
N 600 810 600 830 {lab=vss}
C {devices/lab_pin.sym} 600 830 3 1 {name=l88 sig_type=std_logic lab=vss}
N 560 780 540 780 {lab=m_d}
C {devices/lab_pin.sym} 540 780 0 0 {name=l89 sig_type=std_logic lab=m_d}
N 600 780 620 780 {lab=vss}
C {devices/lab_pin.sym} 620 780 0 1 {name=l90 sig_type=std_logic lab=vss}
T {sharp kp fall into the gp driver} 690 770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 960 0 0 {name=M23
L=0.15
W=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 600 930 600 910 {lab=m_kp}
C {devices/lab_pin.sym} 600 910 1 1 {name=l91 sig_type=std_logic lab=m_kp}
N 600 990 600 1010 {lab=vss}
C {devices/lab_pin.sym} 600 1010 3 1 {name=l92 sig_type=std_logic lab=vss}
N 560 960 540 960 {lab=m_gn}
C {devices/lab_pin.sym} 540 960 0 0 {name=l93 sig_type=std_logic lab=m_gn}
N 600 960 620 960 {lab=vss}
C {devices/lab_pin.sym} 620 960 0 1 {name=l94 sig_type=std_logic lab=vss}
T {holds kp low until gn falls below threshold} 690 950 0 0 0.25 0.25 {}
T {kn from d, held high while gp is low} 1020 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 600 0 0 {name=M24
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1080 570 1080 550 {lab=vdd}
C {devices/lab_pin.sym} 1080 550 1 1 {name=l95 sig_type=std_logic lab=vdd}
N 1080 630 1080 650 {lab=m_kn}
C {devices/lab_pin.sym} 1080 650 3 1 {name=l96 sig_type=std_logic lab=m_kn}
N 1040 600 1020 600 {lab=m_d}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l97 sig_type=std_logic lab=m_d}
N 1080 600 1100 600 {lab=vdd}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {kn rise, NMOS gate break} 1170 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 780 0 0 {name=M25
L=0.15
W=3.6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1080 750 1080 730 {lab=vdd}
C {devices/lab_pin.sym} 1080 730 1 1 {name=l99 sig_type=std_logic lab=vdd}
N 1080 810 1080 830 {lab=m_kn}
C {devices/lab_pin.sym} 1080 830 3 1 {name=l100 sig_type=std_logic lab=m_kn}
N 1040 780 1020 780 {lab=m_gp}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l101 sig_type=std_logic lab=m_gp}
N 1080 780 1100 780 {lab=vdd}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {holds kn high until gp rises past vdd - |vtp|} 1170 770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 960 0 0 {name=M26
L=0.15
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1080 930 1080 910 {lab=m_kn}
C {devices/lab_pin.sym} 1080 910 1 1 {name=l103 sig_type=std_logic lab=m_kn}
N 1080 990 1080 1010 {lab=vss}
C {devices/lab_pin.sym} 1080 1010 3 1 {name=l104 sig_type=std_logic lab=vss}
N 1040 960 1020 960 {lab=m_d}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l105 sig_type=std_logic lab=m_d}
N 1080 960 1100 960 {lab=vss}
C {devices/lab_pin.sym} 1100 960 0 1 {name=l106 sig_type=std_logic lab=vss}
T {kn fall once gp lets go} 1170 950 0 0 0.25 0.25 {}
T {switch gate drivers} 1500 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 600 0 0 {name=M27
L=0.15
W=4.6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1560 570 1560 550 {lab=vdd}
C {devices/lab_pin.sym} 1560 550 1 1 {name=l107 sig_type=std_logic lab=vdd}
N 1560 630 1560 650 {lab=m_gp}
C {devices/lab_pin.sym} 1560 650 3 1 {name=l108 sig_type=std_logic lab=m_gp}
N 1520 600 1500 600 {lab=m_kp}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l109 sig_type=std_logic lab=m_kp}
N 1560 600 1580 600 {lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {PMOS gate rise, sharp break} 1650 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 780 0 0 {name=M28
L=0.15
W=2.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1560 750 1560 730 {lab=m_gp}
C {devices/lab_pin.sym} 1560 730 1 1 {name=l111 sig_type=std_logic lab=m_gp}
N 1560 810 1560 830 {lab=vss}
C {devices/lab_pin.sym} 1560 830 3 1 {name=l112 sig_type=std_logic lab=vss}
N 1520 780 1500 780 {lab=m_kp}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l113 sig_type=std_logic lab=m_kp}
N 1560 780 1580 780 {lab=vss}
C {devices/lab_pin.sym} 1580 780 0 1 {name=l114 sig_type=std_logic lab=vss}
T {PMOS gate fall, make edge} 1650 770 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 960 0 0 {name=M29
L=0.15
W=2.6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1560 930 1560 910 {lab=vdd}
C {devices/lab_pin.sym} 1560 910 1 1 {name=l115 sig_type=std_logic lab=vdd}
N 1560 990 1560 1010 {lab=m_gn}
C {devices/lab_pin.sym} 1560 1010 3 1 {name=l116 sig_type=std_logic lab=m_gn}
N 1520 960 1500 960 {lab=m_kn}
C {devices/lab_pin.sym} 1500 960 0 0 {name=l117 sig_type=std_logic lab=m_kn}
N 1560 960 1580 960 {lab=vdd}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {NMOS gate rise, make edge} 1650 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1140 0 0 {name=M30
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1560 1110 1560 1090 {lab=m_gn}
C {devices/lab_pin.sym} 1560 1090 1 1 {name=l119 sig_type=std_logic lab=m_gn}
N 1560 1170 1560 1190 {lab=vss}
C {devices/lab_pin.sym} 1560 1190 3 1 {name=l120 sig_type=std_logic lab=vss}
N 1520 1140 1500 1140 {lab=m_kn}
C {devices/lab_pin.sym} 1500 1140 0 0 {name=l121 sig_type=std_logic lab=m_kn}
N 1560 1140 1580 1140 {lab=vss}
C {devices/lab_pin.sym} 1580 1140 0 1 {name=l122 sig_type=std_logic lab=vss}
T {NMOS gate fall, break edge} 1650 1130 0 0 0.25 0.25 {}
T {switches} 1980 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 600 0 0 {name=M31
L=0.15
W=16
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2040 570 2040 550 {lab=vdd}
C {devices/lab_pin.sym} 2040 550 1 1 {name=l123 sig_type=std_logic lab=vdd}
N 2040 630 2040 650 {lab=m_bot}
C {devices/lab_pin.sym} 2040 650 3 1 {name=l124 sig_type=std_logic lab=m_bot}
N 2000 600 1980 600 {lab=m_gp}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l125 sig_type=std_logic lab=m_gp}
N 2040 600 2060 600 {lab=vdd}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {9.2 ohm a side at ss} 2130 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 780 0 0 {name=M32
L=0.15
W=5.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2040 750 2040 730 {lab=m_bot}
C {devices/lab_pin.sym} 2040 730 1 1 {name=l127 sig_type=std_logic lab=m_bot}
N 2040 810 2040 830 {lab=vss}
C {devices/lab_pin.sym} 2040 830 3 1 {name=l128 sig_type=std_logic lab=vss}
N 2000 780 1980 780 {lab=m_gn}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l129 sig_type=std_logic lab=m_gn}
N 2040 780 2060 780 {lab=vss}
C {devices/lab_pin.sym} 2060 780 0 1 {name=l130 sig_type=std_logic lab=vss}
T {7.3 ohm a side at ss_hot} 2130 770 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1100 0 0 {name=C2 model=cap_mim_m3_1 W=5.95 L=5.95 MF=1 spiceprefix=X}
N 2020 1070 2020 1050 {lab=top_m}
C {devices/lab_pin.sym} 2020 1050 1 1 {name=l131 sig_type=std_logic lab=top_m}
N 2020 1130 2020 1150 {lab=m_bot}
C {devices/lab_pin.sym} 2020 1150 3 1 {name=l132 sig_type=std_logic lab=m_bot}
T {76 fF, 2.4 pF a side} 2080 1090 0 0 0.25 0.25 {}
