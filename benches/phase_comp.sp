* Phase compensation: delay against the code, both LO edges

.param f_lo=900e6
.param t_lo={1/f_lo}

* The code-31 copy has its own supply, so that its current can be read apart
vvdd vdd 0 {vdd}
vvdd_comp vdd_comp 0 {vdd}
vlo lo_src 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})

* One copy a code, each fed by its own stand-in inverter, 2/5, and loaded by the LO buffer's input stage, 1.5/3
xsource_p0 in0 lo_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xsource_n0 in0 lo_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcomp0 in0 out0 0 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xload_p0 load0 out0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xload_n0 load0 out0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xsource_p4 in4 lo_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xsource_n4 in4 lo_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcomp4 in4 out4 vdd 0 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xload_p4 load4 out4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xload_n4 load4 out4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xsource_p8 in8 lo_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xsource_n8 in8 lo_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcomp8 in8 out8 vdd vdd 0 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xload_p8 load8 out8 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xload_n8 load8 out8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xsource_p12 in12 lo_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xsource_n12 in12 lo_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcomp12 in12 out12 vdd vdd vdd 0 0 0 0 0 0 vdd 0 foudra_phase_comp
xload_p12 load12 out12 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xload_n12 load12 out12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xsource_p16 in16 lo_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xsource_n16 in16 lo_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcomp16 in16 out16 vdd vdd vdd vdd 0 0 0 0 0 vdd 0 foudra_phase_comp
xload_p16 load16 out16 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xload_n16 load16 out16 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xsource_p20 in20 lo_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xsource_n20 in20 lo_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcomp20 in20 out20 vdd vdd vdd vdd vdd 0 0 0 0 vdd 0 foudra_phase_comp
xload_p20 load20 out20 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xload_n20 load20 out20 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xsource_p24 in24 lo_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xsource_n24 in24 lo_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcomp24 in24 out24 vdd vdd vdd vdd vdd vdd 0 0 0 vdd 0 foudra_phase_comp
xload_p24 load24 out24 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xload_n24 load24 out24 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xsource_p28 in28 lo_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xsource_n28 in28 lo_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcomp28 in28 out28 vdd vdd vdd vdd vdd vdd vdd 0 0 vdd 0 foudra_phase_comp
xload_p28 load28 out28 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xload_n28 load28 out28 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xsource_p31 in31 lo_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xsource_n31 in31 lo_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcomp31 in31 out31 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd_comp 0 foudra_phase_comp
xload_p31 load31 out31 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xload_n31 load31 out31 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1

.save v(vdd) v(in0) v(out0) v(in4) v(out4) v(in8) v(out8) v(in12) v(out12) v(in16) v(out16) v(in20) v(out20) v(in24) v(out24) v(in28) v(out28) v(in31) v(out31) i(vvdd_comp)

.control
tran 2p 4.5n 0 2p
let half = v(vdd)[length(v(vdd)) - 1] / 2

* Edges after two settling periods; out follows in
let missing = 0
meas tran in_rise0 when v(in0)=$&half rise=1 td=2.2n
meas tran in_fall0 when v(in0)=$&half fall=1 td=2.2n
meas tran out_rise0 when v(out0)=$&half rise=1 td=$&in_rise0
meas tran out_fall0 when v(out0)=$&half fall=1 td=$&in_fall0
meas tran out_next_fall0 when v(out0)=$&half fall=1 td=$&out_rise0
meas tran in_next_fall0 when v(in0)=$&half fall=1 td=$&in_rise0
if in_next_fall0 le in_rise0
  let missing = missing + 1
end
if out_rise0 le in_rise0
  let missing = missing + 1
end
if out_fall0 le in_fall0
  let missing = missing + 1
end
if out_next_fall0 le out_rise0
  let missing = missing + 1
end
let rise0 = 1e12 * (out_rise0 - in_rise0)
let fall0 = 1e12 * (out_fall0 - in_fall0)
meas tran in_rise4 when v(in4)=$&half rise=1 td=2.2n
meas tran in_fall4 when v(in4)=$&half fall=1 td=2.2n
meas tran out_rise4 when v(out4)=$&half rise=1 td=$&in_rise4
meas tran out_fall4 when v(out4)=$&half fall=1 td=$&in_fall4
meas tran out_next_fall4 when v(out4)=$&half fall=1 td=$&out_rise4
if out_rise4 le in_rise4
  let missing = missing + 1
