* LO buffer: antiphase skew, rail edges and drive delay against the enables

.include spice/foudra_array.spice
.include spice/foudra_output_network.spice

.param f_lo=900e6
.param t_lo={1/f_lo}

* The buffers have their own supply, so that their current can be read apart
vvdd vdd 0 {vdd}
vvdd_buffer vdd_buffer 0 {vdd}

* Stand-in for the phase compensation's output inverter, 2/5, for an edge of about 50 ps
vlo lo_src 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
xsource_p lo_in lo_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xsource_n lo_in lo_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Both buffers take the same LO; one array has every enable high, the other every enable low
xbuffer_on lo_in on_p on_m vdd_buffer 0 foudra_lo_buffer
xbuffer_off lo_in off_p off_m vdd_buffer 0 foudra_lo_buffer
ren_on en_on vdd 1k
ren_off en_off 0 1k
xarray_on on_p on_m en_on en_on en_on en_on en_on en_on en_on en_on en_on main_p main_m vdd 0 foudra_array
xarray_off off_p off_m en_off en_off en_off en_off en_off en_off en_off en_off en_off peak_p peak_m vdd 0 foudra_array
xnetwork main_p main_m peak_p peak_m out 0 foudra_output_network
rload out 0 50

.option klu
.save v(vdd) v(lo_in) v(xbuffer_on.a3) v(xbuffer_on.b3) v(on_p) v(on_m) v(off_p) v(off_m) i(vvdd_buffer)

.control
tran 2p 6n 0 2p
let half = v(vdd)[length(v(vdd)) - 1] / 2
let low = 0.2 * half
let high = 1.8 * half
let quarter = 0.25 / 900e6

* LO edges at the buffer input, after three settling periods
meas tran in_rise when v(lo_in)=$&half rise=1 td=3.3n
meas tran in_fall when v(lo_in)=$&half fall=1 td=3.3n

* True and complement at the end of the phase split
meas tran a3_rise when v(xbuffer_on.a3)=$&half rise=1 td=$&in_rise
meas tran b3_fall when v(xbuffer_on.b3)=$&half fall=1 td=$&in_rise
meas tran a3_fall when v(xbuffer_on.a3)=$&half fall=1 td=$&in_fall
meas tran b3_rise when v(xbuffer_on.b3)=$&half rise=1 td=$&in_fall

* Rails of the enabled buffer: m_drv follows the input, p_drv is its complement
meas tran m_rise when v(on_m)=$&half rise=1 td=$&in_rise
meas tran p_fall when v(on_p)=$&half fall=1 td=$&in_rise
meas tran m_fall when v(on_m)=$&half fall=1 td=$&in_fall
meas tran p_rise when v(on_p)=$&half rise=1 td=$&in_fall

* Rail transitions, 10 to 90 %
meas tran p_rise_low when v(on_p)=$&low rise=1 td=$&in_fall
meas tran p_rise_high when v(on_p)=$&high rise=1 td=$&in_fall
meas tran p_fall_high when v(on_p)=$&high fall=1 td=$&in_rise
meas tran p_fall_low when v(on_p)=$&low fall=1 td=$&in_rise
meas tran m_rise_low when v(on_m)=$&low rise=1 td=$&in_rise
meas tran m_rise_high when v(on_m)=$&high rise=1 td=$&in_rise
meas tran m_fall_high when v(on_m)=$&high fall=1 td=$&in_fall
meas tran m_fall_low when v(on_m)=$&low fall=1 td=$&in_fall

* The same rail edges of the buffer whose array is disabled
let from = p_rise - quarter
meas tran off_p_rise when v(off_p)=$&half rise=1 td=$&from
let from = p_fall - quarter
meas tran off_p_fall when v(off_p)=$&half fall=1 td=$&from
let from = m_rise - quarter
meas tran off_m_rise when v(off_m)=$&half rise=1 td=$&from
let from = m_fall - quarter
meas tran off_m_fall when v(off_m)=$&half fall=1 td=$&from

* Check that every edge was found after the input edge that starts it
let missing = 0
if a3_rise le in_rise
  let missing = missing + 1
end
if b3_fall le in_rise
  let missing = missing + 1
end
if a3_fall le in_fall
  let missing = missing + 1
