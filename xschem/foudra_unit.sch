v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SCPA unit cell} -300 -700 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 -560 0 0 {name=p1 lab=p_pdrv}
C {devices/ipin.sym} -300 -520 0 0 {name=p2 lab=p_ndrv}
C {devices/ipin.sym} -300 -480 0 0 {name=p3 lab=m_pdrv}
C {devices/ipin.sym} -300 -440 0 0 {name=p4 lab=m_ndrv}
C {devices/ipin.sym} -300 -400 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -300 -360 0 0 {name=p6 lab=top_p}
C {devices/iopin.sym} -300 -320 0 0 {name=p7 lab=top_m}
C {devices/iopin.sym} -300 -280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p9 lab=vss}
T {side p} -40 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -500 0 0 {name=M1
L=0.15
W=1.2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 80 -530 80 -550 {lab=vdd}
C {devices/lab_pin.sym} 80 -550 1 1 {name=l1 sig_type=std_logic lab=vdd}
N 80 -470 80 -450 {lab=p_pa}
C {devices/lab_pin.sym} 80 -450 3 1 {name=l2 sig_type=std_logic lab=p_pa}
N 40 -500 20 -500 {lab=p_pdrv}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l3 sig_type=std_logic lab=p_pdrv}
N 80 -500 100 -500 {lab=vdd}
C {devices/lab_pin.sym} 100 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {fixed inverter: the PMOS drive rail sees
the same load whatever en is} 110 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -340 0 0 {name=M2
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 -370 80 -390 {lab=p_pa}
C {devices/lab_pin.sym} 80 -390 1 1 {name=l5 sig_type=std_logic lab=p_pa}
N 80 -310 80 -290 {lab=vss}
C {devices/lab_pin.sym} 80 -290 3 1 {name=l6 sig_type=std_logic lab=vss}
N 40 -340 20 -340 {lab=p_pdrv}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l7 sig_type=std_logic lab=p_pdrv}
N 80 -340 100 -340 {lab=vss}
C {devices/lab_pin.sym} 100 -340 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 60 0 0 0 {name=M3
L=0.15
W=1.1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 80 -30 80 -50 {lab=vdd}
C {devices/lab_pin.sym} 80 -50 1 1 {name=l9 sig_type=std_logic lab=vdd}
N 80 30 80 50 {lab=p_na}
C {devices/lab_pin.sym} 80 50 3 1 {name=l10 sig_type=std_logic lab=p_na}
N 40 0 20 0 {lab=p_ndrv}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=p_ndrv}
N 80 0 100 0 {lab=vdd}
C {devices/lab_pin.sym} 100 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {fixed inverter on the NMOS drive rail,
sized for the NAND2 below} 110 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 160 0 0 {name=M4
L=0.15
W=0.55
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 130 80 110 {lab=p_na}
C {devices/lab_pin.sym} 80 110 1 1 {name=l13 sig_type=std_logic lab=p_na}
N 80 190 80 210 {lab=vss}
C {devices/lab_pin.sym} 80 210 3 1 {name=l14 sig_type=std_logic lab=vss}
N 40 160 20 160 {lab=p_ndrv}
C {devices/lab_pin.sym} 20 160 0 0 {name=l15 sig_type=std_logic lab=p_ndrv}
N 80 160 100 160 {lab=vss}
C {devices/lab_pin.sym} 100 160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M5
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 -530 420 -550 {lab=vdd}
C {devices/lab_pin.sym} 420 -550 1 1 {name=l17 sig_type=std_logic lab=vdd}
N 420 -470 420 -450 {lab=p_pg}
C {devices/lab_pin.sym} 420 -450 3 1 {name=l18 sig_type=std_logic lab=p_pg}
N 380 -500 360 -500 {lab=p_pa}
C {devices/lab_pin.sym} 360 -500 0 0 {name=l19 sig_type=std_logic lab=p_pa}
N 420 -500 440 -500 {lab=vdd}
C {devices/lab_pin.sym} 440 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -500 0 0 {name=M6
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 580 -530 580 -550 {lab=vdd}
C {devices/lab_pin.sym} 580 -550 1 1 {name=l21 sig_type=std_logic lab=vdd}
N 580 -470 580 -450 {lab=p_pg}
C {devices/lab_pin.sym} 580 -450 3 1 {name=l22 sig_type=std_logic lab=p_pg}
N 540 -500 520 -500 {lab=en}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l23 sig_type=std_logic lab=en}
N 580 -500 600 -500 {lab=vdd}
C {devices/lab_pin.sym} 600 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {NAND2 5/3: drives the 16 um PMOS gate
with about 35 ps edges} 610 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=M7
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 -370 420 -390 {lab=p_pg}
C {devices/lab_pin.sym} 420 -390 1 1 {name=l25 sig_type=std_logic lab=p_pg}
N 420 -310 420 -290 {lab=p_px}
C {devices/lab_pin.sym} 420 -290 3 1 {name=l26 sig_type=std_logic lab=p_px}
N 380 -340 360 -340 {lab=p_pa}
C {devices/lab_pin.sym} 360 -340 0 0 {name=l27 sig_type=std_logic lab=p_pa}
N 420 -340 440 -340 {lab=vss}
C {devices/lab_pin.sym} 440 -340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M8
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 -230 420 -250 {lab=p_px}
C {devices/lab_pin.sym} 420 -250 1 1 {name=l29 sig_type=std_logic lab=p_px}
N 420 -170 420 -150 {lab=vss}
C {devices/lab_pin.sym} 420 -150 3 1 {name=l30 sig_type=std_logic lab=vss}
N 380 -200 360 -200 {lab=en}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l31 sig_type=std_logic lab=en}
N 420 -200 440 -200 {lab=vss}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {en next to the rail, the LO
input next to the output} 450 -225 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M9
L=0.15
W=2.2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 -30 420 -50 {lab=vdd}
C {devices/lab_pin.sym} 420 -50 1 1 {name=l33 sig_type=std_logic lab=vdd}
N 420 30 420 50 {lab=p_ng}
C {devices/lab_pin.sym} 420 50 3 1 {name=l34 sig_type=std_logic lab=p_ng}
N 380 0 360 0 {lab=p_na}
C {devices/lab_pin.sym} 360 0 0 0 {name=l35 sig_type=std_logic lab=p_na}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M10
L=0.15
W=2.2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 580 -30 580 -50 {lab=vdd}
C {devices/lab_pin.sym} 580 -50 1 1 {name=l37 sig_type=std_logic lab=vdd}
N 580 30 580 50 {lab=p_ng}
C {devices/lab_pin.sym} 580 50 3 1 {name=l38 sig_type=std_logic lab=p_ng}
N 540 0 520 0 {lab=en}
C {devices/lab_pin.sym} 520 0 0 0 {name=l39 sig_type=std_logic lab=en}
N 580 0 600 0 {lab=vdd}
C {devices/lab_pin.sym} 600 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {NAND2 2.2/1.8: drives the 5.3 um NMOS gate and its
local wiring within about 40 ps; en low holds the NMOS on} 610 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M11
L=0.15
W=1.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 130 420 110 {lab=p_ng}
C {devices/lab_pin.sym} 420 110 1 1 {name=l41 sig_type=std_logic lab=p_ng}
N 420 190 420 210 {lab=p_nx}
C {devices/lab_pin.sym} 420 210 3 1 {name=l42 sig_type=std_logic lab=p_nx}
N 380 160 360 160 {lab=p_na}
C {devices/lab_pin.sym} 360 160 0 0 {name=l43 sig_type=std_logic lab=p_na}
N 420 160 440 160 {lab=vss}
C {devices/lab_pin.sym} 440 160 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M12
L=0.15
W=1.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 270 420 250 {lab=p_nx}
C {devices/lab_pin.sym} 420 250 1 1 {name=l45 sig_type=std_logic lab=p_nx}
N 420 330 420 350 {lab=vss}
C {devices/lab_pin.sym} 420 350 3 1 {name=l46 sig_type=std_logic lab=vss}
N 380 300 360 300 {lab=en}
C {devices/lab_pin.sym} 360 300 0 0 {name=l47 sig_type=std_logic lab=en}
N 420 300 440 300 {lab=vss}
C {devices/lab_pin.sym} 440 300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M13
L=0.15
W=16
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 -330 920 -350 {lab=vdd}
C {devices/lab_pin.sym} 920 -350 1 1 {name=l49 sig_type=std_logic lab=vdd}
N 920 -270 920 -250 {lab=p_bot}
C {devices/lab_pin.sym} 920 -250 3 1 {name=l50 sig_type=std_logic lab=p_bot}
N 880 -300 860 -300 {lab=p_pg}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l51 sig_type=std_logic lab=p_pg}
N 920 -300 940 -300 {lab=vdd}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {16 um in 4 fingers: 31 units give about 6 ohm,
sized for 13 dBm at ss_hot} 950 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M14
L=0.15
W=5.3
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -130 920 -150 {lab=p_bot}
C {devices/lab_pin.sym} 920 -150 1 1 {name=l53 sig_type=std_logic lab=p_bot}
N 920 -70 920 -50 {lab=vss}
C {devices/lab_pin.sym} 920 -50 3 1 {name=l54 sig_type=std_logic lab=vss}
N 880 -100 860 -100 {lab=p_ng}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l55 sig_type=std_logic lab=p_ng}
N 920 -100 940 -100 {lab=vss}
C {devices/lab_pin.sym} 940 -100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {5.3 um in 2 fingers: about 6 ohm with 31 units} 950 -125 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 150 0 0 {name=C1 model=cap_mim_m3_1 W=5.95 L=5.95 MF=1 spiceprefix=X}
N 1000 120 1000 100 {lab=top_p}
C {devices/lab_pin.sym} 1000 100 1 1 {name=l57 sig_type=std_logic lab=top_p}
N 1000 180 1000 200 {lab=p_bot}
C {devices/lab_pin.sym} 1000 200 3 1 {name=l58 sig_type=std_logic lab=p_bot}
T {76 fF: 31 units make 2.4 pF a side, which with
the other array's side tunes out the 26 nH primary.
A small unit keeps the switch RC short, which
sets the AM-PM at low codes} 1040 125 0 0 0.25 0.25 {}
T {side m} 1360 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -500 0 0 {name=M15
L=0.15
W=1.2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1480 -530 1480 -550 {lab=vdd}
C {devices/lab_pin.sym} 1480 -550 1 1 {name=l59 sig_type=std_logic lab=vdd}
N 1480 -470 1480 -450 {lab=m_pa}
C {devices/lab_pin.sym} 1480 -450 3 1 {name=l60 sig_type=std_logic lab=m_pa}
N 1440 -500 1420 -500 {lab=m_pdrv}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l61 sig_type=std_logic lab=m_pdrv}
N 1480 -500 1500 -500 {lab=vdd}
C {devices/lab_pin.sym} 1500 -500 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {fixed inverter: the PMOS drive rail sees
the same load whatever en is} 1510 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -340 0 0 {name=M16
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1480 -370 1480 -390 {lab=m_pa}
C {devices/lab_pin.sym} 1480 -390 1 1 {name=l63 sig_type=std_logic lab=m_pa}
N 1480 -310 1480 -290 {lab=vss}
C {devices/lab_pin.sym} 1480 -290 3 1 {name=l64 sig_type=std_logic lab=vss}
N 1440 -340 1420 -340 {lab=m_pdrv}
C {devices/lab_pin.sym} 1420 -340 0 0 {name=l65 sig_type=std_logic lab=m_pdrv}
N 1480 -340 1500 -340 {lab=vss}
C {devices/lab_pin.sym} 1500 -340 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=M17
L=0.15
W=1.1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1480 -30 1480 -50 {lab=vdd}
C {devices/lab_pin.sym} 1480 -50 1 1 {name=l67 sig_type=std_logic lab=vdd}
N 1480 30 1480 50 {lab=m_na}
C {devices/lab_pin.sym} 1480 50 3 1 {name=l68 sig_type=std_logic lab=m_na}
N 1440 0 1420 0 {lab=m_ndrv}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l69 sig_type=std_logic lab=m_ndrv}
N 1480 0 1500 0 {lab=vdd}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {fixed inverter on the NMOS drive rail,
sized for the NAND2 below} 1510 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 160 0 0 {name=M18
L=0.15
W=0.55
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1480 130 1480 110 {lab=m_na}
C {devices/lab_pin.sym} 1480 110 1 1 {name=l71 sig_type=std_logic lab=m_na}
N 1480 190 1480 210 {lab=vss}
C {devices/lab_pin.sym} 1480 210 3 1 {name=l72 sig_type=std_logic lab=vss}
N 1440 160 1420 160 {lab=m_ndrv}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l73 sig_type=std_logic lab=m_ndrv}
N 1480 160 1500 160 {lab=vss}
C {devices/lab_pin.sym} 1500 160 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=M19
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 -530 1820 -550 {lab=vdd}
C {devices/lab_pin.sym} 1820 -550 1 1 {name=l75 sig_type=std_logic lab=vdd}
N 1820 -470 1820 -450 {lab=m_pg}
C {devices/lab_pin.sym} 1820 -450 3 1 {name=l76 sig_type=std_logic lab=m_pg}
N 1780 -500 1760 -500 {lab=m_pa}
C {devices/lab_pin.sym} 1760 -500 0 0 {name=l77 sig_type=std_logic lab=m_pa}
N 1820 -500 1840 -500 {lab=vdd}
C {devices/lab_pin.sym} 1840 -500 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -500 0 0 {name=M20
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1980 -530 1980 -550 {lab=vdd}
C {devices/lab_pin.sym} 1980 -550 1 1 {name=l79 sig_type=std_logic lab=vdd}
N 1980 -470 1980 -450 {lab=m_pg}
C {devices/lab_pin.sym} 1980 -450 3 1 {name=l80 sig_type=std_logic lab=m_pg}
N 1940 -500 1920 -500 {lab=en}
C {devices/lab_pin.sym} 1920 -500 0 0 {name=l81 sig_type=std_logic lab=en}
N 1980 -500 2000 -500 {lab=vdd}
C {devices/lab_pin.sym} 2000 -500 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {NAND2 5/3: drives the 16 um PMOS gate
with about 35 ps edges} 2010 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -340 0 0 {name=M21
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 -370 1820 -390 {lab=m_pg}
C {devices/lab_pin.sym} 1820 -390 1 1 {name=l83 sig_type=std_logic lab=m_pg}
N 1820 -310 1820 -290 {lab=m_px}
C {devices/lab_pin.sym} 1820 -290 3 1 {name=l84 sig_type=std_logic lab=m_px}
N 1780 -340 1760 -340 {lab=m_pa}
C {devices/lab_pin.sym} 1760 -340 0 0 {name=l85 sig_type=std_logic lab=m_pa}
N 1820 -340 1840 -340 {lab=vss}
C {devices/lab_pin.sym} 1840 -340 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M22
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 -230 1820 -250 {lab=m_px}
C {devices/lab_pin.sym} 1820 -250 1 1 {name=l87 sig_type=std_logic lab=m_px}
N 1820 -170 1820 -150 {lab=vss}
C {devices/lab_pin.sym} 1820 -150 3 1 {name=l88 sig_type=std_logic lab=vss}
N 1780 -200 1760 -200 {lab=en}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l89 sig_type=std_logic lab=en}
N 1820 -200 1840 -200 {lab=vss}
C {devices/lab_pin.sym} 1840 -200 0 1 {name=l90 sig_type=std_logic lab=vss}
T {en next to the rail, the LO
input next to the output} 1850 -225 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M23
L=0.15
W=2.2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 -30 1820 -50 {lab=vdd}
C {devices/lab_pin.sym} 1820 -50 1 1 {name=l91 sig_type=std_logic lab=vdd}
N 1820 30 1820 50 {lab=m_ng}
C {devices/lab_pin.sym} 1820 50 3 1 {name=l92 sig_type=std_logic lab=m_ng}
N 1780 0 1760 0 {lab=m_na}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l93 sig_type=std_logic lab=m_na}
N 1820 0 1840 0 {lab=vdd}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=M24
L=0.15
W=2.2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1980 -30 1980 -50 {lab=vdd}
C {devices/lab_pin.sym} 1980 -50 1 1 {name=l95 sig_type=std_logic lab=vdd}
N 1980 30 1980 50 {lab=m_ng}
C {devices/lab_pin.sym} 1980 50 3 1 {name=l96 sig_type=std_logic lab=m_ng}
N 1940 0 1920 0 {lab=en}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l97 sig_type=std_logic lab=en}
N 1980 0 2000 0 {lab=vdd}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {NAND2 2.2/1.8: drives the 5.3 um NMOS gate and its
local wiring within about 40 ps; en low holds the NMOS on} 2010 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=M25
L=0.15
W=1.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 130 1820 110 {lab=m_ng}
C {devices/lab_pin.sym} 1820 110 1 1 {name=l99 sig_type=std_logic lab=m_ng}
N 1820 190 1820 210 {lab=m_nx}
C {devices/lab_pin.sym} 1820 210 3 1 {name=l100 sig_type=std_logic lab=m_nx}
N 1780 160 1760 160 {lab=m_na}
C {devices/lab_pin.sym} 1760 160 0 0 {name=l101 sig_type=std_logic lab=m_na}
N 1820 160 1840 160 {lab=vss}
C {devices/lab_pin.sym} 1840 160 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M26
L=0.15
W=1.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 270 1820 250 {lab=m_nx}
C {devices/lab_pin.sym} 1820 250 1 1 {name=l103 sig_type=std_logic lab=m_nx}
N 1820 330 1820 350 {lab=vss}
C {devices/lab_pin.sym} 1820 350 3 1 {name=l104 sig_type=std_logic lab=vss}
N 1780 300 1760 300 {lab=en}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l105 sig_type=std_logic lab=en}
N 1820 300 1840 300 {lab=vss}
C {devices/lab_pin.sym} 1840 300 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M27
L=0.15
W=16
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2320 -330 2320 -350 {lab=vdd}
C {devices/lab_pin.sym} 2320 -350 1 1 {name=l107 sig_type=std_logic lab=vdd}
N 2320 -270 2320 -250 {lab=m_bot}
C {devices/lab_pin.sym} 2320 -250 3 1 {name=l108 sig_type=std_logic lab=m_bot}
N 2280 -300 2260 -300 {lab=m_pg}
C {devices/lab_pin.sym} 2260 -300 0 0 {name=l109 sig_type=std_logic lab=m_pg}
N 2320 -300 2340 -300 {lab=vdd}
C {devices/lab_pin.sym} 2340 -300 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {16 um in 4 fingers: 31 units give about 6 ohm,
sized for 13 dBm at ss_hot} 2350 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=M28
L=0.15
W=5.3
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2320 -130 2320 -150 {lab=m_bot}
C {devices/lab_pin.sym} 2320 -150 1 1 {name=l111 sig_type=std_logic lab=m_bot}
N 2320 -70 2320 -50 {lab=vss}
C {devices/lab_pin.sym} 2320 -50 3 1 {name=l112 sig_type=std_logic lab=vss}
N 2280 -100 2260 -100 {lab=m_ng}
C {devices/lab_pin.sym} 2260 -100 0 0 {name=l113 sig_type=std_logic lab=m_ng}
N 2320 -100 2340 -100 {lab=vss}
C {devices/lab_pin.sym} 2340 -100 0 1 {name=l114 sig_type=std_logic lab=vss}
T {5.3 um in 2 fingers: about 6 ohm with 31 units} 2350 -125 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 150 0 0 {name=C2 model=cap_mim_m3_1 W=5.95 L=5.95 MF=1 spiceprefix=X}
N 2400 120 2400 100 {lab=top_m}
C {devices/lab_pin.sym} 2400 100 1 1 {name=l115 sig_type=std_logic lab=top_m}
N 2400 180 2400 200 {lab=m_bot}
C {devices/lab_pin.sym} 2400 200 3 1 {name=l116 sig_type=std_logic lab=m_bot}
T {76 fF: 31 units make 2.4 pF a side, which with
the other array's side tunes out the 26 nH primary.
A small unit keeps the switch RC short, which
sets the AM-PM at low codes} 2440 125 0 0 0.25 0.25 {}
T {code compensation: each enabled unit hangs a small MIM
on each drive rail of its side, so the rail edges slow
by about one picosecond a code and cancel the earlier
plate edges of the higher codes} 900 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 450 0 0 {name=C3 model=cap_mim_m3_1 W=1.15 L=1.15 MF=1 spiceprefix=X}
N 1000 420 1000 400 {lab=p_pdrv}
C {devices/lab_pin.sym} 1000 400 1 1 {name=l501 sig_type=std_logic lab=p_pdrv}
N 1000 480 1000 500 {lab=p_cp}
C {devices/lab_pin.sym} 1000 500 3 1 {name=l502 sig_type=std_logic lab=p_cp}
T {2.9 fF: sized on the array testbench
for a flat main half at every corner} 1040 425 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 570 0 0 {name=M29
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 540 920 520 {lab=p_cp}
C {devices/lab_pin.sym} 920 520 1 1 {name=l503 sig_type=std_logic lab=p_cp}
N 920 600 920 620 {lab=vss}
C {devices/lab_pin.sym} 920 620 3 1 {name=l504 sig_type=std_logic lab=vss}
N 880 570 860 570 {lab=en}
C {devices/lab_pin.sym} 860 570 0 0 {name=l505 sig_type=std_logic lab=en}
N 920 570 940 570 {lab=vss}
C {devices/lab_pin.sym} 940 570 0 1 {name=l506 sig_type=std_logic lab=vss}
T {switch: grounds the MIM while en is high, leaves it
floating and unloading the rail while en is low} 950 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=C4 model=cap_mim_m3_1 W=1.15 L=1.15 MF=1 spiceprefix=X}
N 1000 670 1000 650 {lab=p_ndrv}
C {devices/lab_pin.sym} 1000 650 1 1 {name=l507 sig_type=std_logic lab=p_ndrv}
N 1000 730 1000 750 {lab=p_cn}
C {devices/lab_pin.sym} 1000 750 3 1 {name=l508 sig_type=std_logic lab=p_cn}
C {sky130_fd_pr/nfet_01v8.sym} 900 820 0 0 {name=M30
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 790 920 770 {lab=p_cn}
C {devices/lab_pin.sym} 920 770 1 1 {name=l509 sig_type=std_logic lab=p_cn}
N 920 850 920 870 {lab=vss}
C {devices/lab_pin.sym} 920 870 3 1 {name=l510 sig_type=std_logic lab=vss}
N 880 820 860 820 {lab=en}
C {devices/lab_pin.sym} 860 820 0 0 {name=l511 sig_type=std_logic lab=en}
N 920 820 940 820 {lab=vss}
C {devices/lab_pin.sym} 940 820 0 1 {name=l512 sig_type=std_logic lab=vss}
T {code compensation: each enabled unit hangs a small MIM
on each drive rail of its side, so the rail edges slow
by about one picosecond a code and cancel the earlier
plate edges of the higher codes} 2300 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 450 0 0 {name=C5 model=cap_mim_m3_1 W=1.15 L=1.15 MF=1 spiceprefix=X}
N 2400 420 2400 400 {lab=m_pdrv}
C {devices/lab_pin.sym} 2400 400 1 1 {name=l513 sig_type=std_logic lab=m_pdrv}
N 2400 480 2400 500 {lab=m_cp}
C {devices/lab_pin.sym} 2400 500 3 1 {name=l514 sig_type=std_logic lab=m_cp}
T {2.9 fF: sized on the array testbench
for a flat main half at every corner} 2440 425 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 570 0 0 {name=M31
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2320 540 2320 520 {lab=m_cp}
C {devices/lab_pin.sym} 2320 520 1 1 {name=l515 sig_type=std_logic lab=m_cp}
N 2320 600 2320 620 {lab=vss}
C {devices/lab_pin.sym} 2320 620 3 1 {name=l516 sig_type=std_logic lab=vss}
N 2280 570 2260 570 {lab=en}
C {devices/lab_pin.sym} 2260 570 0 0 {name=l517 sig_type=std_logic lab=en}
N 2320 570 2340 570 {lab=vss}
C {devices/lab_pin.sym} 2340 570 0 1 {name=l518 sig_type=std_logic lab=vss}
T {switch: grounds the MIM while en is high, leaves it
floating and unloading the rail while en is low} 2350 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 700 0 0 {name=C6 model=cap_mim_m3_1 W=1.15 L=1.15 MF=1 spiceprefix=X}
N 2400 670 2400 650 {lab=m_ndrv}
C {devices/lab_pin.sym} 2400 650 1 1 {name=l519 sig_type=std_logic lab=m_ndrv}
N 2400 730 2400 750 {lab=m_cn}
C {devices/lab_pin.sym} 2400 750 3 1 {name=l520 sig_type=std_logic lab=m_cn}
C {sky130_fd_pr/nfet_01v8.sym} 2300 820 0 0 {name=M32
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2320 790 2320 770 {lab=m_cn}
C {devices/lab_pin.sym} 2320 770 1 1 {name=l521 sig_type=std_logic lab=m_cn}
N 2320 850 2320 870 {lab=vss}
C {devices/lab_pin.sym} 2320 870 3 1 {name=l522 sig_type=std_logic lab=vss}
N 2280 820 2260 820 {lab=en}
C {devices/lab_pin.sym} 2260 820 0 0 {name=l523 sig_type=std_logic lab=en}
N 2320 820 2340 820 {lab=vss}
C {devices/lab_pin.sym} 2340 820 0 1 {name=l524 sig_type=std_logic lab=vss}