end
if out_fall4 le in_fall4
  let missing = missing + 1
end
if out_next_fall4 le out_rise4
  let missing = missing + 1
end
let rise4 = 1e12 * (out_rise4 - in_rise4)
let fall4 = 1e12 * (out_fall4 - in_fall4)
meas tran in_rise8 when v(in8)=$&half rise=1 td=2.2n
meas tran in_fall8 when v(in8)=$&half fall=1 td=2.2n
meas tran out_rise8 when v(out8)=$&half rise=1 td=$&in_rise8
meas tran out_fall8 when v(out8)=$&half fall=1 td=$&in_fall8
meas tran out_next_fall8 when v(out8)=$&half fall=1 td=$&out_rise8
if out_rise8 le in_rise8
  let missing = missing + 1
end
if out_fall8 le in_fall8
  let missing = missing + 1
end
if out_next_fall8 le out_rise8
  let missing = missing + 1
end
let rise8 = 1e12 * (out_rise8 - in_rise8)
let fall8 = 1e12 * (out_fall8 - in_fall8)
meas tran in_rise12 when v(in12)=$&half rise=1 td=2.2n
meas tran in_fall12 when v(in12)=$&half fall=1 td=2.2n
meas tran out_rise12 when v(out12)=$&half rise=1 td=$&in_rise12
meas tran out_fall12 when v(out12)=$&half fall=1 td=$&in_fall12
meas tran out_next_fall12 when v(out12)=$&half fall=1 td=$&out_rise12
if out_rise12 le in_rise12
  let missing = missing + 1
end
if out_fall12 le in_fall12
  let missing = missing + 1
end
if out_next_fall12 le out_rise12
  let missing = missing + 1
end
let rise12 = 1e12 * (out_rise12 - in_rise12)
let fall12 = 1e12 * (out_fall12 - in_fall12)
meas tran in_rise16 when v(in16)=$&half rise=1 td=2.2n
meas tran in_fall16 when v(in16)=$&half fall=1 td=2.2n
meas tran out_rise16 when v(out16)=$&half rise=1 td=$&in_rise16
meas tran out_fall16 when v(out16)=$&half fall=1 td=$&in_fall16
meas tran out_next_fall16 when v(out16)=$&half fall=1 td=$&out_rise16
if out_rise16 le in_rise16
  let missing = missing + 1
end
if out_fall16 le in_fall16
  let missing = missing + 1
end
if out_next_fall16 le out_rise16
  let missing = missing + 1
end
let rise16 = 1e12 * (out_rise16 - in_rise16)
let fall16 = 1e12 * (out_fall16 - in_fall16)
meas tran in_rise20 when v(in20)=$&half rise=1 td=2.2n
meas tran in_fall20 when v(in20)=$&half fall=1 td=2.2n
meas tran out_rise20 when v(out20)=$&half rise=1 td=$&in_rise20
meas tran out_fall20 when v(out20)=$&half fall=1 td=$&in_fall20
meas tran out_next_fall20 when v(out20)=$&half fall=1 td=$&out_rise20
if out_rise20 le in_rise20
  let missing = missing + 1
end
if out_fall20 le in_fall20
  let missing = missing + 1
end
if out_next_fall20 le out_rise20
  let missing = missing + 1
end
let rise20 = 1e12 * (out_rise20 - in_rise20)
let fall20 = 1e12 * (out_fall20 - in_fall20)
meas tran in_rise24 when v(in24)=$&half rise=1 td=2.2n
meas tran in_fall24 when v(in24)=$&half fall=1 td=2.2n
meas tran out_rise24 when v(out24)=$&half rise=1 td=$&in_rise24
meas tran out_fall24 when v(out24)=$&half fall=1 td=$&in_fall24
meas tran out_next_fall24 when v(out24)=$&half fall=1 td=$&out_rise24
if out_rise24 le in_rise24
  let missing = missing + 1
end
if out_fall24 le in_fall24
  let missing = missing + 1
end
if out_next_fall24 le out_rise24
  let missing = missing + 1
