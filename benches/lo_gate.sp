* Peaking LO gate: starts and stops at eight phases of the LO

.param f_lo=900e6
.param t_lo={1/f_lo}

* Supply the gates apart from the delay lines and buffers, to read their current
vvdd vdd 0 {vdd}
vvdd_gate vdd_gate 0 {vdd}

* Hold the delay lines at trim code 4 (100)
rtrim_2 trim_2 vdd 1k
rtrim_1 trim_1 0 1k
rtrim_0 trim_0 0 1k

* Start and stop each copy at its own phase. run rises k/8 of an LO period later in
* copy k, and falls a further 1/16 later, so the sixteen edges cover the period. run
* comes from a register, here 100 ps edges through 1 kohm, and the gate output sees an
* estimated 10 fF of wire to the delay line.

* Phase 0
vlo0 lo_src0 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo0 lo_src0 in0 50
vrun0 run_src0 0 pulse(0 {vdd} {3*t_lo+0*t_lo/8} 100p 100p {7*t_lo+t_lo/16} {40*t_lo})
rrun0 run_src0 run0 1k
xgate0 in0 run0 gated0 vdd_gate 0 foudra_lo_gate
cwire_gated0 gated0 0 10f
xdelay0 gated0 delayed0 trim_2 trim_1 trim_0 vdd 0 foudra_delay_line
xcomp0 delayed0 comp0 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer0 comp0 p0 m0 vdd 0 foudra_lo_buffer
cp0 p0 0 220f
cm0 m0 0 220f

* Phase 1
vlo1 lo_src1 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo1 lo_src1 in1 50
vrun1 run_src1 0 pulse(0 {vdd} {3*t_lo+1*t_lo/8} 100p 100p {7*t_lo+t_lo/16} {40*t_lo})
rrun1 run_src1 run1 1k
xgate1 in1 run1 gated1 vdd_gate 0 foudra_lo_gate
cwire_gated1 gated1 0 10f
xdelay1 gated1 delayed1 trim_2 trim_1 trim_0 vdd 0 foudra_delay_line
xcomp1 delayed1 comp1 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer1 comp1 p1 m1 vdd 0 foudra_lo_buffer
cp1 p1 0 220f
cm1 m1 0 220f

* Phase 2
vlo2 lo_src2 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo2 lo_src2 in2 50
vrun2 run_src2 0 pulse(0 {vdd} {3*t_lo+2*t_lo/8} 100p 100p {7*t_lo+t_lo/16} {40*t_lo})
rrun2 run_src2 run2 1k
xgate2 in2 run2 gated2 vdd_gate 0 foudra_lo_gate
cwire_gated2 gated2 0 10f
xdelay2 gated2 delayed2 trim_2 trim_1 trim_0 vdd 0 foudra_delay_line
xcomp2 delayed2 comp2 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer2 comp2 p2 m2 vdd 0 foudra_lo_buffer
cp2 p2 0 220f
cm2 m2 0 220f

* Phase 3
vlo3 lo_src3 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo3 lo_src3 in3 50
vrun3 run_src3 0 pulse(0 {vdd} {3*t_lo+3*t_lo/8} 100p 100p {7*t_lo+t_lo/16} {40*t_lo})
rrun3 run_src3 run3 1k
xgate3 in3 run3 gated3 vdd_gate 0 foudra_lo_gate
cwire_gated3 gated3 0 10f
xdelay3 gated3 delayed3 trim_2 trim_1 trim_0 vdd 0 foudra_delay_line
xcomp3 delayed3 comp3 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer3 comp3 p3 m3 vdd 0 foudra_lo_buffer
cp3 p3 0 220f
cm3 m3 0 220f

* Phase 4
vlo4 lo_src4 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo4 lo_src4 in4 50
vrun4 run_src4 0 pulse(0 {vdd} {3*t_lo+4*t_lo/8} 100p 100p {7*t_lo+t_lo/16} {40*t_lo})
rrun4 run_src4 run4 1k
xgate4 in4 run4 gated4 vdd_gate 0 foudra_lo_gate
cwire_gated4 gated4 0 10f
xdelay4 gated4 delayed4 trim_2 trim_1 trim_0 vdd 0 foudra_delay_line
xcomp4 delayed4 comp4 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer4 comp4 p4 m4 vdd 0 foudra_lo_buffer
cp4 p4 0 220f
cm4 m4 0 220f

* Phase 5
vlo5 lo_src5 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo5 lo_src5 in5 50
vrun5 run_src5 0 pulse(0 {vdd} {3*t_lo+5*t_lo/8} 100p 100p {7*t_lo+t_lo/16} {40*t_lo})
rrun5 run_src5 run5 1k
xgate5 in5 run5 gated5 vdd_gate 0 foudra_lo_gate
cwire_gated5 gated5 0 10f
xdelay5 gated5 delayed5 trim_2 trim_1 trim_0 vdd 0 foudra_delay_line
xcomp5 delayed5 comp5 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer5 comp5 p5 m5 vdd 0 foudra_lo_buffer
cp5 p5 0 220f
cm5 m5 0 220f

