* Trimmed LO delay line, trim codes 0 to 7 side by side

.param f_lo=900e6
.param t_lo={1/f_lo}

* Supply the delay lines apart from the buffers, to read their current
vvdd vdd 0 {vdd}
vvdd_delay vdd_delay 0 {vdd}

* Drive each code from its own LO through 50 ohm, into a phase compensation at code 0 and
* an LO buffer with loaded rails, as in the core

* Code 0
vlo0 lo_src0 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo0 lo_src0 in0 50
rtrim0_2 trim0_2 0 1k
rtrim0_1 trim0_1 0 1k
rtrim0_0 trim0_0 0 1k
xdelay0 in0 out0 trim0_2 trim0_1 trim0_0 vdd_delay 0 foudra_delay_line
xcomp0 out0 comp0 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer0 comp0 p0 m0 vdd 0 foudra_lo_buffer
cp0 p0 0 220f
cm0 m0 0 220f

* Code 1
vlo1 lo_src1 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo1 lo_src1 in1 50
rtrim1_2 trim1_2 0 1k
rtrim1_1 trim1_1 0 1k
rtrim1_0 trim1_0 vdd 1k
xdelay1 in1 out1 trim1_2 trim1_1 trim1_0 vdd_delay 0 foudra_delay_line
xcomp1 out1 comp1 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer1 comp1 p1 m1 vdd 0 foudra_lo_buffer
cp1 p1 0 220f
cm1 m1 0 220f

* Code 2
vlo2 lo_src2 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo2 lo_src2 in2 50
rtrim2_2 trim2_2 0 1k
rtrim2_1 trim2_1 vdd 1k
rtrim2_0 trim2_0 0 1k
xdelay2 in2 out2 trim2_2 trim2_1 trim2_0 vdd_delay 0 foudra_delay_line
xcomp2 out2 comp2 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer2 comp2 p2 m2 vdd 0 foudra_lo_buffer
cp2 p2 0 220f
cm2 m2 0 220f

* Code 3
vlo3 lo_src3 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo3 lo_src3 in3 50
rtrim3_2 trim3_2 0 1k
rtrim3_1 trim3_1 vdd 1k
rtrim3_0 trim3_0 vdd 1k
xdelay3 in3 out3 trim3_2 trim3_1 trim3_0 vdd_delay 0 foudra_delay_line
xcomp3 out3 comp3 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer3 comp3 p3 m3 vdd 0 foudra_lo_buffer
cp3 p3 0 220f
cm3 m3 0 220f

* Code 4
vlo4 lo_src4 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo4 lo_src4 in4 50
rtrim4_2 trim4_2 vdd 1k
rtrim4_1 trim4_1 0 1k
rtrim4_0 trim4_0 0 1k
xdelay4 in4 out4 trim4_2 trim4_1 trim4_0 vdd_delay 0 foudra_delay_line
xcomp4 out4 comp4 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer4 comp4 p4 m4 vdd 0 foudra_lo_buffer
cp4 p4 0 220f
cm4 m4 0 220f

* Code 5
vlo5 lo_src5 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo5 lo_src5 in5 50
rtrim5_2 trim5_2 vdd 1k
rtrim5_1 trim5_1 0 1k
rtrim5_0 trim5_0 vdd 1k
xdelay5 in5 out5 trim5_2 trim5_1 trim5_0 vdd_delay 0 foudra_delay_line
xcomp5 out5 comp5 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer5 comp5 p5 m5 vdd 0 foudra_lo_buffer
cp5 p5 0 220f
cm5 m5 0 220f

* Code 6
vlo6 lo_src6 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo6 lo_src6 in6 50
rtrim6_2 trim6_2 vdd 1k
rtrim6_1 trim6_1 vdd 1k
rtrim6_0 trim6_0 0 1k
xdelay6 in6 out6 trim6_2 trim6_1 trim6_0 vdd_delay 0 foudra_delay_line
xcomp6 out6 comp6 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer6 comp6 p6 m6 vdd 0 foudra_lo_buffer
cp6 p6 0 220f
cm6 m6 0 220f

* Code 7
vlo7 lo_src7 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo7 lo_src7 in7 50
rtrim7_2 trim7_2 vdd 1k
rtrim7_1 trim7_1 vdd 1k
rtrim7_0 trim7_0 vdd 1k
xdelay7 in7 out7 trim7_2 trim7_1 trim7_0 vdd_delay 0 foudra_delay_line
xcomp7 out7 comp7 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer7 comp7 p7 m7 vdd 0 foudra_lo_buffer
cp7 p7 0 220f
cm7 m7 0 220f

