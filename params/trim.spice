* Peaking delay line trim code, read by the whole-circuit testbench
* Written by make trim (scripts/trim.py record) from the full search at tt, do not edit
* Phase step from code 31 to code 35 by trim code, deg: 0 -0.961, 1 -0.708, 2 -0.342, 3 -0.192, 4 -0.023, 5 +0.174, 6 +0.217, 7 +0.293
.param trim_code=4
