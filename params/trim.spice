* Peaking delay line trim code, read by the whole-circuit testbench
* Written by make trim (scripts/trim.py record) from the full search at tt, do not edit
* Phase step from code 31 to code 35 by trim code, deg: 0 +0.301, 1 +0.559, 2 +0.792, 3 +0.984, 4 +1.178, 5 +1.324, 6 +1.457, 7 +1.573
.param trim_code=0