.option klu
.save v(vdd) v(in0) v(out0) v(in1) v(out1) v(in2) v(out2) v(in3) v(out3) v(in4) v(out4) v(in5) v(out5) v(in6) v(out6) v(in7) v(out7) i(vvdd_delay)

.control
* Run five LO cycles
tran 2p 5.7n 0 2p
let half = v(vdd)[length(v(vdd)) - 1] / 2
let period = 1 / 900e6
let start = 4 * period - 20e-12
let stop = start + period

* Measure delays over the last whole cycle
let rise = vector(8)
let fall = vector(8)
foreach code 0 1 2 3 4 5 6 7
  meas tran rise_c$code trig v(in$code) val=$&half rise=1 td=$&start targ v(out$code) val=$&half rise=1 td=$&start
  meas tran fall_c$code trig v(in$code) val=$&half fall=1 td=$&start targ v(out$code) val=$&half fall=1 td=$&start
  let delay_rise_c{$code}_ps = 1e12 * rise_c$code
  let delay_fall_c{$code}_ps = 1e12 * fall_c$code
  let rise[$code] = delay_rise_c{$code}_ps
  let fall[$code] = delay_fall_c{$code}_ps
end

* Measure duty cycle
foreach code 0 4 7
  meas tran high_time_c$code trig v(out$code) val=$&half rise=1 td=$&start targ v(out$code) val=$&half fall=1 td=$&start
  let duty_c{$code}_pct = 100 * high_time_c$code / period
end

* Read the levels 60 ps ahead of the next input edge. That edge couples about
* 40 mV into the output by its own 50 % crossing.
foreach code 0 7
  meas tran in_fall_c$code when v(in$code)=$&half fall=1 td=$&start
  meas tran in_rise_c$code when v(in$code)=$&half rise=2 td=$&start
  let before_fall = in_fall_c$code - 60e-12
  let before_rise = in_rise_c$code - 60e-12
  meas tran high_c$code find v(out$code) at=$&before_fall
  meas tran low_c$code find v(out$code) at=$&before_rise
  let high_c{$code}_v = high_c$code
  let low_c{$code}_v = low_c$code
end

* Find the step per code on both edges
let rise_steps = rise[0,6] - rise[1,7]
let fall_steps = fall[0,6] - fall[1,7]
let extremes = vector(2)
let extremes[0] = vecmin(rise_steps)
let extremes[1] = vecmin(fall_steps)
let lsb_min_ps = vecmin(extremes)
let extremes[0] = vecmax(rise_steps)
let extremes[1] = vecmax(fall_steps)
let lsb_max_ps = vecmax(extremes)

* Collect duty cycle and level extremes
let duty = vector(3)
let duty[0] = duty_c0_pct
let duty[1] = duty_c4_pct
let duty[2] = duty_c7_pct
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let levels = vector(2)
let levels[0] = high_c0_v
let levels[1] = high_c7_v
let high_min_v = vecmin(levels)
let levels[0] = low_c0_v
let levels[1] = low_c7_v
let low_max_v = vecmax(levels)

* Longest delay over both edges, and the swing as a share of the supply
let edges = vector(2)
let edges[0] = vecmax(rise)
let edges[1] = vecmax(fall)
let delay_max_ps = vecmax(edges)
let swing_pct = 100 * (high_min_v - low_max_v) / (2 * half)

* Average the current of one delay line
meas tran delay_current avg i(vvdd_delay) from=$&start to=$&stop
let supply_ua = -1e6 * delay_current / 8

* Print the figures
print delay_rise_c0_ps delay_rise_c1_ps delay_rise_c2_ps delay_rise_c3_ps delay_rise_c4_ps delay_rise_c5_ps delay_rise_c6_ps delay_rise_c7_ps
print delay_fall_c0_ps delay_fall_c1_ps delay_fall_c2_ps delay_fall_c3_ps delay_fall_c4_ps delay_fall_c5_ps delay_fall_c6_ps delay_fall_c7_ps
print lsb_min_ps lsb_max_ps duty_c0_pct duty_c4_pct duty_c7_pct duty_min_pct duty_max_pct
print high_c0_v high_c7_v low_c0_v low_c7_v high_min_v low_max_v supply_ua delay_max_ps swing_pct
.endc