* Phase 6
vlo6 lo_src6 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo6 lo_src6 in6 50
vrun6 run_src6 0 pulse(0 {vdd} {3*t_lo+6*t_lo/8} 100p 100p {7*t_lo+t_lo/16} {40*t_lo})
rrun6 run_src6 run6 1k
xgate6 in6 run6 gated6 vdd_gate 0 foudra_lo_gate
cwire_gated6 gated6 0 10f
xdelay6 gated6 delayed6 trim_2 trim_1 trim_0 vdd 0 foudra_delay_line
xcomp6 delayed6 comp6 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer6 comp6 p6 m6 vdd 0 foudra_lo_buffer
cp6 p6 0 220f
cm6 m6 0 220f

* Phase 7
vlo7 lo_src7 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo7 lo_src7 in7 50
vrun7 run_src7 0 pulse(0 {vdd} {3*t_lo+7*t_lo/8} 100p 100p {7*t_lo+t_lo/16} {40*t_lo})
rrun7 run_src7 run7 1k
xgate7 in7 run7 gated7 vdd_gate 0 foudra_lo_gate
cwire_gated7 gated7 0 10f
xdelay7 gated7 delayed7 trim_2 trim_1 trim_0 vdd 0 foudra_delay_line
xcomp7 delayed7 comp7 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xbuffer7 comp7 p7 m7 vdd 0 foudra_lo_buffer
cp7 p7 0 220f
cm7 m7 0 220f

* Start with the latches cleared. The gate has no reset and clears itself within one LO
* period while run is low, but an operating point can leave a latch metastable.
.ic v(xgate0.sampled)=0 v(xgate0.enable)=0 v(xgate1.sampled)=0 v(xgate1.enable)=0 v(xgate2.sampled)=0 v(xgate2.enable)=0 v(xgate3.sampled)=0 v(xgate3.enable)=0
.ic v(xgate4.sampled)=0 v(xgate4.enable)=0 v(xgate5.sampled)=0 v(xgate5.enable)=0 v(xgate6.sampled)=0 v(xgate6.enable)=0 v(xgate7.sampled)=0 v(xgate7.enable)=0

.option klu
.save v(vdd) i(vvdd) i(vvdd_gate) i(vlo0)
.save v(in0) v(run0) v(gated0) v(in1) v(run1) v(gated1) v(in2) v(run2) v(gated2) v(in3) v(run3) v(gated3) v(in4) v(run4) v(gated4) v(in5) v(run5) v(gated5) v(in6) v(run6) v(gated6) v(in7) v(run7) v(gated7)

.control
* Run 18 LO periods: starts near period 3, stops near period 10
tran 2p 20n 0 2p
let vdd_v = v(vdd)[length(v(vdd)) - 1]
let half = vdd_v / 2
let low = 0.1 * vdd_v
let high = 0.9 * vdd_v
let period = 1 / 900e6
let n = length(time)
let later = time[1,n-1]

* Count output edges at three levels and time every pulse at half supply
let pulses = vector(8)
let runts = 0
let high_min = period
let low_min = period
let latency_max = 0
let after_stop_max = 0
let stray = 0
foreach k 0 1 2 3 4 5 6 7
  let above = v(gated$k) gt half
  let ups_mid = (above[1,n-1] - above[0,n-2]) gt 0.5
  let above = v(gated$k) gt low
  let ups_low = (above[1,n-1] - above[0,n-2]) gt 0.5
  let above = v(gated$k) gt high
  let ups_high = (above[1,n-1] - above[0,n-2]) gt 0.5
  let count = mean(ups_mid) * length(ups_mid)
  let pulses[$k] = count
  let runts = runts + abs(mean(ups_low - ups_high) * length(ups_low))

  meas tran run_rise_$k when v(run$k)=$&half rise=1
  meas tran run_fall_$k when v(run$k)=$&half fall=1
  meas tran first_rise_$k when v(gated$k)=$&half rise=1
  let latency = (first_rise_$k - run_rise_$k) / period
  let latency_max = latency_max + (latency - latency_max) * (latency gt latency_max)

  * Pulses before the start, and pulses that begin after the stop
  let started = later gt run_rise_$k
  let stray = stray + mean(ups_mid * (1 - started)) * length(ups_mid)
  let stopped = later gt run_fall_$k
  let after_stop = mean(ups_mid * stopped) * length(ups_mid)
  let after_stop_max = after_stop_max + (after_stop - after_stop_max) * (after_stop gt after_stop_max)
  let beyond = later gt (run_fall_$k + period)
  let stray = stray + mean(ups_mid * beyond) * length(ups_mid)

  * Time each high pulse and each low gap between pulses
  let j = 1
  while j <= count
    meas tran pulse_rise when v(gated$k)=$&half rise=$&j
    meas tran pulse_fall when v(gated$k)=$&half fall=$&j
    let width = pulse_fall - pulse_rise
    let high_min = high_min + (width - high_min) * (width lt high_min)
    if j > 1
      let gap = pulse_rise - last_fall
      let low_min = low_min + (gap - low_min) * (gap lt low_min)
    end
    let last_fall = pulse_fall
    let j = j + 1
  end
