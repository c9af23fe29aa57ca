* Peaking delay line trim code, read by the whole-circuit testbench
* Written by make trim (scripts/trim.py record) from the full search at tt, do not edit
* Phase step from code 31 to code 35 by trim code, deg: 0 -1.200, 1 -0.811, 2 -0.714, 3 -0.424, 4 -0.250, 5 -0.095, 6 +0.167, 7 +0.205
.param trim_code=5
