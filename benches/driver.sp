altshift driver settling, break-before-make and energy on a B32 load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/altshift_driver.spice

.param vdd=1.8 vref=1.2 vcm=0.9

* supplies and reference pins
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc vref_pin 0 {vref}
rref vref_pin vref_node 50
cref vref_node 0 10p
vrefmeter vref_node vref 0
vcmsrc vcm_pin 0 {vcm}
rcm vcm_pin vcm 50
ccm vcm 0 10p

* digital controls, 100 ohm and 0.2 ns edges
vhiz hiz_src 0 pwl(0 0 180n 0 180.2n {vdd} 220n {vdd} 220.2n 0 300n 0)
rhiz hiz_src hiz 100
vd d_src 0 pwl(0 0 20n 0 20.2n {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 300n {vdd})
rd d_src d 100

xdut bot vref hiz d vdd vss altshift_driver

* b32 plate and the rest of the array to ac ground
xcb0 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb1 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb2 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb3 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb4 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb5 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb6 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb7 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb8 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb9 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb10 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb11 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb12 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb13 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb14 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb15 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb17 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb18 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb19 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb20 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb21 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb22 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb23 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb24 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb25 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb26 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb27 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb28 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb29 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb30 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb31 top bot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr0 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr1 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr2 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr3 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr4 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr5 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr6 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr7 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr8 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr9 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr10 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr11 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr12 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr13 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr14 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr15 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr16 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr17 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr18 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr19 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr20 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr21 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr22 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr23 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr24 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr25 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr26 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr27 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr28 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr29 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr30 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr31 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr32 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* top plate bias through 1 Tohm, which moves the floating plate by far less than a microvolt per step
rtop top vcm 1e12

* the default charge tolerance of 1e-14 C is 10 mV on a 1 fF node and upsets the stacked nodes
.options method=gear chgtol=1e-16
.control
set num_threads=1
save v(top) v(bot) v(vref) v(vdd) i(vsupply) i(vrefmeter) @m.xdut.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmn.msky130_fd_pr__nfet_01v8[id]
tran 10p 300n

let ip = abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8_lvt[id])
let in = abs(@m.xdut.xmn.msky130_fd_pr__nfet_01v8[id])
let both = (ip + in - abs(ip - in))/2
let psupply = -v(vdd)*i(vsupply)
let iref = i(vrefmeter)

* rise to vref, fall to vss, and from high impedance to vref
let edges = vector(3)
let edges[0] = 20.1n
let edges[1] = 100.1n
let edges[2] = 220.1n
let tau = vector(3)
let settle = vector(3)
let late = vector(3)
let overlap = vector(3)
let energy = vector(3)
let qref = vector(3)
let k = 0
while k < 3
  let t0 = edges[k]
  let tfin = t0 + 75n
  meas tran vfinal find v(top) at=$&tfin
  meas tran vstart find v(top) at=$&t0
  let step = abs(vfinal - vstart)
  let err = abs(v(top) - vfinal)
  let e10 = 0.1*step
  let e1 = 0.01*step
  meas tran t10 when err=$&e10 fall=last from=$&t0 to=$&tfin
  meas tran t1 when err=$&e1 fall=last from=$&t0 to=$&tfin
  meas tran tq when err=0.3m fall=last from=$&t0 to=$&tfin
  let t31 = t0 + 31n
  meas tran e31 find err at=$&t31
  let tstop = t0 + 10n
  let tpre = t0 - 1n
  let tlong = t0 + 60n
  meas tran qboth integ both from=$&tpre to=$&tstop
  meas tran esup integ psupply from=$&tpre to=$&tlong
  meas tran qr integ iref from=$&tpre to=$&tlong
  let tau[k] = (t1 - t10)/ln(10)
  let settle[k] = tq - t0
  let late[k] = e31
  let overlap[k] = qboth
  let energy[k] = esup
  let qref[k] = qr
  let k = k + 1
end

meas tran iidle avg i(vsupply) from=290n to=300n
let idle_na = -iidle*1e9
let tau_ns = vecmax(tau)*1e9
let settle_ns = vecmax(settle)*1e9
let err31_mv = vecmax(late)*1e3
let overlap_fc = vecmax(overlap)*1e15
let energy_fj = vecmax(energy)*1e15
let qref_rise_fc = qref[0]*1e15
let qref_fall_fc = qref[1]*1e15
print tau_ns settle_ns err31_mv overlap_fc energy_fj qref_rise_fc qref_fall_fc idle_na
.endc
.end
