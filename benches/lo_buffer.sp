* LO buffer: antiphase skew, and drive delay against the enables

.include spice/foudra_array.spice
.include spice/foudra_output_network.spice

.param f_lo=900e6
.param t_lo={1/f_lo}

* The buffers have their own supply, so that their current can be read apart
vvdd vdd 0 {vdd}
vvdd_buffer vdd_buffer 0 {vdd}

* Both buffers take the same LO; one array has every enable high, the other every enable low
vlo lo_src 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo lo_src lo_in 50
xbuffer_on lo_in on_pp on_pn on_mp on_mn vdd_buffer 0 foudra_lo_buffer
xbuffer_off lo_in off_pp off_pn off_mp off_mn vdd_buffer 0 foudra_lo_buffer
ren_on en_on vdd 1k
ren_off en_off 0 1k
xarray_on on_pp on_pn on_mp on_mn en_on en_on en_on en_on en_on en_on en_on en_on en_on main_p main_m vdd 0 foudra_array
xarray_off off_pp off_pn off_mp off_mn en_off en_off en_off en_off en_off en_off en_off en_off en_off peak_p peak_m vdd 0 foudra_array
xnetwork main_p main_m peak_p peak_m out 0 foudra_output_network
rload out 0 50

.option klu
.save v(vdd) v(lo_in) v(xbuffer_on.a3) v(xbuffer_on.b3) v(on_pp) v(on_pn) v(on_mp) v(on_mn) v(off_pp) v(off_pn) v(off_mp) v(off_mn) i(vvdd_buffer)

.control
tran 5p 8n 0 10p
let half = v(vdd)[length(v(vdd)) - 1] / 2
let quarter = 0.25 / 900e6
let period = 1 / 900e6
* Edges of the enabled buffer after each LO edge
meas tran in_rise when v(lo_in)=$&half rise=1 td=5.5n
meas tran pp_rise when v(on_pp)=$&half rise=1 td=$&in_rise
meas tran pn_rise when v(on_pn)=$&half rise=1 td=$&in_rise
meas tran in_fall when v(lo_in)=$&half fall=1 td=5.5n
meas tran mp_rise when v(on_mp)=$&half rise=1 td=$&in_fall
meas tran mn_rise when v(on_mn)=$&half rise=1 td=$&in_fall
meas tran pp_fall when v(on_pp)=$&half fall=1 td=$&in_fall
* True and complement at the end of the phase split, on both LO edges
meas tran a3_rise when v(xbuffer_on.a3)=$&half rise=1 td=$&in_rise
meas tran b3_fall when v(xbuffer_on.b3)=$&half fall=1 td=$&in_rise
meas tran a3_fall when v(xbuffer_on.a3)=$&half fall=1 td=$&in_fall
meas tran b3_rise when v(xbuffer_on.b3)=$&half rise=1 td=$&in_fall
meas tran pn_fall when v(on_pn)=$&half fall=1 td=$&in_fall
* The same edges of the buffer whose array is disabled
let from = pp_rise - quarter
meas tran off_pp_rise when v(off_pp)=$&half rise=1 td=$&from
let from = pn_rise - quarter
meas tran off_pn_rise when v(off_pn)=$&half rise=1 td=$&from
let from = pp_fall - quarter
meas tran off_pp_fall when v(off_pp)=$&half fall=1 td=$&from
let from = pn_fall - quarter
meas tran off_pn_fall when v(off_pn)=$&half fall=1 td=$&from
* True and complement skew, and the delay mismatch of the two sides' drives
let skew_split_rise_ps = 1e12 * (a3_rise - b3_fall)
let skew_split_fall_ps = 1e12 * (a3_fall - b3_rise)
let skews = vector(2)
let skews[0] = skew_split_rise_ps
let skews[1] = skew_split_fall_ps
let antiphase_skew_ps = vecmax(abs(skews))
* Half-period error between the p and m drives, which is the duty-cycle error
let side_delay_mismatch_ps = 1e12 * ((pp_rise - in_rise) - (mp_rise - in_fall))
let enable_shift_pdrv_rise_ps = 1e12 * (off_pp_rise - pp_rise)
let enable_shift_ndrv_rise_ps = 1e12 * (off_pn_rise - pn_rise)
let enable_shift_pdrv_fall_ps = 1e12 * (off_pp_fall - pp_fall)
let enable_shift_ndrv_fall_ps = 1e12 * (off_pn_fall - pn_fall)
let shifts = vector(4)
let shifts[0] = enable_shift_pdrv_rise_ps
let shifts[1] = enable_shift_ndrv_rise_ps
let shifts[2] = enable_shift_pdrv_fall_ps
let shifts[3] = enable_shift_ndrv_fall_ps
let enable_delay_change_ps = vecmax(abs(shifts))
* Rail dead time: pdrv rises before ndrv, and ndrv falls before pdrv
let rail_dead_rise_ps = 1e12 * (pn_rise - pp_rise)
let rail_dead_fall_ps = 1e12 * (pp_fall - pn_fall)
let deads = vector(2)
let deads[0] = rail_dead_rise_ps
let deads[1] = rail_dead_fall_ps
let rail_dead_min_ps = vecmin(deads)
meas tran buffer_current_a avg i(vvdd_buffer) from=4.4444n to=7.7778n
let buffer_power_mw = -1e3 * buffer_current_a * v(vdd)[length(v(vdd)) - 1] / 2
print skew_split_rise_ps skew_split_fall_ps antiphase_skew_ps side_delay_mismatch_ps enable_shift_pdrv_rise_ps enable_shift_ndrv_rise_ps
print enable_shift_pdrv_fall_ps enable_shift_ndrv_fall_ps enable_delay_change_ps rail_dead_rise_ps rail_dead_fall_ps rail_dead_min_ps buffer_power_mw
.endc
