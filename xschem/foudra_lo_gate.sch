v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peaking LO gate} -300 -700 0 0 0.6 0.6 {}
T {run is sampled while in is high and handed to the AND while in is low,
so the AND input settles half an LO period before it is used, and a run
edge near the falling LO edge leaves the latches the low half period to resolve.
While run holds, only the output AND switches at the LO rate.} -300 -340 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -560 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 -520 0 0 {name=p2 lab=run}
C {devices/opin.sym} -300 -480 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -440 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -400 0 0 {name=p5 lab=vss}
T {run inverter} -20 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -500 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 40 -530 40 -550 {lab=vdd}
C {devices/lab_pin.sym} 40 -550 1 1 {name=l1 sig_type=std_logic lab=vdd}
N 40 -470 40 -450 {lab=run_b}
C {devices/lab_pin.sym} 40 -450 3 1 {name=l2 sig_type=std_logic lab=run_b}
N 0 -500 -20 -500 {lab=run}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 sig_type=std_logic lab=run}
N 40 -500 60 -500 {lab=vdd}
C {devices/lab_pin.sym} 60 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 20 -340 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 40 -370 40 -390 {lab=run_b}
C {devices/lab_pin.sym} 40 -390 1 1 {name=l5 sig_type=std_logic lab=run_b}
N 40 -310 40 -290 {lab=vss}
C {devices/lab_pin.sym} 40 -290 3 1 {name=l6 sig_type=std_logic lab=vss}
N 0 -340 -20 -340 {lab=run}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l7 sig_type=std_logic lab=run}
N 40 -340 60 -340 {lab=vss}
C {devices/lab_pin.sym} 60 -340 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum size: static while run holds} 110 -525 0 0 0.25 0.25 {}
T {sampling latch, open while in is high} 560 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 -530 620 -550 {lab=vdd}
C {devices/lab_pin.sym} 620 -550 1 1 {name=l9 sig_type=std_logic lab=vdd}
N 620 -470 620 -450 {lab=sample_set_b}
C {devices/lab_pin.sym} 620 -450 3 1 {name=l10 sig_type=std_logic lab=sample_set_b}
N 580 -500 560 -500 {lab=in}
C {devices/lab_pin.sym} 560 -500 0 0 {name=l11 sig_type=std_logic lab=in}
N 620 -500 640 -500 {lab=vdd}
C {devices/lab_pin.sym} 640 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -340 0 0 {name=M4
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 -370 620 -390 {lab=vdd}
C {devices/lab_pin.sym} 620 -390 1 1 {name=l13 sig_type=std_logic lab=vdd}
N 620 -310 620 -290 {lab=sample_set_b}
C {devices/lab_pin.sym} 620 -290 3 1 {name=l14 sig_type=std_logic lab=sample_set_b}
N 580 -340 560 -340 {lab=run}
C {devices/lab_pin.sym} 560 -340 0 0 {name=l15 sig_type=std_logic lab=run}
N 620 -340 640 -340 {lab=vdd}
C {devices/lab_pin.sym} 640 -340 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=M5
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 -210 620 -230 {lab=vdd}
C {devices/lab_pin.sym} 620 -230 1 1 {name=l17 sig_type=std_logic lab=vdd}
N 620 -150 620 -130 {lab=sample_set_b}
C {devices/lab_pin.sym} 620 -130 3 1 {name=l18 sig_type=std_logic lab=sample_set_b}
N 580 -180 560 -180 {lab=sampled_b}
C {devices/lab_pin.sym} 560 -180 0 0 {name=l19 sig_type=std_logic lab=sampled_b}
N 620 -180 640 -180 {lab=vdd}
C {devices/lab_pin.sym} 640 -180 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=M6
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 -50 620 -70 {lab=sample_set_b}
C {devices/lab_pin.sym} 620 -70 1 1 {name=l21 sig_type=std_logic lab=sample_set_b}
N 620 10 620 30 {lab=sample_set_x}
C {devices/lab_pin.sym} 620 30 3 1 {name=l22 sig_type=std_logic lab=sample_set_x}
N 580 -20 560 -20 {lab=in}
C {devices/lab_pin.sym} 560 -20 0 0 {name=l23 sig_type=std_logic lab=in}
N 620 -20 640 -20 {lab=vss}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=M7
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 110 620 90 {lab=sample_set_x}
C {devices/lab_pin.sym} 620 90 1 1 {name=l25 sig_type=std_logic lab=sample_set_x}
N 620 170 620 190 {lab=sample_set_y}
C {devices/lab_pin.sym} 620 190 3 1 {name=l26 sig_type=std_logic lab=sample_set_y}
N 580 140 560 140 {lab=run}
C {devices/lab_pin.sym} 560 140 0 0 {name=l27 sig_type=std_logic lab=run}
N 620 140 640 140 {lab=vss}
C {devices/lab_pin.sym} 640 140 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M8
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 270 620 250 {lab=sample_set_y}
C {devices/lab_pin.sym} 620 250 1 1 {name=l29 sig_type=std_logic lab=sample_set_y}
N 620 330 620 350 {lab=vss}
C {devices/lab_pin.sym} 620 350 3 1 {name=l30 sig_type=std_logic lab=vss}
N 580 300 560 300 {lab=sampled_b}
C {devices/lab_pin.sym} 560 300 0 0 {name=l31 sig_type=std_logic lab=sampled_b}
N 620 300 640 300 {lab=vss}
C {devices/lab_pin.sym} 640 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {NAND3 set 0.42/0.84: fires only while run differs
from the latch, so it is static while run
holds and the LO switches no node} 690 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -500 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1180 -530 1180 -550 {lab=vdd}
C {devices/lab_pin.sym} 1180 -550 1 1 {name=l33 sig_type=std_logic lab=vdd}
N 1180 -470 1180 -450 {lab=sample_reset_b}
C {devices/lab_pin.sym} 1180 -450 3 1 {name=l34 sig_type=std_logic lab=sample_reset_b}
N 1140 -500 1120 -500 {lab=in}
C {devices/lab_pin.sym} 1120 -500 0 0 {name=l35 sig_type=std_logic lab=in}
N 1180 -500 1200 -500 {lab=vdd}
C {devices/lab_pin.sym} 1200 -500 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -340 0 0 {name=M10
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1180 -370 1180 -390 {lab=vdd}
C {devices/lab_pin.sym} 1180 -390 1 1 {name=l37 sig_type=std_logic lab=vdd}
N 1180 -310 1180 -290 {lab=sample_reset_b}
C {devices/lab_pin.sym} 1180 -290 3 1 {name=l38 sig_type=std_logic lab=sample_reset_b}
N 1140 -340 1120 -340 {lab=run_b}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l39 sig_type=std_logic lab=run_b}
N 1180 -340 1200 -340 {lab=vdd}
C {devices/lab_pin.sym} 1200 -340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -180 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1180 -210 1180 -230 {lab=vdd}
C {devices/lab_pin.sym} 1180 -230 1 1 {name=l41 sig_type=std_logic lab=vdd}
N 1180 -150 1180 -130 {lab=sample_reset_b}
C {devices/lab_pin.sym} 1180 -130 3 1 {name=l42 sig_type=std_logic lab=sample_reset_b}
N 1140 -180 1120 -180 {lab=sampled}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l43 sig_type=std_logic lab=sampled}
N 1180 -180 1200 -180 {lab=vdd}
C {devices/lab_pin.sym} 1200 -180 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -20 0 0 {name=M12
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 -50 1180 -70 {lab=sample_reset_b}
C {devices/lab_pin.sym} 1180 -70 1 1 {name=l45 sig_type=std_logic lab=sample_reset_b}
N 1180 10 1180 30 {lab=sample_reset_x}
C {devices/lab_pin.sym} 1180 30 3 1 {name=l46 sig_type=std_logic lab=sample_reset_x}
N 1140 -20 1120 -20 {lab=in}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l47 sig_type=std_logic lab=in}
N 1180 -20 1200 -20 {lab=vss}
C {devices/lab_pin.sym} 1200 -20 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 140 0 0 {name=M13
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 110 1180 90 {lab=sample_reset_x}
C {devices/lab_pin.sym} 1180 90 1 1 {name=l49 sig_type=std_logic lab=sample_reset_x}
N 1180 170 1180 190 {lab=sample_reset_y}
C {devices/lab_pin.sym} 1180 190 3 1 {name=l50 sig_type=std_logic lab=sample_reset_y}
N 1140 140 1120 140 {lab=run_b}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l51 sig_type=std_logic lab=run_b}
N 1180 140 1200 140 {lab=vss}
C {devices/lab_pin.sym} 1200 140 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=M14
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 270 1180 250 {lab=sample_reset_y}
C {devices/lab_pin.sym} 1180 250 1 1 {name=l53 sig_type=std_logic lab=sample_reset_y}
N 1180 330 1180 350 {lab=vss}
C {devices/lab_pin.sym} 1180 350 3 1 {name=l54 sig_type=std_logic lab=vss}
N 1140 300 1120 300 {lab=sampled}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l55 sig_type=std_logic lab=sampled}
N 1180 300 1200 300 {lab=vss}
C {devices/lab_pin.sym} 1200 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {NAND3 reset, as the set} 1250 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -500 0 0 {name=M15
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1740 -530 1740 -550 {lab=vdd}
C {devices/lab_pin.sym} 1740 -550 1 1 {name=l57 sig_type=std_logic lab=vdd}
N 1740 -470 1740 -450 {lab=sampled}
C {devices/lab_pin.sym} 1740 -450 3 1 {name=l58 sig_type=std_logic lab=sampled}
N 1700 -500 1680 -500 {lab=sample_set_b}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l59 sig_type=std_logic lab=sample_set_b}
N 1740 -500 1760 -500 {lab=vdd}
C {devices/lab_pin.sym} 1760 -500 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -340 0 0 {name=M16
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1740 -370 1740 -390 {lab=vdd}
C {devices/lab_pin.sym} 1740 -390 1 1 {name=l61 sig_type=std_logic lab=vdd}
N 1740 -310 1740 -290 {lab=sampled}
C {devices/lab_pin.sym} 1740 -290 3 1 {name=l62 sig_type=std_logic lab=sampled}
N 1700 -340 1680 -340 {lab=sampled_b}
C {devices/lab_pin.sym} 1680 -340 0 0 {name=l63 sig_type=std_logic lab=sampled_b}
N 1740 -340 1760 -340 {lab=vdd}
C {devices/lab_pin.sym} 1760 -340 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -180 0 0 {name=M17
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1740 -210 1740 -230 {lab=sampled}
C {devices/lab_pin.sym} 1740 -230 1 1 {name=l65 sig_type=std_logic lab=sampled}
N 1740 -150 1740 -130 {lab=sampled_x}
C {devices/lab_pin.sym} 1740 -130 3 1 {name=l66 sig_type=std_logic lab=sampled_x}
N 1700 -180 1680 -180 {lab=sample_set_b}
C {devices/lab_pin.sym} 1680 -180 0 0 {name=l67 sig_type=std_logic lab=sample_set_b}
N 1740 -180 1760 -180 {lab=vss}
C {devices/lab_pin.sym} 1760 -180 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -20 0 0 {name=M18
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1740 -50 1740 -70 {lab=sampled_x}
C {devices/lab_pin.sym} 1740 -70 1 1 {name=l69 sig_type=std_logic lab=sampled_x}
N 1740 10 1740 30 {lab=vss}
C {devices/lab_pin.sym} 1740 30 3 1 {name=l70 sig_type=std_logic lab=vss}
N 1700 -20 1680 -20 {lab=sampled_b}
C {devices/lab_pin.sym} 1680 -20 0 0 {name=l71 sig_type=std_logic lab=sampled_b}
N 1740 -20 1760 -20 {lab=vss}
C {devices/lab_pin.sym} 1760 -20 0 1 {name=l72 sig_type=std_logic lab=vss}
T {NAND2 pair 1.0/1.0: wider than minimum to resolve
faster when run changes at the falling LO edge} 1810 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -500 0 0 {name=M19
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2300 -530 2300 -550 {lab=vdd}
C {devices/lab_pin.sym} 2300 -550 1 1 {name=l73 sig_type=std_logic lab=vdd}
N 2300 -470 2300 -450 {lab=sampled_b}
C {devices/lab_pin.sym} 2300 -450 3 1 {name=l74 sig_type=std_logic lab=sampled_b}
N 2260 -500 2240 -500 {lab=sample_reset_b}
C {devices/lab_pin.sym} 2240 -500 0 0 {name=l75 sig_type=std_logic lab=sample_reset_b}
N 2300 -500 2320 -500 {lab=vdd}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -340 0 0 {name=M20
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2300 -370 2300 -390 {lab=vdd}
C {devices/lab_pin.sym} 2300 -390 1 1 {name=l77 sig_type=std_logic lab=vdd}
N 2300 -310 2300 -290 {lab=sampled_b}
C {devices/lab_pin.sym} 2300 -290 3 1 {name=l78 sig_type=std_logic lab=sampled_b}
N 2260 -340 2240 -340 {lab=sampled}
C {devices/lab_pin.sym} 2240 -340 0 0 {name=l79 sig_type=std_logic lab=sampled}
N 2300 -340 2320 -340 {lab=vdd}
C {devices/lab_pin.sym} 2320 -340 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -180 0 0 {name=M21
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2300 -210 2300 -230 {lab=sampled_b}
C {devices/lab_pin.sym} 2300 -230 1 1 {name=l81 sig_type=std_logic lab=sampled_b}
N 2300 -150 2300 -130 {lab=sampled_b_x}
C {devices/lab_pin.sym} 2300 -130 3 1 {name=l82 sig_type=std_logic lab=sampled_b_x}
N 2260 -180 2240 -180 {lab=sample_reset_b}
C {devices/lab_pin.sym} 2240 -180 0 0 {name=l83 sig_type=std_logic lab=sample_reset_b}
N 2300 -180 2320 -180 {lab=vss}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -20 0 0 {name=M22
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2300 -50 2300 -70 {lab=sampled_b_x}
C {devices/lab_pin.sym} 2300 -70 1 1 {name=l85 sig_type=std_logic lab=sampled_b_x}
N 2300 10 2300 30 {lab=vss}
C {devices/lab_pin.sym} 2300 30 3 1 {name=l86 sig_type=std_logic lab=vss}
N 2260 -20 2240 -20 {lab=sampled}
C {devices/lab_pin.sym} 2240 -20 0 0 {name=l87 sig_type=std_logic lab=sampled}
N 2300 -20 2320 -20 {lab=vss}
C {devices/lab_pin.sym} 2320 -20 0 1 {name=l88 sig_type=std_logic lab=vss}
T {holding latch, open while in is low} 560 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M23
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 570 620 550 {lab=vdd}
C {devices/lab_pin.sym} 620 550 1 1 {name=l89 sig_type=std_logic lab=vdd}
N 620 630 620 650 {lab=hold_set_x}
C {devices/lab_pin.sym} 620 650 3 1 {name=l90 sig_type=std_logic lab=hold_set_x}
N 580 600 560 600 {lab=sampled_b}
C {devices/lab_pin.sym} 560 600 0 0 {name=l91 sig_type=std_logic lab=sampled_b}
N 620 600 640 600 {lab=vdd}
C {devices/lab_pin.sym} 640 600 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 760 0 0 {name=M24
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 730 620 710 {lab=hold_set_x}
C {devices/lab_pin.sym} 620 710 1 1 {name=l93 sig_type=std_logic lab=hold_set_x}
N 620 790 620 810 {lab=hold_set}
C {devices/lab_pin.sym} 620 810 3 1 {name=l94 sig_type=std_logic lab=hold_set}
N 580 760 560 760 {lab=in}
C {devices/lab_pin.sym} 560 760 0 0 {name=l95 sig_type=std_logic lab=in}
N 620 760 640 760 {lab=vdd}
C {devices/lab_pin.sym} 640 760 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=M25
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 890 620 870 {lab=hold_set}
C {devices/lab_pin.sym} 620 870 1 1 {name=l97 sig_type=std_logic lab=hold_set}
N 620 950 620 970 {lab=vss}
C {devices/lab_pin.sym} 620 970 3 1 {name=l98 sig_type=std_logic lab=vss}
N 580 920 560 920 {lab=in}
C {devices/lab_pin.sym} 560 920 0 0 {name=l99 sig_type=std_logic lab=in}
N 620 920 640 920 {lab=vss}
C {devices/lab_pin.sym} 640 920 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1080 0 0 {name=M26
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 1050 620 1030 {lab=hold_set}
C {devices/lab_pin.sym} 620 1030 1 1 {name=l101 sig_type=std_logic lab=hold_set}
N 620 1110 620 1130 {lab=vss}
C {devices/lab_pin.sym} 620 1130 3 1 {name=l102 sig_type=std_logic lab=vss}
N 580 1080 560 1080 {lab=sampled_b}
C {devices/lab_pin.sym} 560 1080 0 0 {name=l103 sig_type=std_logic lab=sampled_b}
N 620 1080 640 1080 {lab=vss}
C {devices/lab_pin.sym} 640 1080 0 1 {name=l104 sig_type=std_logic lab=vss}
T {NOR2 set 1.0/0.42: high while in is low and run is
sampled high; static while stopped} 690 575 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 600 0 0 {name=M27
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 570 1180 550 {lab=held_b}
C {devices/lab_pin.sym} 1180 550 1 1 {name=l105 sig_type=std_logic lab=held_b}
N 1180 630 1180 650 {lab=vss}
C {devices/lab_pin.sym} 1180 650 3 1 {name=l106 sig_type=std_logic lab=vss}
N 1140 600 1120 600 {lab=hold_set}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l107 sig_type=std_logic lab=hold_set}
N 1180 600 1200 600 {lab=vss}
C {devices/lab_pin.sym} 1200 600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {set NMOS 1.0 um: pulls held_b low against the keeper} 1250 575 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 600 0 0 {name=M28
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1740 570 1740 550 {lab=vdd}
C {devices/lab_pin.sym} 1740 550 1 1 {name=l109 sig_type=std_logic lab=vdd}
N 1740 630 1740 650 {lab=held_b_x}
C {devices/lab_pin.sym} 1740 650 3 1 {name=l110 sig_type=std_logic lab=held_b_x}
N 1700 600 1680 600 {lab=in}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l111 sig_type=std_logic lab=in}
N 1740 600 1760 600 {lab=vdd}
C {devices/lab_pin.sym} 1760 600 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 760 0 0 {name=M29
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1740 730 1740 710 {lab=held_b_x}
C {devices/lab_pin.sym} 1740 710 1 1 {name=l113 sig_type=std_logic lab=held_b_x}
N 1740 790 1740 810 {lab=held_b}
C {devices/lab_pin.sym} 1740 810 3 1 {name=l114 sig_type=std_logic lab=held_b}
N 1700 760 1680 760 {lab=sampled}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l115 sig_type=std_logic lab=sampled}
N 1740 760 1760 760 {lab=vdd}
C {devices/lab_pin.sym} 1760 760 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {reset PMOS 1.5 um in series, in next to vdd:
clears the latch while in is low and run is
sampled low, and overrides the keeper NMOS} 1810 575 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 600 0 0 {name=M30
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2300 570 2300 550 {lab=vdd}
C {devices/lab_pin.sym} 2300 550 1 1 {name=l117 sig_type=std_logic lab=vdd}
N 2300 630 2300 650 {lab=held_b}
C {devices/lab_pin.sym} 2300 650 3 1 {name=l118 sig_type=std_logic lab=held_b}
N 2260 600 2240 600 {lab=enable}
C {devices/lab_pin.sym} 2240 600 0 0 {name=l119 sig_type=std_logic lab=enable}
N 2300 600 2320 600 {lab=vdd}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 760 0 0 {name=M31
L=1
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2300 730 2300 710 {lab=held_b}
C {devices/lab_pin.sym} 2300 710 1 1 {name=l121 sig_type=std_logic lab=held_b}
N 2300 790 2300 810 {lab=vss}
C {devices/lab_pin.sym} 2300 810 3 1 {name=l122 sig_type=std_logic lab=vss}
N 2260 760 2240 760 {lab=enable}
C {devices/lab_pin.sym} 2240 760 0 0 {name=l123 sig_type=std_logic lab=enable}
N 2300 760 2320 760 {lab=vss}
C {devices/lab_pin.sym} 2320 760 0 1 {name=l124 sig_type=std_logic lab=vss}
T {keeper 0.42/1 both: weak, so that the set NMOS
and the reset PMOS override it} 2370 575 0 0 0.25 0.25 {}
T {output AND} 2960 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=M32
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3020 -530 3020 -550 {lab=vdd}
C {devices/lab_pin.sym} 3020 -550 1 1 {name=l125 sig_type=std_logic lab=vdd}
N 3020 -470 3020 -450 {lab=enable}
C {devices/lab_pin.sym} 3020 -450 3 1 {name=l126 sig_type=std_logic lab=enable}
N 2980 -500 2960 -500 {lab=held_b}
C {devices/lab_pin.sym} 2960 -500 0 0 {name=l127 sig_type=std_logic lab=held_b}
N 3020 -500 3040 -500 {lab=vdd}
C {devices/lab_pin.sym} 3040 -500 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -340 0 0 {name=M33
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3020 -370 3020 -390 {lab=enable}
C {devices/lab_pin.sym} 3020 -390 1 1 {name=l129 sig_type=std_logic lab=enable}
N 3020 -310 3020 -290 {lab=vss}
C {devices/lab_pin.sym} 3020 -290 3 1 {name=l130 sig_type=std_logic lab=vss}
N 2980 -340 2960 -340 {lab=held_b}
C {devices/lab_pin.sym} 2960 -340 0 0 {name=l131 sig_type=std_logic lab=held_b}
N 3020 -340 3040 -340 {lab=vss}
C {devices/lab_pin.sym} 3040 -340 0 1 {name=l132 sig_type=std_logic lab=vss}
T {inverter 1.5/0.84: buffers the latch from the
wide NAND2 inputs, and switches only
when run does} 3090 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -500 0 0 {name=M34
L=0.15
W=6.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3580 -530 3580 -550 {lab=vdd}
C {devices/lab_pin.sym} 3580 -550 1 1 {name=l133 sig_type=std_logic lab=vdd}
N 3580 -470 3580 -450 {lab=gated_b}
C {devices/lab_pin.sym} 3580 -450 3 1 {name=l134 sig_type=std_logic lab=gated_b}
N 3540 -500 3520 -500 {lab=in}
C {devices/lab_pin.sym} 3520 -500 0 0 {name=l135 sig_type=std_logic lab=in}
N 3580 -500 3600 -500 {lab=vdd}
C {devices/lab_pin.sym} 3600 -500 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -340 0 0 {name=M35
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3580 -370 3580 -390 {lab=vdd}
C {devices/lab_pin.sym} 3580 -390 1 1 {name=l137 sig_type=std_logic lab=vdd}
N 3580 -310 3580 -290 {lab=gated_b}
C {devices/lab_pin.sym} 3580 -290 3 1 {name=l138 sig_type=std_logic lab=gated_b}
N 3540 -340 3520 -340 {lab=enable}
C {devices/lab_pin.sym} 3520 -340 0 0 {name=l139 sig_type=std_logic lab=enable}
N 3580 -340 3600 -340 {lab=vdd}
C {devices/lab_pin.sym} 3600 -340 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3560 -180 0 0 {name=M36
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3580 -210 3580 -230 {lab=gated_b}
C {devices/lab_pin.sym} 3580 -230 1 1 {name=l141 sig_type=std_logic lab=gated_b}
N 3580 -150 3580 -130 {lab=gated_x}
C {devices/lab_pin.sym} 3580 -130 3 1 {name=l142 sig_type=std_logic lab=gated_x}
N 3540 -180 3520 -180 {lab=enable}
C {devices/lab_pin.sym} 3520 -180 0 0 {name=l143 sig_type=std_logic lab=enable}
N 3580 -180 3600 -180 {lab=vss}
C {devices/lab_pin.sym} 3600 -180 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3560 -20 0 0 {name=M37
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3580 -50 3580 -70 {lab=gated_x}
C {devices/lab_pin.sym} 3580 -70 1 1 {name=l145 sig_type=std_logic lab=gated_x}
N 3580 10 3580 30 {lab=vss}
C {devices/lab_pin.sym} 3580 30 3 1 {name=l146 sig_type=std_logic lab=vss}
N 3540 -20 3520 -20 {lab=in}
C {devices/lab_pin.sym} 3520 -20 0 0 {name=l147 sig_type=std_logic lab=in}
N 3580 -20 3600 -20 {lab=vss}
C {devices/lab_pin.sym} 3600 -20 0 1 {name=l148 sig_type=std_logic lab=vss}
T {NAND2 6.5/4 with in next to the rail, so the LO
cannot pump charge from vdd through the stack
node while stopped; the in PMOS sets the duty
cycle, the 1 um enable PMOS only holds gated_b} 3650 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4120 -500 0 0 {name=M38
L=0.15
W=11
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 4140 -530 4140 -550 {lab=vdd}
C {devices/lab_pin.sym} 4140 -550 1 1 {name=l149 sig_type=std_logic lab=vdd}
N 4140 -470 4140 -450 {lab=out}
C {devices/lab_pin.sym} 4140 -450 3 1 {name=l150 sig_type=std_logic lab=out}
N 4100 -500 4080 -500 {lab=gated_b}
C {devices/lab_pin.sym} 4080 -500 0 0 {name=l151 sig_type=std_logic lab=gated_b}
N 4140 -500 4160 -500 {lab=vdd}
C {devices/lab_pin.sym} 4160 -500 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4120 -340 0 0 {name=M39
L=0.15
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4140 -370 4140 -390 {lab=out}
C {devices/lab_pin.sym} 4140 -390 1 1 {name=l153 sig_type=std_logic lab=out}
N 4140 -310 4140 -290 {lab=vss}
C {devices/lab_pin.sym} 4140 -290 3 1 {name=l154 sig_type=std_logic lab=vss}
N 4100 -340 4080 -340 {lab=gated_b}
C {devices/lab_pin.sym} 4080 -340 0 0 {name=l155 sig_type=std_logic lab=gated_b}
N 4140 -340 4160 -340 {lab=vss}
C {devices/lab_pin.sym} 4160 -340 0 1 {name=l156 sig_type=std_logic lab=vss}
T {inverter 11/5: drives the delay line's 14 um
input with about 50 ps edges at tt} 4210 -525 0 0 0.25 0.25 {}