end
let rise24 = 1e12 * (out_rise24 - in_rise24)
let fall24 = 1e12 * (out_fall24 - in_fall24)
meas tran in_rise28 when v(in28)=$&half rise=1 td=2.2n
meas tran in_fall28 when v(in28)=$&half fall=1 td=2.2n
meas tran out_rise28 when v(out28)=$&half rise=1 td=$&in_rise28
meas tran out_fall28 when v(out28)=$&half fall=1 td=$&in_fall28
meas tran out_next_fall28 when v(out28)=$&half fall=1 td=$&out_rise28
if out_rise28 le in_rise28
  let missing = missing + 1
end
if out_fall28 le in_fall28
  let missing = missing + 1
end
if out_next_fall28 le out_rise28
  let missing = missing + 1
end
let rise28 = 1e12 * (out_rise28 - in_rise28)
let fall28 = 1e12 * (out_fall28 - in_fall28)
meas tran in_rise31 when v(in31)=$&half rise=1 td=2.2n
meas tran in_fall31 when v(in31)=$&half fall=1 td=2.2n
meas tran out_rise31 when v(out31)=$&half rise=1 td=$&in_rise31
meas tran out_fall31 when v(out31)=$&half fall=1 td=$&in_fall31
meas tran out_next_fall31 when v(out31)=$&half fall=1 td=$&out_rise31
meas tran in_next_fall31 when v(in31)=$&half fall=1 td=$&in_rise31
if in_next_fall31 le in_rise31
  let missing = missing + 1
end
if out_rise31 le in_rise31
  let missing = missing + 1
end
if out_fall31 le in_fall31
  let missing = missing + 1
end
if out_next_fall31 le out_rise31
  let missing = missing + 1
end
let rise31 = 1e12 * (out_rise31 - in_rise31)
let fall31 = 1e12 * (out_fall31 - in_fall31)
if missing gt 0
  echo "phase_comp: $&missing edges were not found in their windows"
  quit 1
end

* Delay at the ends of the code range, both edges
let delay_code0_rise_ps = rise0
let delay_code0_fall_ps = fall0
let delay_code31_rise_ps = rise31
let delay_code31_fall_ps = fall31
let ranges = vector(2)
let ranges[0] = rise31 - rise0
let ranges[1] = fall31 - fall0
let comp_range_ps = vecmin(ranges)

* Steps between the codes 0, 4, 8 ... 28, 31, the larger and smaller of both edges
let steps = vector(16)
let steps[0] = rise4 - rise0
let steps[1] = fall4 - fall0
let steps[2] = rise8 - rise4
let steps[3] = fall8 - fall4
let steps[4] = rise12 - rise8
let steps[5] = fall12 - fall8
let steps[6] = rise16 - rise12
let steps[7] = fall16 - fall12
let steps[8] = rise20 - rise16
let steps[9] = fall20 - fall16
let steps[10] = rise24 - rise20
let steps[11] = fall24 - fall20
let steps[12] = rise28 - rise24
let steps[13] = fall28 - fall24
let steps[14] = rise31 - rise28
let steps[15] = fall31 - fall28
let step_max_ps = vecmax(steps)
let step_min_ps = vecmin(steps)

* Duty cycle at the output, and its change from the input
let duty_code0_pct = 100 * (out_next_fall0 - out_rise0) * 900e6
let duty_code31_pct = 100 * (out_next_fall31 - out_rise31) * 900e6
let duty_change_code0_pct = duty_code0_pct - 100 * (in_next_fall0 - in_rise0) * 900e6
let duty_change_code31_pct = duty_code31_pct - 100 * (in_next_fall31 - in_rise31) * 900e6

* Supply power at code 31, over two LO periods
meas tran comp_current_a avg i(vvdd_comp) from=2.2222n to=4.4444n
let comp_power_mw = -1e3 * comp_current_a * v(vdd)[length(v(vdd)) - 1]

print delay_code0_rise_ps delay_code0_fall_ps delay_code31_rise_ps delay_code31_fall_ps comp_range_ps
print step_max_ps step_min_ps duty_code0_pct duty_code31_pct duty_change_code0_pct duty_change_code31_pct comp_power_mw
.endc
