* Switch drive: the drawn array and its LO path with no load

.param f_lo=900e6
.param t_lo={1/f_lo}

* Supplies: array, LO path and phase compensation apart, so that each power reads alone
vvdd vdd 0 {vdd}
vvdd_path vdd_path 0 {vdd}
vvdd_comp vdd_comp 0 {vdd}

* Main LO path: gate running, delay line at code 4 as in the core
vlo lo_src 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo lo_src lo_in 50
cwire_lo_in lo_in 0 20f
xgate lo_in vdd_path gated vdd_path 0 foudra_lo_gate
cwire_gated gated 0 10f
xdelay gated lo vdd_path 0 0 vdd_path 0 foudra_delay_line
cwire_lo lo 0 15f
xcomp lo comp en en en en en en en en en vdd_comp 0 foudra_phase_comp
xbuffer comp p_drv m_drv vdd_path 0 foudra_lo_buffer

* Every enable high, then every enable low
ven en_src 0 {vdd}
ren en_src en 1k

* Drawn array with its top plates floating
xarray p_drv m_drv en en en en en en en en en top_p top_m vdd 0 foudra_main_array
rfloat_p top_p 0 1meg
rfloat_m top_m 0 1meg

* On-resistance: AC current into each top plate with the LO held low; with no DC part
* these sources leave the transient alone
iac_p 0 top_p dc 0 ac 1
iac_m 0 top_m dc 0 ac 1
xreference reference 0 sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
vreference reference 0 dc 0 ac 1

.option klu
* Unit 30 (en[0]) is the one unit that the extraction names
.save v(vdd) v(vdd_path) v(p_drv) v(m_drv) v(top_p) v(top_m) v(reference) i(vreference) i(vvdd) i(vvdd_path) i(vvdd_comp)
.save v(xarray.xunit30.p_gp) v(xarray.xunit30.p_gn) v(xarray.xunit30.m_gp) v(xarray.xunit30.m_gn)

.control
set num_threads=1

* Read each side's switch resistance as the main array bench does: the conductance at
* two frequencies gives R apart from the bottom plates' capacitance, and the reference
* gives the series C. The rails rest at the levels that the LO held low gives.
op
let vdd_v = v(vdd_path)
let p_high = v(p_drv) > vdd_v / 2
set p_side_high = "$&p_high"
ac lin 3 900meg 1.8g
let w = 2 * pi * real(frequency)
let c_series = imag(-i(vreference))[0] / w[0]
let span = 1 / w[0]^2 - 1 / w[2]^2
let gp_side = real(1 / v(top_p))
let gm_side = real(1 / v(top_m))
let ron_p_side_ohm = span / ((1 / gp_side[0] - 1 / gp_side[2]) * c_series^2)
let ron_m_side_ohm = span / ((1 / gm_side[0] - 1 / gm_side[2]) * c_series^2)
if $p_side_high
  let ron_pmos_ohm = ron_p_side_ohm
  let ron_nmos_ohm = ron_m_side_ohm
else
  let ron_pmos_ohm = ron_m_side_ohm
  let ron_nmos_ohm = ron_p_side_ohm
end
let ron_mean_ohm = (ron_pmos_ohm + ron_nmos_ohm) / 2
print ron_pmos_ohm ron_nmos_ohm ron_mean_ohm
set ron_mean = "$&ron_mean_ohm"

* Every enable high: eight LO cycles, powers over the last four
tran 5p 8.8889n 0 10p
meas tran array_high_a avg i(vvdd) from=4.4444n to=8.8889n
meas tran path_high_a avg i(vvdd_path) from=4.4444n to=8.8889n
meas tran comp_high_a avg i(vvdd_comp) from=4.4444n to=8.8889n
let vdd_t = v(vdd)[0]
let lo_path_mw = -1e3 * path_high_a * vdd_t
let comp_mw = -1e3 * comp_high_a * vdd_t
let array_high_mw = -1e3 * array_high_a * vdd_t
let c_side_high_ff = 1e15 * (-array_high_a) / (vdd_t * 900e6) / 62

* Switch-gate transitions of unit 30, 10 to 90 %, from the seventh cycle
let low_level = 0.1 * vdd_t
let high_level = 0.9 * vdd_t
let edges = vector(8)
let index = 0
foreach gate p_gp p_gn m_gp m_gn
  meas tran rise_low when v(xarray.xunit30.$gate)=$&low_level rise=1 td=6.6667n
  meas tran rise_high when v(xarray.xunit30.$gate)=$&high_level rise=1 td=$&rise_low
  meas tran fall_high when v(xarray.xunit30.$gate)=$&high_level fall=1 td=6.6667n
  meas tran fall_low when v(xarray.xunit30.$gate)=$&low_level fall=1 td=$&fall_high
  let edges[index] = 1e12 * (rise_high - rise_low)
  let edges[index + 1] = 1e12 * (fall_low - fall_high)
  let index = index + 2
end
let gate_transition_ps = vecmax(edges)
let transition_p_gp_rise_ps = edges[0]
let transition_p_gp_fall_ps = edges[1]
let transition_p_gn_rise_ps = edges[2]
let transition_p_gn_fall_ps = edges[3]
print transition_p_gp_rise_ps transition_p_gp_fall_ps transition_p_gn_rise_ps transition_p_gn_fall_ps
print lo_path_mw comp_mw array_high_mw c_side_high_ff gate_transition_ps

* Switching frequency of the array alone, f_sw = 1 / (2 pi Ron C_sw)
let fsw_ghz = 1e-9 / (2 * pi * $ron_mean * 31 * c_side_high_ff * 1e-15)
print fsw_ghz

* Every enable low
alter ven dc = 0
tran 5p 8.8889n 0 10p
meas tran array_low_a avg i(vvdd) from=4.4444n to=8.8889n
meas tran path_low_a avg i(vvdd_path) from=4.4444n to=8.8889n
meas tran comp_low_a avg i(vvdd_comp) from=4.4444n to=8.8889n
let vdd_t = v(vdd)[0]
let lo_path_idle_mw = -1e3 * path_low_a * vdd_t
let comp_idle_mw = -1e3 * comp_low_a * vdd_t
let c_side_low_ff = 1e15 * (-array_low_a) / (vdd_t * 900e6) / 62
print lo_path_idle_mw comp_idle_mw c_side_low_ff
.endc

.end
