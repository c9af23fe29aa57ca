v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trimmed LO delay line} -300 -700 0 0 0.6 0.6 {}
T {one starved stage: a second
stage and its restoring inverter
would add about 60 ps at tt
before any trim} -300 -340 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -560 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -520 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 -480 0 0 {name=p3 lab=trim[2:0]}
C {devices/iopin.sym} -300 -440 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -400 0 0 {name=p5 lab=vss}
T {trim inverters} 20 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -500 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 80 -530 80 -550 {lab=vdd}
C {devices/lab_pin.sym} 80 -550 1 1 {name=l1 sig_type=std_logic lab=vdd}
N 80 -470 80 -450 {lab=trim_b[0]}
C {devices/lab_pin.sym} 80 -450 3 1 {name=l2 sig_type=std_logic lab=trim_b[0]}
N 40 -500 20 -500 {lab=trim[0]}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l3 sig_type=std_logic lab=trim[0]}
N 80 -500 100 -500 {lab=vdd}
C {devices/lab_pin.sym} 100 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum size: static, they only hold
the header gates} 110 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -340 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 -370 80 -390 {lab=trim_b[0]}
C {devices/lab_pin.sym} 80 -390 1 1 {name=l5 sig_type=std_logic lab=trim_b[0]}
N 80 -310 80 -290 {lab=vss}
C {devices/lab_pin.sym} 80 -290 3 1 {name=l6 sig_type=std_logic lab=vss}
N 40 -340 20 -340 {lab=trim[0]}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l7 sig_type=std_logic lab=trim[0]}
N 80 -340 100 -340 {lab=vss}
C {devices/lab_pin.sym} 100 -340 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 60 -180 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 80 -210 80 -230 {lab=vdd}
C {devices/lab_pin.sym} 80 -230 1 1 {name=l9 sig_type=std_logic lab=vdd}
N 80 -150 80 -130 {lab=trim_b[1]}
C {devices/lab_pin.sym} 80 -130 3 1 {name=l10 sig_type=std_logic lab=trim_b[1]}
N 40 -180 20 -180 {lab=trim[1]}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l11 sig_type=std_logic lab=trim[1]}
N 80 -180 100 -180 {lab=vdd}
C {devices/lab_pin.sym} 100 -180 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 60 -20 0 0 {name=M4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 -50 80 -70 {lab=trim_b[1]}
C {devices/lab_pin.sym} 80 -70 1 1 {name=l13 sig_type=std_logic lab=trim_b[1]}
N 80 10 80 30 {lab=vss}
C {devices/lab_pin.sym} 80 30 3 1 {name=l14 sig_type=std_logic lab=vss}
N 40 -20 20 -20 {lab=trim[1]}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l15 sig_type=std_logic lab=trim[1]}
N 80 -20 100 -20 {lab=vss}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 60 140 0 0 {name=M5
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 80 110 80 90 {lab=vdd}
C {devices/lab_pin.sym} 80 90 1 1 {name=l17 sig_type=std_logic lab=vdd}
N 80 170 80 190 {lab=trim_b[2]}
C {devices/lab_pin.sym} 80 190 3 1 {name=l18 sig_type=std_logic lab=trim_b[2]}
N 40 140 20 140 {lab=trim[2]}
C {devices/lab_pin.sym} 20 140 0 0 {name=l19 sig_type=std_logic lab=trim[2]}
N 80 140 100 140 {lab=vdd}
C {devices/lab_pin.sym} 100 140 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 60 300 0 0 {name=M6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 270 80 250 {lab=trim_b[2]}
C {devices/lab_pin.sym} 80 250 1 1 {name=l21 sig_type=std_logic lab=trim_b[2]}
N 80 330 80 350 {lab=vss}
C {devices/lab_pin.sym} 80 350 3 1 {name=l22 sig_type=std_logic lab=vss}
N 40 300 20 300 {lab=trim[2]}
C {devices/lab_pin.sym} 20 300 0 0 {name=l23 sig_type=std_logic lab=trim[2]}
N 80 300 100 300 {lab=vss}
C {devices/lab_pin.sym} 100 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {starved inverter} 360 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -500 0 0 {name=M7
L=0.15
W=2.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 440 -530 440 -550 {lab=vdd}
C {devices/lab_pin.sym} 440 -550 1 1 {name=l25 sig_type=std_logic lab=vdd}
N 440 -470 440 -450 {lab=vdd_starved}
C {devices/lab_pin.sym} 440 -450 3 1 {name=l26 sig_type=std_logic lab=vdd_starved}
N 400 -500 380 -500 {lab=vss}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l27 sig_type=std_logic lab=vss}
N 440 -500 460 -500 {lab=vdd}
C {devices/lab_pin.sym} 460 -500 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 580 -500 0 0 {name=M8
L=0.53
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 600 -530 600 -550 {lab=vdd}
C {devices/lab_pin.sym} 600 -550 1 1 {name=l29 sig_type=std_logic lab=vdd}
N 600 -470 600 -450 {lab=vdd_starved}
C {devices/lab_pin.sym} 600 -450 3 1 {name=l30 sig_type=std_logic lab=vdd_starved}
N 560 -500 540 -500 {lab=trim_b[0]}
C {devices/lab_pin.sym} 540 -500 0 0 {name=l31 sig_type=std_logic lab=trim_b[0]}
N 600 -500 620 -500 {lab=vdd}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 -500 0 0 {name=M9
L=0.53
W=0.42
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
N 760 -530 760 -550 {lab=vdd}
C {devices/lab_pin.sym} 760 -550 1 1 {name=l33 sig_type=std_logic lab=vdd}
N 760 -470 760 -450 {lab=vdd_starved}
C {devices/lab_pin.sym} 760 -450 3 1 {name=l34 sig_type=std_logic lab=vdd_starved}
N 720 -500 700 -500 {lab=trim_b[1]}
C {devices/lab_pin.sym} 700 -500 0 0 {name=l35 sig_type=std_logic lab=trim_b[1]}
N 760 -500 780 -500 {lab=vdd}
C {devices/lab_pin.sym} 780 -500 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M10
L=0.53
W=0.42
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
N 920 -530 920 -550 {lab=vdd}
C {devices/lab_pin.sym} 920 -550 1 1 {name=l37 sig_type=std_logic lab=vdd}
N 920 -470 920 -450 {lab=vdd_starved}
C {devices/lab_pin.sym} 920 -450 3 1 {name=l38 sig_type=std_logic lab=vdd_starved}
N 880 -500 860 -500 {lab=trim_b[2]}
C {devices/lab_pin.sym} 860 -500 0 0 {name=l39 sig_type=std_logic lab=trim_b[2]}
N 920 -500 940 -500 {lab=vdd}
C {devices/lab_pin.sym} 940 -500 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {header: always-on 2.15/0.15, units 0.42/0.53 at m = 1, 2, 4;
a unit passes about 1/14 of the always-on current, which gives
falling-delay steps of 3.7 to 7.7 ps at tt, the largest at code 0} 950 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -280 0 0 {name=M11
L=0.15
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 440 -310 440 -330 {lab=vdd_starved}
C {devices/lab_pin.sym} 440 -330 1 1 {name=l41 sig_type=std_logic lab=vdd_starved}
N 440 -250 440 -230 {lab=starved}
C {devices/lab_pin.sym} 440 -230 3 1 {name=l42 sig_type=std_logic lab=starved}
N 400 -280 380 -280 {lab=in}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l43 sig_type=std_logic lab=in}
N 440 -280 460 -280 {lab=vdd_starved}
C {devices/lab_pin.sym} 460 -280 0 1 {name=l44 sig_type=std_logic lab=vdd_starved}
T {core 10 um, about 5 times the header, so the header sets the falling delay;
its own well on the starved rail removes the body effect,
which would slow the falling delay most at ss_cold} 470 -305 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=M12
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 440 -130 440 -150 {lab=starved}
C {devices/lab_pin.sym} 440 -150 1 1 {name=l45 sig_type=std_logic lab=starved}
N 440 -70 440 -50 {lab=vss_starved}
C {devices/lab_pin.sym} 440 -50 3 1 {name=l46 sig_type=std_logic lab=vss_starved}
N 400 -100 380 -100 {lab=in}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l47 sig_type=std_logic lab=in}
N 440 -100 460 -100 {lab=vss}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {core 4 um, about 4 times the footer, so the footer sets the rising delay} 470 -125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 120 0 0 {name=M13
L=0.15
W=0.9
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 440 90 440 70 {lab=vss_starved}
C {devices/lab_pin.sym} 440 70 1 1 {name=l49 sig_type=std_logic lab=vss_starved}
N 440 150 440 170 {lab=vss}
C {devices/lab_pin.sym} 440 170 3 1 {name=l50 sig_type=std_logic lab=vss}
N 400 120 380 120 {lab=vdd}
C {devices/lab_pin.sym} 380 120 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 440 120 460 120 {lab=vss}
C {devices/lab_pin.sym} 460 120 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 120 0 0 {name=M14
L=2.6
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 600 90 600 70 {lab=vss_starved}
C {devices/lab_pin.sym} 600 70 1 1 {name=l53 sig_type=std_logic lab=vss_starved}
N 600 150 600 170 {lab=vss}
C {devices/lab_pin.sym} 600 170 3 1 {name=l54 sig_type=std_logic lab=vss}
N 560 120 540 120 {lab=trim[0]}
C {devices/lab_pin.sym} 540 120 0 0 {name=l55 sig_type=std_logic lab=trim[0]}
N 600 120 620 120 {lab=vss}
C {devices/lab_pin.sym} 620 120 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 120 0 0 {name=M15
L=2.6
W=0.42
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 760 90 760 70 {lab=vss_starved}
C {devices/lab_pin.sym} 760 70 1 1 {name=l57 sig_type=std_logic lab=vss_starved}
N 760 150 760 170 {lab=vss}
C {devices/lab_pin.sym} 760 170 3 1 {name=l58 sig_type=std_logic lab=vss}
N 720 120 700 120 {lab=trim[1]}
C {devices/lab_pin.sym} 700 120 0 0 {name=l59 sig_type=std_logic lab=trim[1]}
N 760 120 780 120 {lab=vss}
C {devices/lab_pin.sym} 780 120 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=M16
L=2.6
W=0.42
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
N 920 90 920 70 {lab=vss_starved}
C {devices/lab_pin.sym} 920 70 1 1 {name=l61 sig_type=std_logic lab=vss_starved}
N 920 150 920 170 {lab=vss}
C {devices/lab_pin.sym} 920 170 3 1 {name=l62 sig_type=std_logic lab=vss}
N 880 120 860 120 {lab=trim[2]}
C {devices/lab_pin.sym} 860 120 0 0 {name=l63 sig_type=std_logic lab=trim[2]}
N 920 120 940 120 {lab=vss}
C {devices/lab_pin.sym} 940 120 0 1 {name=l64 sig_type=std_logic lab=vss}
T {footer: always-on 0.9/0.15, units 0.42/2.6 at m = 1, 2, 4;
the long units give rising-delay steps of 3.5 to 7.3 ps at tt,
close to the header's} 950 95 0 0 0.25 0.25 {}
T {restoring inverter} 1460 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=M17
L=0.3
W=4.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1520 -530 1520 -550 {lab=vdd}
C {devices/lab_pin.sym} 1520 -550 1 1 {name=l65 sig_type=std_logic lab=vdd}
N 1520 -470 1520 -450 {lab=out}
C {devices/lab_pin.sym} 1520 -450 3 1 {name=l66 sig_type=std_logic lab=out}
N 1480 -500 1460 -500 {lab=starved}
C {devices/lab_pin.sym} 1460 -500 0 0 {name=l67 sig_type=std_logic lab=starved}
N 1520 -500 1540 -500 {lab=vdd}
C {devices/lab_pin.sym} 1540 -500 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {4.5/0.3 and 1.6/0.3: their gates load the starved node for the trim range;
the long, weak devices add PMOS delay to the footer-limited edge and NMOS
delay to the header-limited one, which keeps the duty cycle within 2 %
at ss_cold and ss_hot} 1550 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -340 0 0 {name=M18
L=0.3
W=1.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -370 1520 -390 {lab=out}
C {devices/lab_pin.sym} 1520 -390 1 1 {name=l69 sig_type=std_logic lab=out}
N 1520 -310 1520 -290 {lab=vss}
C {devices/lab_pin.sym} 1520 -290 3 1 {name=l70 sig_type=std_logic lab=vss}
N 1480 -340 1460 -340 {lab=starved}
C {devices/lab_pin.sym} 1460 -340 0 0 {name=l71 sig_type=std_logic lab=starved}
N 1520 -340 1540 -340 {lab=vss}
C {devices/lab_pin.sym} 1540 -340 0 1 {name=l72 sig_type=std_logic lab=vss}
