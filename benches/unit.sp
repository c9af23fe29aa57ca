* SCPA unit cell: non-overlap and transition at the switch gates, and on-resistance

.include spice/foudra_output_network.spice

.param f_lo=900e6
.param t_lo={1/f_lo}

vvdd vdd 0 {vdd}

* Switching: the LO buffer drives the drawn array, every unit on, into the output network,
* with the idle peaking array as its capacitors and grounded bottom plates
vlo lo_src 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo lo_src lo_in 50
xbuffer lo_in p_drv m_drv vdd 0 foudra_lo_buffer
ren en_on vdd 1k
xarray p_drv m_drv en_on en_on en_on en_on en_on en_on en_on en_on en_on main_p main_m vdd 0 foudra_main_array
xpeak_p peak_p 0 sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
xpeak_m peak_m 0 sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
xnetwork main_p main_m peak_p peak_m out 0 foudra_output_network
rload out 0 50

* Thresholds: each switch as a diode at 100 nA per square
xvtn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5.3 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
ivtn vdd vtn {100n*5.3/0.15}
xvtp vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
ivtp vtp 0 {100n*16/0.15}

* On-resistance: a static unit, side p with its NMOS on and side m with its PMOS on
rstatic_en static_en vdd 1k
rstatic_p static_p 0 1k
rstatic_m static_m vdd 1k
xstatic static_p static_m static_en static_top_p static_top_m vdd 0 foudra_unit
vac_p static_top_p 0 dc 0 ac 1
vac_m static_top_m 0 dc 0 ac 1

.option klu
* Unit 30 (en[0]) is the one unit that the extraction names
.save v(vdd) v(xarray.xunit30.p_gp) v(xarray.xunit30.p_gn) v(xarray.xunit30.m_gp) v(xarray.xunit30.m_gn) v(vtn) v(vtp)
.save v(static_top_p) v(static_top_m) i(vac_p) i(vac_m)

.control
tran 5p 8n 0 10p
let vdd_v = v(vdd)[length(v(vdd)) - 1]
let vtn_v = v(vtn)[length(v(vtn)) - 1]
let vtp_v = v(vtp)[length(v(vtp)) - 1]
let low_v = 0.1 * vdd_v
let high_v = 0.9 * vdd_v
let quarter = 0.25 / 900e6

* Output rising: the NMOS gate falls through its threshold before the PMOS gate falls through vdd - |vtp|
meas tran tn_p when v(xarray.xunit30.p_gn)=$&vtn_v fall=1 td=6n
let from = tn_p - quarter
meas tran tp_p when v(xarray.xunit30.p_gp)=$&vtp_v fall=1 td=$&from
meas tran tn_m when v(xarray.xunit30.m_gn)=$&vtn_v fall=1 td=6n
let from = tn_m - quarter
meas tran tp_m when v(xarray.xunit30.m_gp)=$&vtp_v fall=1 td=$&from

* Output falling: the PMOS gate rises through vdd - |vtp| before the NMOS gate rises through its threshold
meas tran up_p when v(xarray.xunit30.p_gp)=$&vtp_v rise=1 td=6n
let from = up_p - quarter
meas tran un_p when v(xarray.xunit30.p_gn)=$&vtn_v rise=1 td=$&from
meas tran up_m when v(xarray.xunit30.m_gp)=$&vtp_v rise=1 td=6n
let from = up_m - quarter
meas tran un_m when v(xarray.xunit30.m_gn)=$&vtn_v rise=1 td=$&from

