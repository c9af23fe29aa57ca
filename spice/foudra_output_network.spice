* Output network, lumped

* Two coupled-inductor transformers, k = 0.75, each winding Q = 10 at 900 MHz
* as a series resistor (26 nH: 14.7 ohm, 3 nH: 1.70 ohm). T1 joins main_p to peak_m
* and T2 joins peak_p to main_m; the secondaries are in series from vss to out.
* No capacitor sits across a primary: the array capacitance, two sides in series,
* resonates the whole primary inductance.
.subckt foudra_output_network main_p main_m peak_p peak_m out vss

* T1
lt1_pri main_p t1_pri 26n
rt1_pri t1_pri peak_m 14.7
lt1_sec vss t1_sec 3n
rt1_sec t1_sec sec_mid 1.70
kt1 lt1_pri lt1_sec 0.75

* T2
lt2_pri peak_p t2_pri 26n
rt2_pri t2_pri main_m 14.7
lt2_sec sec_mid t2_sec 3n
rt2_sec t2_sec sec_top 1.70
kt2 lt2_pri lt2_sec 0.75

* Series capacitor, 5.2 pF, resonates both secondaries (6 nH)
xcs sec_top out sky130_fd_pr__cap_mim_m3_1 W=50.9 L=50.9 MF=1 m=1

* DC path for the floating top plates, about 20 kohm each, far above the loop impedance
xrdc_t1 main_p vss vss sky130_fd_pr__res_high_po_0p35 L=22 mult=1 m=1
xrdc_t2 peak_p vss vss sky130_fd_pr__res_high_po_0p35 L=22 mult=1 m=1

.ends foudra_output_network
