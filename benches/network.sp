* Output network, load seen by the arrays at 900 MHz

.include spice/foudra_output_network.spice

.param f_lo=900e6
* Fundamental of a 0 to vdd square wave
.param vfund={2*vdd/3.14159265}
* On-resistance of one array side, 31 units in parallel (unit bench)
.param rsw=6

* Code 62: both arrays at full code. Each side is its fundamental source behind
* the switch resistance and 31 unit capacitors; p and m sides are in antiphase.
vmp_a mp_a_src 0 dc 0 ac {vfund} 0
vmm_a mm_a_src 0 dc 0 ac {vfund} 180
vpp_a pp_a_src 0 dc 0 ac {vfund} 0
vpm_a pm_a_src 0 dc 0 ac {vfund} 180
rmp_a mp_a_src mp_a_bot {rsw}
rmm_a mm_a_src mm_a_bot {rsw}
rpp_a pp_a_src pp_a_bot {rsw}
rpm_a pm_a_src pm_a_bot {rsw}
xcmp_a main_p_a mp_a_bot sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
xcmm_a main_m_a mm_a_bot sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
xcpp_a peak_p_a pp_a_bot sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
xcpm_a peak_m_a pm_a_bot sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
xnet_a main_p_a main_m_a peak_p_a peak_m_a out_a 0 foudra_output_network
rload_a out_a 0 50

* Code 31: main array full, peaking array idle with its bottom plates grounded
vmp_b mp_b_src 0 dc 0 ac {vfund} 0
vmm_b mm_b_src 0 dc 0 ac {vfund} 180
rmp_b mp_b_src mp_b_bot {rsw}
rmm_b mm_b_src mm_b_bot {rsw}
vpp_b pp_b_src 0 dc 0 ac 0
vpm_b pm_b_src 0 dc 0 ac 0
rpp_b pp_b_src pp_b_bot {rsw}
rpm_b pm_b_src pm_b_bot {rsw}
xcmp_b main_p_b mp_b_bot sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
xcmm_b main_m_b mm_b_bot sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
xcpp_b peak_p_b pp_b_bot sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
xcpm_b peak_m_b pm_b_bot sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
xnet_b main_p_b main_m_b peak_p_b peak_m_b out_b 0 foudra_output_network
rload_b out_b 0 50

.ac lin 1 {f_lo} {f_lo}

.control
run
* Load that a main array side sees behind its own capacitors, where it should be resistive
let z62 = v(mp_a_bot) / (-i(vmp_a))
let z31 = v(mp_b_bot) / (-i(vmp_b))
* Real power into the network at the four top plates, and into the load
let pin62 = 0.5 * real(v(main_p_a) * conj(-i(vmp_a)) + v(main_m_a) * conj(-i(vmm_a)) + v(peak_p_a) * conj(-i(vpp_a)) + v(peak_m_a) * conj(-i(vpm_a)))
let pin31 = 0.5 * real(v(main_p_b) * conj(-i(vmp_b)) + v(main_m_b) * conj(-i(vmm_b)) + v(peak_p_b) * conj(-i(vpp_b)) + v(peak_m_b) * conj(-i(vpm_b)))
let pout62 = 0.5 * mag(v(out_a))^2 / 50
let pout31 = 0.5 * mag(v(out_b))^2 / 50
let r_main62_ohm = real(z62)
let x_main62_ohm = imag(z62)
let r_main31_ohm = real(z31)
let x_main31_ohm = imag(z31)
let eff62_pct = 100 * pout62 / pin62
let eff31_pct = 100 * pout31 / pin31
let pout62_est_dbm = 10 * log10(pout62 / 1e-3)
let pout31_est_dbm = 10 * log10(pout31 / 1e-3)
let detune62_deg = 180 / pi * ph(z62)
let detune31_deg = 180 / pi * ph(z31)
print r_main62_ohm x_main62_ohm r_main31_ohm x_main31_ohm eff62_pct eff31_pct pout62_est_dbm pout31_est_dbm detune62_deg detune31_deg
.endc
