* Peaking delay line trim code, read by the whole-circuit testbench
* Written by make trim (scripts/trim.py record) from the full search at tt, do not edit
* Phase step from code 31 to code 35 by trim code, deg: 0 -0.887, 1 -0.767, 2 -0.461, 3 -0.185, 4 -0.098, 5 +0.046, 6 +0.339, 7 +0.318
.param trim_code=5
