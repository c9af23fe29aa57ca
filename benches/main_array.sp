* Main array: on-resistance of one side, drawn array

vvdd vdd 0 {vdd}

* Static drive: side p with its NMOS switches on, side m with its PMOS switches on
rdrive_p p_drv 0 1k
rdrive_m m_drv vdd 1k
ren8 en8 vdd 1k
ren7 en7 vdd 1k
ren6 en6 vdd 1k
ren5 en5 vdd 1k
ren4 en4 vdd 1k
ren3 en3 vdd 1k
ren2 en2 vdd 1k
ren1 en1 vdd 1k
ren0 en0 vdd 1k
xarray p_drv m_drv en8 en7 en6 en5 en4 en3 en2 en1 en0 top_p top_m vdd 0 foudra_main_array
vac_p top_p 0 dc 0 ac 1
vac_m top_m 0 dc 0 ac 1

* Reference for the series capacitance: the 31 unit capacitors of one side. One instance
* with m = 31 is enough, because it only gives the nominal value at the corner (MF in
* the model scales mismatch, not the value).
xreference reference 0 sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95 MF=31 m=31
vreference reference 0 dc 0 ac 1

.save v(top_p) v(top_m) i(vac_p) i(vac_m) i(vreference)

.control
* The port sees the 31 units' series R and C, the bottom plates' capacitance Cb across R,
* and the port's own capacitance to ground across the whole branch. That last one adds
* only susceptance, and the conductance follows 1/G = R (1 + Cb/C)^2 + 1/(w^2 C^2 R)
* exactly, so two frequencies give the slope a = 1/(C^2 R) and the reference gives C.
* A fit of G alone for both R and C would return R (1 + Cb/C)^2, about 60 % high on
* side m. Note that coupling between top and bottom plates in an extracted layout adds
* to C but not to the reference, and reads as R (1 + Ctb/C)^2.
* This ngspice gives a single point for lin 2, so run three and use the ends.
ac lin 3 900meg 1.8g
let w = 2 * pi * real(frequency)
let reference = imag(-i(vreference)) / w
let c_series = reference[0]
let c_series_pf = 1e12 * c_series
let span = 1 / w[0]^2 - 1 / w[2]^2

* Side p, NMOS switches on
let g = real(-i(vac_p) / v(top_p))
let ron_n_ohm = span / ((1 / g[0] - 1 / g[2]) * c_series^2)

* Side m, PMOS switches on
let g = real(-i(vac_m) / v(top_m))
let ron_p_ohm = span / ((1 / g[0] - 1 / g[2]) * c_series^2)

* Judge the weaker side
let switches = vector(2)
let switches[0] = ron_n_ohm
let switches[1] = ron_p_ohm
let ron_side_ohm = vecmax(switches)
print ron_n_ohm ron_p_ohm ron_side_ohm c_series_pf
.endc

.end
