* Peaking delay line trim code, read by the whole-circuit testbench
* Written by make trim (scripts/trim.py record) from the full search at tt, do not edit
* Phase step from code 31 to code 35 by trim code, deg: 0 -1.035, 1 -0.761, 2 -0.513, 3 -0.302, 4 -0.088, 5 +0.075, 6 +0.224, 7 +0.353
.param trim_code=5