end
if b3_rise le in_fall
  let missing = missing + 1
end
if m_rise le in_rise
  let missing = missing + 1
end
if p_fall le in_rise
  let missing = missing + 1
end
if m_fall le in_fall
  let missing = missing + 1
end
if p_rise le in_fall
  let missing = missing + 1
end
if p_rise_low le in_fall
  let missing = missing + 1
end
if p_rise_high le p_rise_low
  let missing = missing + 1
end
if p_fall_high le in_rise
  let missing = missing + 1
end
if p_fall_low le p_fall_high
  let missing = missing + 1
end
if m_rise_low le in_rise
  let missing = missing + 1
end
if m_rise_high le m_rise_low
  let missing = missing + 1
end
if m_fall_high le in_fall
  let missing = missing + 1
end
if m_fall_low le m_fall_high
  let missing = missing + 1
end
if off_p_rise le in_fall
  let missing = missing + 1
end
if off_p_fall le in_rise
  let missing = missing + 1
end
if off_m_rise le in_rise
  let missing = missing + 1
end
if off_m_fall le in_fall
  let missing = missing + 1
end
if missing gt 0
  echo "lo_buffer: $&missing edges were not found in their windows"
  quit 1
end

* True and complement skew at the end of the split, and the same at the rails
let skew_split_rise_ps = 1e12 * (a3_rise - b3_fall)
let skew_split_fall_ps = 1e12 * (a3_fall - b3_rise)
let skews = vector(2)
let skews[0] = skew_split_rise_ps
let skews[1] = skew_split_fall_ps
let antiphase_skew_ps = vecmax(abs(skews))
let skew_rail_rise_ps = 1e12 * (m_rise - p_fall)
let skew_rail_fall_ps = 1e12 * (m_fall - p_rise)
let skews[0] = skew_rail_rise_ps
let skews[1] = skew_rail_fall_ps
let rail_skew_ps = vecmax(abs(skews))
let buffer_delay_ps = 1e12 * (m_rise - in_rise)

* Rail edges, the slower rail of each
let p_drv_rise_ps = 1e12 * (p_rise_high - p_rise_low)
let p_drv_fall_ps = 1e12 * (p_fall_low - p_fall_high)
let m_drv_rise_ps = 1e12 * (m_rise_high - m_rise_low)
let m_drv_fall_ps = 1e12 * (m_fall_low - m_fall_high)
let edges = vector(2)
let edges[0] = p_drv_rise_ps
let edges[1] = m_drv_rise_ps
let rail_rise_ps = vecmax(edges)
let edges[0] = p_drv_fall_ps
let edges[1] = m_drv_fall_ps
let rail_fall_ps = vecmax(edges)

* Drive delay change, all enables low against all high, every rail edge
let enable_shift_p_rise_ps = 1e12 * (off_p_rise - p_rise)
let enable_shift_p_fall_ps = 1e12 * (off_p_fall - p_fall)
let enable_shift_m_rise_ps = 1e12 * (off_m_rise - m_rise)
let enable_shift_m_fall_ps = 1e12 * (off_m_fall - m_fall)
let shifts = vector(4)
let shifts[0] = enable_shift_p_rise_ps
let shifts[1] = enable_shift_p_fall_ps
let shifts[2] = enable_shift_m_rise_ps
let shifts[3] = enable_shift_m_fall_ps
let enable_delay_change_ps = vecmax(abs(shifts))

* Supply power of one buffer with its rails, over two LO periods
meas tran buffer_current_a avg i(vvdd_buffer) from=3.3333n to=5.5556n
let buffer_power_mw = -1e3 * buffer_current_a * v(vdd)[length(v(vdd)) - 1] / 2

print skew_split_rise_ps skew_split_fall_ps antiphase_skew_ps skew_rail_rise_ps skew_rail_fall_ps rail_skew_ps buffer_delay_ps
print p_drv_rise_ps p_drv_fall_ps m_drv_rise_ps m_drv_fall_ps rail_rise_ps rail_fall_ps
print enable_shift_p_rise_ps enable_shift_p_fall_ps enable_shift_m_rise_ps enable_shift_m_fall_ps enable_delay_change_ps buffer_power_mw
.endc
