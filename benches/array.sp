* Foudra arrays with static enables, plate timing and output phase per code

.include spice/foudra_output_network.spice
.include params/trim.spice

.param f_lo=900e6
.param t_lo={1/f_lo}
.param code=2
.param main_code={min(code, 31)}
.param peak_code={max(code - 31, 0)}

vvdd vdd 0 {vdd}

* LO, 0 to vdd with 50 ps edges through 50 ohm, into both delay lines as in the core
vlo lo_src 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
rlo lo_src lo_in 50
cwire_lo_in lo_in 0 20f

* Trim pins: peaking path at the recorded code, main path at code 4
vtrim2 trim2_src 0 {vdd*floor(trim_code/4)}
vtrim1 trim1_src 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0_src 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim2 trim2_src trim[2] 1k
rtrim1 trim1_src trim[1] 1k
rtrim0 trim0_src trim[0] 1k

* LO paths, with the peaking gate running above code 31 as the decoder sets it
vrun run_src 0 {vdd*(code > 31)}
rrun run_src peak_run 1k
xgate_peak lo_in peak_run peak_gated vdd 0 foudra_lo_gate
xgate_main lo_in vdd main_gated vdd 0 foudra_lo_gate
cwire_main_gated main_gated 0 10f
cwire_peak_gated peak_gated 0 10f
xdelay_peak peak_gated peak_lo trim[2] trim[1] trim[0] vdd 0 foudra_delay_line
xdelay_main main_gated main_lo vdd 0 0 vdd 0 foudra_delay_line
cwire_main_lo main_lo 0 15f
cwire_peak_lo peak_lo 0 15f
xcomp_main main_lo main_comp main_en8 main_en7 main_en6 main_en5 main_en4 main_en3 main_en2 main_en1 main_en0
+ vdd 0 foudra_phase_comp
xcomp_peak peak_lo peak_comp peak_en8 peak_en7 peak_en6 peak_en5 peak_en4 peak_en3 peak_en2 peak_en1 peak_en0
+ vdd 0 foudra_phase_comp
xbuffer_main main_comp main_p_drv main_m_drv vdd 0 foudra_lo_buffer
xbuffer_peak peak_comp peak_p_drv peak_m_drv vdd 0 foudra_lo_buffer

* Static enables through 1 kohm, split as the decoder splits the code
vmain2 main_en2_src 0 {vdd*(floor(main_code/4) > 0)}
vmain3 main_en3_src 0 {vdd*(floor(main_code/4) > 1)}
vmain4 main_en4_src 0 {vdd*(floor(main_code/4) > 2)}
vmain5 main_en5_src 0 {vdd*(floor(main_code/4) > 3)}
vmain6 main_en6_src 0 {vdd*(floor(main_code/4) > 4)}
vmain7 main_en7_src 0 {vdd*(floor(main_code/4) > 5)}
vmain8 main_en8_src 0 {vdd*(floor(main_code/4) > 6)}
vmain1 main_en1_src 0 {vdd*(floor(main_code/2) - 2*floor(main_code/4))}
vmain0 main_en0_src 0 {vdd*(main_code - 2*floor(main_code/2))}
rmain0 main_en0_src main_en0 1k
rmain1 main_en1_src main_en1 1k
rmain2 main_en2_src main_en2 1k
rmain3 main_en3_src main_en3 1k
rmain4 main_en4_src main_en4 1k
rmain5 main_en5_src main_en5 1k
rmain6 main_en6_src main_en6 1k
rmain7 main_en7_src main_en7 1k
rmain8 main_en8_src main_en8 1k
vpeak2 peak_en2_src 0 {vdd*(floor(peak_code/4) > 0)}
vpeak3 peak_en3_src 0 {vdd*(floor(peak_code/4) > 1)}
vpeak4 peak_en4_src 0 {vdd*(floor(peak_code/4) > 2)}
vpeak5 peak_en5_src 0 {vdd*(floor(peak_code/4) > 3)}
vpeak6 peak_en6_src 0 {vdd*(floor(peak_code/4) > 4)}
vpeak7 peak_en7_src 0 {vdd*(floor(peak_code/4) > 5)}
vpeak8 peak_en8_src 0 {vdd*(floor(peak_code/4) > 6)}
vpeak1 peak_en1_src 0 {vdd*(floor(peak_code/2) - 2*floor(peak_code/4))}
vpeak0 peak_en0_src 0 {vdd*(peak_code - 2*floor(peak_code/2))}
rpeak0 peak_en0_src peak_en0 1k
rpeak1 peak_en1_src peak_en1 1k
rpeak2 peak_en2_src peak_en2 1k
rpeak3 peak_en3_src peak_en3 1k
rpeak4 peak_en4_src peak_en4 1k
rpeak5 peak_en5_src peak_en5 1k
rpeak6 peak_en6_src peak_en6 1k
rpeak7 peak_en7_src peak_en7 1k
rpeak8 peak_en8_src peak_en8 1k

* Arrays and output network: both arrays are the drawn one (foudra_core says why)
xarray_main main_p_drv main_m_drv
+ main_en8 main_en7 main_en6 main_en5 main_en4 main_en3 main_en2 main_en1 main_en0
+ main_p main_m vdd 0 foudra_main_array
xarray_peak peak_p_drv peak_m_drv
+ peak_en8 peak_en7 peak_en6 peak_en5 peak_en4 peak_en3 peak_en2 peak_en1 peak_en0
+ peak_p peak_m vdd 0 foudra_main_array
xnetwork main_p main_m peak_p peak_m out 0 foudra_output_network
rload out 0 50

.option klu
* Unit 30 (en[0]) is the one unit that the extraction names, and every main code of the sweep is odd, so it is on throughout
.save v(out) v(lo_src) i(vvdd) v(xarray_main.xunit30.p_bot) v(xarray_main.xunit30.p_gp) v(xarray_main.xunit30.p_gn) v(main_p)

.control
set wr_singlescale
set wr_vecnames
foreach sweep_code 3 17 31 62
  alterparam code = $sweep_code
  reset
  tran 5p 10n 0 10p
  let out = v(out)
  let idd = -i(vvdd)
  let lo = v(lo_src)
  let plate = v(xarray_main.xunit30.p_bot)
  let pgate = v(xarray_main.xunit30.p_gp)
  let ngate = v(xarray_main.xunit30.p_gn)
  let top = v(main_p)
  wrdata array_c{$sweep_code}.dat out idd lo plate pgate ngate top
  destroy all
end
.endc
