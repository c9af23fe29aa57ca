v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase compensation} -300 -900 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 -760 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -720 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 -680 0 0 {name=p3 lab=en[8:0]}
C {devices/iopin.sym} -300 -640 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -600 0 0 {name=p5 lab=vss}
C {devices/code_shown.sym} -300 -500 0 0 {name=s1 only_toplevel=false value=".param unit_side=1.0"}
T {unit capacitor side in um,
about 2.8 fF a unit} -300 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1
L=0.15
W=15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -730 20 -750 {lab=vdd}
C {devices/lab_pin.sym} 20 -750 1 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 -670 20 -650 {lab=ramp}
C {devices/lab_pin.sym} 20 -650 3 1 {name=l2 sig_type=std_logic lab=ramp}
N -20 -700 -40 -700 {lab=buffered}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l3 sig_type=std_logic lab=buffered}
N 20 -700 40 -700 {lab=vdd}
C {devices/lab_pin.sym} 40 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {6/15: with 31 units about 40 ps
of delay change at tt} 50 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -540 0 0 {name=M2
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -570 20 -590 {lab=ramp}
C {devices/lab_pin.sym} 20 -590 1 1 {name=l5 sig_type=std_logic lab=ramp}
N 20 -510 20 -490 {lab=vss}
C {devices/lab_pin.sym} 20 -490 3 1 {name=l6 sig_type=std_logic lab=vss}
N -20 -540 -40 -540 {lab=buffered}
C {devices/lab_pin.sym} -40 -540 0 0 {name=l7 sig_type=std_logic lab=buffered}
N 20 -540 40 -540 {lab=vss}
C {devices/lab_pin.sym} 40 -540 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -700 0 0 {name=C1 model=cap_mim_m3_1 W=unit_side L=unit_side MF=4 spiceprefix=X}
N 400 -730 400 -750 {lab=ramp}
C {devices/lab_pin.sym} 400 -750 1 1 {name=l9 sig_type=std_logic lab=ramp}
N 400 -670 400 -650 {lab=bottom8}
C {devices/lab_pin.sym} 400 -650 3 1 {name=l10 sig_type=std_logic lab=bottom8}
T {MF=4} 440 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M3
L=0.15
W=2.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 -530 420 -550 {lab=bottom8}
C {devices/lab_pin.sym} 420 -550 1 1 {name=l11 sig_type=std_logic lab=bottom8}
N 420 -470 420 -450 {lab=vss}
C {devices/lab_pin.sym} 420 -450 3 1 {name=l12 sig_type=std_logic lab=vss}
N 380 -500 360 -500 {lab=en[8]}
C {devices/lab_pin.sym} 360 -500 0 0 {name=l13 sig_type=std_logic lab=en[8]}
N 420 -500 440 -500 {lab=vss}
C {devices/lab_pin.sym} 440 -500 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -700 0 0 {name=C2 model=cap_mim_m3_1 W=unit_side L=unit_side MF=4 spiceprefix=X}
N 700 -730 700 -750 {lab=ramp}
C {devices/lab_pin.sym} 700 -750 1 1 {name=l15 sig_type=std_logic lab=ramp}
N 700 -670 700 -650 {lab=bottom7}
C {devices/lab_pin.sym} 700 -650 3 1 {name=l16 sig_type=std_logic lab=bottom7}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=M4
L=0.15
W=2.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 720 -530 720 -550 {lab=bottom7}
C {devices/lab_pin.sym} 720 -550 1 1 {name=l17 sig_type=std_logic lab=bottom7}
N 720 -470 720 -450 {lab=vss}
C {devices/lab_pin.sym} 720 -450 3 1 {name=l18 sig_type=std_logic lab=vss}
N 680 -500 660 -500 {lab=en[7]}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l19 sig_type=std_logic lab=en[7]}
N 720 -500 740 -500 {lab=vss}
C {devices/lab_pin.sym} 740 -500 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -700 0 0 {name=C3 model=cap_mim_m3_1 W=unit_side L=unit_side MF=4 spiceprefix=X}
N 1000 -730 1000 -750 {lab=ramp}
C {devices/lab_pin.sym} 1000 -750 1 1 {name=l21 sig_type=std_logic lab=ramp}
N 1000 -670 1000 -650 {lab=bottom6}
C {devices/lab_pin.sym} 1000 -650 3 1 {name=l22 sig_type=std_logic lab=bottom6}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=M5
L=0.15
W=2.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 -530 1020 -550 {lab=bottom6}
C {devices/lab_pin.sym} 1020 -550 1 1 {name=l23 sig_type=std_logic lab=bottom6}
N 1020 -470 1020 -450 {lab=vss}
C {devices/lab_pin.sym} 1020 -450 3 1 {name=l24 sig_type=std_logic lab=vss}
N 980 -500 960 -500 {lab=en[6]}
C {devices/lab_pin.sym} 960 -500 0 0 {name=l25 sig_type=std_logic lab=en[6]}
N 1020 -500 1040 -500 {lab=vss}
C {devices/lab_pin.sym} 1040 -500 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -700 0 0 {name=C4 model=cap_mim_m3_1 W=unit_side L=unit_side MF=4 spiceprefix=X}
N 1300 -730 1300 -750 {lab=ramp}
C {devices/lab_pin.sym} 1300 -750 1 1 {name=l27 sig_type=std_logic lab=ramp}
N 1300 -670 1300 -650 {lab=bottom5}
C {devices/lab_pin.sym} 1300 -650 3 1 {name=l28 sig_type=std_logic lab=bottom5}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=M6
L=0.15
W=2.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1320 -530 1320 -550 {lab=bottom5}
C {devices/lab_pin.sym} 1320 -550 1 1 {name=l29 sig_type=std_logic lab=bottom5}
N 1320 -470 1320 -450 {lab=vss}
C {devices/lab_pin.sym} 1320 -450 3 1 {name=l30 sig_type=std_logic lab=vss}
N 1280 -500 1260 -500 {lab=en[5]}
C {devices/lab_pin.sym} 1260 -500 0 0 {name=l31 sig_type=std_logic lab=en[5]}
N 1320 -500 1340 -500 {lab=vss}
C {devices/lab_pin.sym} 1340 -500 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -700 0 0 {name=C5 model=cap_mim_m3_1 W=unit_side L=unit_side MF=4 spiceprefix=X}
N 1600 -730 1600 -750 {lab=ramp}
C {devices/lab_pin.sym} 1600 -750 1 1 {name=l33 sig_type=std_logic lab=ramp}
N 1600 -670 1600 -650 {lab=bottom4}
C {devices/lab_pin.sym} 1600 -650 3 1 {name=l34 sig_type=std_logic lab=bottom4}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=M7
L=0.15
W=2.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1620 -530 1620 -550 {lab=bottom4}
C {devices/lab_pin.sym} 1620 -550 1 1 {name=l35 sig_type=std_logic lab=bottom4}
N 1620 -470 1620 -450 {lab=vss}
C {devices/lab_pin.sym} 1620 -450 3 1 {name=l36 sig_type=std_logic lab=vss}
N 1580 -500 1560 -500 {lab=en[4]}
C {devices/lab_pin.sym} 1560 -500 0 0 {name=l37 sig_type=std_logic lab=en[4]}
N 1620 -500 1640 -500 {lab=vss}
C {devices/lab_pin.sym} 1640 -500 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -700 0 0 {name=C6 model=cap_mim_m3_1 W=unit_side L=unit_side MF=4 spiceprefix=X}
N 1900 -730 1900 -750 {lab=ramp}
C {devices/lab_pin.sym} 1900 -750 1 1 {name=l39 sig_type=std_logic lab=ramp}
N 1900 -670 1900 -650 {lab=bottom3}
C {devices/lab_pin.sym} 1900 -650 3 1 {name=l40 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -500 0 0 {name=M8
L=0.15
W=2.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1920 -530 1920 -550 {lab=bottom3}
C {devices/lab_pin.sym} 1920 -550 1 1 {name=l41 sig_type=std_logic lab=bottom3}
N 1920 -470 1920 -450 {lab=vss}
C {devices/lab_pin.sym} 1920 -450 3 1 {name=l42 sig_type=std_logic lab=vss}
N 1880 -500 1860 -500 {lab=en[3]}
C {devices/lab_pin.sym} 1860 -500 0 0 {name=l43 sig_type=std_logic lab=en[3]}
N 1920 -500 1940 -500 {lab=vss}
C {devices/lab_pin.sym} 1940 -500 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -700 0 0 {name=C7 model=cap_mim_m3_1 W=unit_side L=unit_side MF=4 spiceprefix=X}
N 2200 -730 2200 -750 {lab=ramp}
C {devices/lab_pin.sym} 2200 -750 1 1 {name=l45 sig_type=std_logic lab=ramp}
N 2200 -670 2200 -650 {lab=bottom2}
C {devices/lab_pin.sym} 2200 -650 3 1 {name=l46 sig_type=std_logic lab=bottom2}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -500 0 0 {name=M9
L=0.15
W=2.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 -530 2220 -550 {lab=bottom2}
C {devices/lab_pin.sym} 2220 -550 1 1 {name=l47 sig_type=std_logic lab=bottom2}
N 2220 -470 2220 -450 {lab=vss}
C {devices/lab_pin.sym} 2220 -450 3 1 {name=l48 sig_type=std_logic lab=vss}
N 2180 -500 2160 -500 {lab=en[2]}
C {devices/lab_pin.sym} 2160 -500 0 0 {name=l49 sig_type=std_logic lab=en[2]}
N 2220 -500 2240 -500 {lab=vss}
C {devices/lab_pin.sym} 2240 -500 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -700 0 0 {name=C8 model=cap_mim_m3_1 W=unit_side L=unit_side MF=2 spiceprefix=X}
N 2500 -730 2500 -750 {lab=ramp}
C {devices/lab_pin.sym} 2500 -750 1 1 {name=l51 sig_type=std_logic lab=ramp}
N 2500 -670 2500 -650 {lab=bottom1}
C {devices/lab_pin.sym} 2500 -650 3 1 {name=l52 sig_type=std_logic lab=bottom1}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -500 0 0 {name=M10
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2520 -530 2520 -550 {lab=bottom1}
C {devices/lab_pin.sym} 2520 -550 1 1 {name=l53 sig_type=std_logic lab=bottom1}
N 2520 -470 2520 -450 {lab=vss}
C {devices/lab_pin.sym} 2520 -450 3 1 {name=l54 sig_type=std_logic lab=vss}
N 2480 -500 2460 -500 {lab=en[1]}
C {devices/lab_pin.sym} 2460 -500 0 0 {name=l55 sig_type=std_logic lab=en[1]}
N 2520 -500 2540 -500 {lab=vss}
C {devices/lab_pin.sym} 2540 -500 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -700 0 0 {name=C9 model=cap_mim_m3_1 W=unit_side L=unit_side MF=1 spiceprefix=X}
N 2800 -730 2800 -750 {lab=ramp}
C {devices/lab_pin.sym} 2800 -750 1 1 {name=l57 sig_type=std_logic lab=ramp}
N 2800 -670 2800 -650 {lab=bottom0}
C {devices/lab_pin.sym} 2800 -650 3 1 {name=l58 sig_type=std_logic lab=bottom0}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -500 0 0 {name=M11
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2820 -530 2820 -550 {lab=bottom0}
C {devices/lab_pin.sym} 2820 -550 1 1 {name=l59 sig_type=std_logic lab=bottom0}
N 2820 -470 2820 -450 {lab=vss}
C {devices/lab_pin.sym} 2820 -450 3 1 {name=l60 sig_type=std_logic lab=vss}
N 2780 -500 2760 -500 {lab=en[0]}
C {devices/lab_pin.sym} 2760 -500 0 0 {name=l61 sig_type=std_logic lab=en[0]}
N 2820 -500 2840 -500 {lab=vss}
C {devices/lab_pin.sym} 2840 -500 0 1 {name=l62 sig_type=std_logic lab=vss}
T {0.5 um of switch a unit} 400 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -700 0 0 {name=M12
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3220 -730 3220 -750 {lab=vdd}
C {devices/lab_pin.sym} 3220 -750 1 1 {name=l63 sig_type=std_logic lab=vdd}
N 3220 -670 3220 -650 {lab=out}
C {devices/lab_pin.sym} 3220 -650 3 1 {name=l64 sig_type=std_logic lab=out}
N 3180 -700 3160 -700 {lab=ramp}
C {devices/lab_pin.sym} 3160 -700 0 0 {name=l65 sig_type=std_logic lab=ramp}
N 3220 -700 3240 -700 {lab=vdd}
C {devices/lab_pin.sym} 3240 -700 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {2/5 restores the edge} 3250 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -540 0 0 {name=M13
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3220 -570 3220 -590 {lab=out}
C {devices/lab_pin.sym} 3220 -590 1 1 {name=l67 sig_type=std_logic lab=out}
N 3220 -510 3220 -490 {lab=vss}
C {devices/lab_pin.sym} 3220 -490 3 1 {name=l68 sig_type=std_logic lab=vss}
N 3180 -540 3160 -540 {lab=ramp}
C {devices/lab_pin.sym} 3160 -540 0 0 {name=l69 sig_type=std_logic lab=ramp}
N 3220 -540 3240 -540 {lab=vss}
C {devices/lab_pin.sym} 3240 -540 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -700 -300 0 0 {name=M14
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -680 -330 -680 -350 {lab=vdd}
C {devices/lab_pin.sym} -680 -350 1 1 {name=l71 sig_type=std_logic lab=vdd}
N -680 -270 -680 -250 {lab=front}
C {devices/lab_pin.sym} -680 -250 3 1 {name=l72 sig_type=std_logic lab=front}
N -720 -300 -740 -300 {lab=in}
C {devices/lab_pin.sym} -740 -300 0 0 {name=l73 sig_type=std_logic lab=in}
N -680 -300 -660 -300 {lab=vdd}
C {devices/lab_pin.sym} -660 -300 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {1.3/3: a light load on the delay line's
weak output stage, the NMOS trimmed with
the next PMOS for equal rise and fall delay} -650 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -140 0 0 {name=M15
L=0.15
W=1.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -680 -170 -680 -190 {lab=front}
C {devices/lab_pin.sym} -680 -190 1 1 {name=l75 sig_type=std_logic lab=front}
N -680 -110 -680 -90 {lab=vss}
C {devices/lab_pin.sym} -680 -90 3 1 {name=l76 sig_type=std_logic lab=vss}
N -720 -140 -740 -140 {lab=in}
C {devices/lab_pin.sym} -740 -140 0 0 {name=l77 sig_type=std_logic lab=in}
N -680 -140 -660 -140 {lab=vss}
C {devices/lab_pin.sym} -660 -140 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=M16
L=0.15
W=6.2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -380 -330 -380 -350 {lab=vdd}
C {devices/lab_pin.sym} -380 -350 1 1 {name=l79 sig_type=std_logic lab=vdd}
N -380 -270 -380 -250 {lab=buffered}
C {devices/lab_pin.sym} -380 -250 3 1 {name=l80 sig_type=std_logic lab=buffered}
N -420 -300 -440 -300 {lab=front}
C {devices/lab_pin.sym} -440 -300 0 0 {name=l81 sig_type=std_logic lab=front}
N -380 -300 -360 -300 {lab=vdd}
C {devices/lab_pin.sym} -360 -300 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {3/6.2 into the 6/15 driver} -350 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -140 0 0 {name=M17
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -380 -170 -380 -190 {lab=buffered}
C {devices/lab_pin.sym} -380 -190 1 1 {name=l83 sig_type=std_logic lab=buffered}
N -380 -110 -380 -90 {lab=vss}
C {devices/lab_pin.sym} -380 -90 3 1 {name=l84 sig_type=std_logic lab=vss}
N -420 -140 -440 -140 {lab=front}
C {devices/lab_pin.sym} -440 -140 0 0 {name=l85 sig_type=std_logic lab=front}
N -380 -140 -360 -140 {lab=vss}
C {devices/lab_pin.sym} -360 -140 0 1 {name=l86 sig_type=std_logic lab=vss}
