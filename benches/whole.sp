* Foudra whole circuit, 16 amplitude codes in one transient

.include spice/foudra_core.spice
.include spice/foudra_output_network.spice
.include build/decoder/foudra_decoder_cosim.spice
.include params/trim.spice

.param f_lo=900e6
.param t_lo={1/f_lo}
.param cycles_per_code=8
.param t_bb={cycles_per_code/f_lo}

* Supplies: vdd feeds the delay lines, LO buffers and arrays, vddd the decoder
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}

* LO, 0 to vdd with 50 ps edges through 50 ohm
vlo lo_src 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo lo_src lo_in 50

* Baseband clock, rising at each code boundary
vbb bb_src 0 pulse(0 {vdd} 0 50p 50p {t_bb/2-50p} {t_bb})
rbb bb_src bb_clk 50

* Reset for two baseband periods, released between clock edges
vrst rst_src 0 pwl(0 0 {1.5*t_bb} 0 {1.5*t_bb+50p} {vdd})
rrst rst_src rst_n 50

* Amplitude code, changed half a period ahead of the edge that registers it:
* 2 8 12 16 20 24 28 31 35 39 43 47 51 55 59 62
vacw5 acw5_src 0 pwl(0 0 {9.5*t_bb} 0 {9.5*t_bb+50p} {vdd})
vacw4 acw4_src 0 pwl(0 0 {4.5*t_bb} 0 {4.5*t_bb+50p} {vdd} {9.5*t_bb} {vdd} {9.5*t_bb+50p} 0
+ {13.5*t_bb} 0 {13.5*t_bb+50p} {vdd})
vacw3 acw3_src 0 pwl(0 0 {2.5*t_bb} 0 {2.5*t_bb+50p} {vdd} {4.5*t_bb} {vdd} {4.5*t_bb+50p} 0
+ {6.5*t_bb} 0 {6.5*t_bb+50p} {vdd} {9.5*t_bb} {vdd} {9.5*t_bb+50p} 0 {11.5*t_bb} 0
+ {11.5*t_bb+50p} {vdd} {13.5*t_bb} {vdd} {13.5*t_bb+50p} 0 {15.5*t_bb} 0 {15.5*t_bb+50p} {vdd})
vacw2 acw2_src 0 pwl(0 0 {3.5*t_bb} 0 {3.5*t_bb+50p} {vdd} {4.5*t_bb} {vdd} {4.5*t_bb+50p} 0
+ {5.5*t_bb} 0 {5.5*t_bb+50p} {vdd} {6.5*t_bb} {vdd} {6.5*t_bb+50p} 0 {7.5*t_bb} 0
+ {7.5*t_bb+50p} {vdd} {9.5*t_bb} {vdd} {9.5*t_bb+50p} 0 {10.5*t_bb} 0 {10.5*t_bb+50p} {vdd}
+ {11.5*t_bb} {vdd} {11.5*t_bb+50p} 0 {12.5*t_bb} 0 {12.5*t_bb+50p} {vdd} {13.5*t_bb} {vdd}
+ {13.5*t_bb+50p} 0 {14.5*t_bb} 0 {14.5*t_bb+50p} {vdd} {15.5*t_bb} {vdd} {15.5*t_bb+50p} 0
+ {16.5*t_bb} 0 {16.5*t_bb+50p} {vdd})
vacw1 acw1_src 0 pwl(0 0 {1.5*t_bb} 0 {1.5*t_bb+50p} {vdd} {2.5*t_bb} {vdd} {2.5*t_bb+50p} 0
+ {8.5*t_bb} 0 {8.5*t_bb+50p} {vdd})
vacw0 acw0_src 0 pwl(0 0 {8.5*t_bb} 0 {8.5*t_bb+50p} {vdd} {16.5*t_bb} {vdd} {16.5*t_bb+50p} 0)
racw5 acw5_src acw[5] 50
racw4 acw4_src acw[4] 50
racw3 acw3_src acw[3] 50
racw2 acw2_src acw[2] 50
racw1 acw1_src acw[1] 50
racw0 acw0_src acw[0] 50

* Trim code from the committed parameter file
vtrim2 trim2_src 0 {vdd*floor(trim_code/4)}
vtrim1 trim1_src 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0_src 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim2 trim2_src trim[2] 1k
rtrim1 trim1_src trim[1] 1k
rtrim0 trim0_src trim[0] 1k

* Circuit
xcore lo_in bb_clk rst_n acw[5] acw[4] acw[3] acw[2] acw[1] acw[0] trim[2] trim[1] trim[0]
+ main_p main_m peak_p peak_m vdd vddd 0 foudra_core
xnetwork main_p main_m peak_p peak_m out 0 foudra_output_network
rload out 0 50

.option klu
.save v(out) v(lo_src) i(vvdd)
* Steps of at most 10 ps: at 20 ps the AM-PM of the array testbench read 0.9 degree
* from its value at 5 ps, at 10 ps 0.03 (Design failures, "Whole circuit at another
* truncation tolerance")
.tran 5p {18*t_bb} 0 10p

.control
* The decoder's XSPICE devices lower ngspice's truncation tolerance to 1 for the
* whole circuit; hold it at 7, as in the decks without the decoder
set xtrtol=7
run
let out = v(out)
let idd = -i(vvdd)
let lo = v(lo_src)
set wr_singlescale
set wr_vecnames
wrdata whole.dat out idd lo
.endc