end
let lo_gate_pulses_min = vecmin(pulses)
let lo_gate_runts = runts
let lo_gate_stray_pulses = stray
let lo_gate_pulses_after_stop = after_stop_max
let lo_gate_start_periods = latency_max
let lo_gate_high_min_pct = 100 * high_min / (period / 2)
let lo_gate_low_min_pct = 100 * low_min / (period / 2)
let pulse_extremes = vector(2)
let pulse_extremes[0] = lo_gate_high_min_pct
let pulse_extremes[1] = lo_gate_low_min_pct
let lo_gate_pulse_min_pct = vecmin(pulse_extremes)

* Measure delay and duty cycle in the eighth period, every copy running
let start = 8 * period - 20e-12
meas tran in_rise when v(in0)=$&half rise=1 td=$&start
meas tran in_fall when v(in0)=$&half fall=1 td=$&start
meas tran out_rise when v(gated0)=$&half rise=1 td=$&start
meas tran out_fall when v(gated0)=$&half fall=1 td=$&start
let lo_gate_delay_rise_ps = 1e12 * (out_rise - in_rise)
let lo_gate_delay_fall_ps = 1e12 * (out_fall - in_fall)
let delays = vector(2)
let delays[0] = lo_gate_delay_rise_ps
let delays[1] = lo_gate_delay_fall_ps
let lo_gate_delay_ps = vecmax(delays)
let lo_gate_duty_in_pct = 100 * (in_fall - in_rise) / period
let lo_gate_duty_pct = 100 * (out_fall - out_rise) / period
let lo_gate_duty_change_pct = lo_gate_duty_pct - lo_gate_duty_in_pct

* Find the input capacitance from the charge of one rising LO edge
let edge_from = 8 * period - 5e-12
let edge_to = edge_from + period / 2
meas tran in_charge integ i(vlo0) from=$&edge_from to=$&edge_to
let lo_gate_input_cap_ff = -1e15 * in_charge / vdd_v

* Average the supply currents over three periods running and three stopped. Each
* window starts and ends a quarter period after an LO edge, where every node is
* settled, so the charge of the switched capacitances cancels out of the average.
let run_from = 6.25 * period
let run_to = run_from + 3 * period
let stop_from = 14.25 * period
let stop_to = stop_from + 3 * period
meas tran gate_running avg i(vvdd_gate) from=$&run_from to=$&run_to
meas tran gate_stopped avg i(vvdd_gate) from=$&stop_from to=$&stop_to
meas tran path_running avg i(vvdd) from=$&run_from to=$&run_to
meas tran path_stopped avg i(vvdd) from=$&stop_from to=$&stop_to
let lo_gate_running_uw = -1e6 * vdd_v * gate_running / 8
let lo_gate_stopped_current_na = -1e9 * gate_stopped / 8
let lo_gate_path_running_mw = -1e3 * vdd_v * path_running / 8
let lo_gate_path_stopped_uw = -1e6 * vdd_v * path_stopped / 8

* Read the output level while stopped
let levels = vector(16)
foreach k 0 1 2 3 4 5 6 7
  meas tran stopped_max_$k max v(gated$k) from=$&stop_from to=$&stop_to
  meas tran stopped_min_$k min v(gated$k) from=$&stop_from to=$&stop_to
  let levels[$k] = abs(stopped_max_$k)
  let levels[$k + 8] = abs(stopped_min_$k)
end
let lo_gate_stopped_level_mv = 1e3 * vecmax(levels)

* Print the figures
print lo_gate_pulses_min lo_gate_runts lo_gate_stray_pulses lo_gate_pulses_after_stop lo_gate_start_periods
print lo_gate_high_min_pct lo_gate_low_min_pct lo_gate_pulse_min_pct
print lo_gate_delay_rise_ps lo_gate_delay_fall_ps lo_gate_delay_ps lo_gate_duty_in_pct lo_gate_duty_pct lo_gate_duty_change_pct
print lo_gate_input_cap_ff lo_gate_running_uw lo_gate_stopped_current_na lo_gate_path_running_mw lo_gate_path_stopped_uw lo_gate_stopped_level_mv
.endc
