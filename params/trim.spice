* Peaking delay line trim code, read by the whole-circuit testbench
* Written by make trim (scripts/trim.py record) from the full search at tt, do not edit
* Phase step from code 31 to code 35 by trim code, deg: 0 -0.714, 1 -0.274, 2 -0.216, 3 +0.019, 4 +0.313, 5 +0.265, 6 +0.564, 7 +0.586
.param trim_code=3
