* Peaking delay line trim code, read by the whole-circuit testbench
.param trim_code=4