let nov_rise_p_ps = 1e12 * (tp_p - tn_p)
let nov_rise_m_ps = 1e12 * (tp_m - tn_m)
let nov_fall_p_ps = 1e12 * (un_p - up_p)
let nov_fall_m_ps = 1e12 * (un_m - up_m)
let edges = vector(4)
let edges[0] = nov_rise_p_ps
let edges[1] = nov_rise_m_ps
let edges[2] = nov_fall_p_ps
let edges[3] = nov_fall_m_ps
let nonoverlap_min_ps = vecmin(edges)
let nonoverlap_max_ps = vecmax(edges)
let vtn_threshold_v = vtn_v
let vtp_threshold_v = vdd_v - vtp_v
print nov_rise_p_ps nov_rise_m_ps nov_fall_p_ps nov_fall_m_ps nonoverlap_min_ps nonoverlap_max_ps vtn_threshold_v vtp_threshold_v

* Gate transitions, 10 to 90 %, each timed from its own start
meas tran gp_fall_start_p when v(xarray.xunit30.p_gp)=$&high_v fall=1 td=6n
meas tran gp_fall_end_p when v(xarray.xunit30.p_gp)=$&low_v fall=1 td=gp_fall_start_p
meas tran gp_rise_start_p when v(xarray.xunit30.p_gp)=$&low_v rise=1 td=6n
meas tran gp_rise_end_p when v(xarray.xunit30.p_gp)=$&high_v rise=1 td=gp_rise_start_p
meas tran gn_fall_start_p when v(xarray.xunit30.p_gn)=$&high_v fall=1 td=6n
meas tran gn_fall_end_p when v(xarray.xunit30.p_gn)=$&low_v fall=1 td=gn_fall_start_p
meas tran gn_rise_start_p when v(xarray.xunit30.p_gn)=$&low_v rise=1 td=6n
meas tran gn_rise_end_p when v(xarray.xunit30.p_gn)=$&high_v rise=1 td=gn_rise_start_p
meas tran gp_fall_start_m when v(xarray.xunit30.m_gp)=$&high_v fall=1 td=6n
meas tran gp_fall_end_m when v(xarray.xunit30.m_gp)=$&low_v fall=1 td=gp_fall_start_m
meas tran gp_rise_start_m when v(xarray.xunit30.m_gp)=$&low_v rise=1 td=6n
meas tran gp_rise_end_m when v(xarray.xunit30.m_gp)=$&high_v rise=1 td=gp_rise_start_m
meas tran gn_fall_start_m when v(xarray.xunit30.m_gn)=$&high_v fall=1 td=6n
meas tran gn_fall_end_m when v(xarray.xunit30.m_gn)=$&low_v fall=1 td=gn_fall_start_m
meas tran gn_rise_start_m when v(xarray.xunit30.m_gn)=$&low_v rise=1 td=6n
meas tran gn_rise_end_m when v(xarray.xunit30.m_gn)=$&high_v rise=1 td=gn_rise_start_m

* The PMOS gate fall pairs with the NMOS gate rise, the PMOS gate rise with the NMOS gate fall
let on_p_ps = 1e12 * max(gp_fall_end_p - gp_fall_start_p, gn_rise_end_p - gn_rise_start_p)
let off_p_ps = 1e12 * max(gp_rise_end_p - gp_rise_start_p, gn_fall_end_p - gn_fall_start_p)
let on_m_ps = 1e12 * max(gp_fall_end_m - gp_fall_start_m, gn_rise_end_m - gn_rise_start_m)
let off_m_ps = 1e12 * max(gp_rise_end_m - gp_rise_start_m, gn_fall_end_m - gn_fall_start_m)
let gate_transition_ps = max(max(on_p_ps, off_p_ps), max(on_m_ps, off_m_ps))
print on_p_ps off_p_ps on_m_ps off_m_ps gate_transition_ps

ac lin 1 900meg 900meg
* The unit capacitor has no loss of its own, so the real part is the switch
let ron_n_ohm = real(v(static_top_p) / (-i(vac_p)))
let ron_p_ohm = real(v(static_top_m) / (-i(vac_m)))
let switches = vector(2)
let switches[0] = ron_n_ohm
let switches[1] = ron_p_ohm
let ron_side_ohm = vecmax(switches) / 31
print ron_n_ohm ron_p_ohm ron_side_ohm
.endc
