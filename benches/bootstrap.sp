altshift bootstrap tracking, boosted levels, droop and start from discharged capacitors
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/altshift_bootstrap.spice
.include $ROOT/cells/altshift_driver.spice

.param vdd=1.8 vref=1.2 vcm=0.9

* supplies and pins
vboost vdd 0 {vdd}
vdriver vdd_drv 0 {vdd}
vground vss 0 0
vrefsrc vref_pin 0 {vref}
rref vref_pin vref 50
cref vref 0 10p
vcmsrc vcm_pin 0 {vcm}
rcm vcm_pin vcm 50
ccm vcm 0 10p

* input, 1 kohm source stepped while the switches are open
vinsrc vin_src 0 pwl(0 {vref} 700n {vref} 700.5n 0 2200n 0 2200.5n {vref} 3200n {vref} 3200.5n {vref/2} 5000n {vref/2})
rin vin_src vin 1k

* controls, 100 ohm and 0.2 ns edges
* The first frame starts from discharged boost capacitors and holds rst and shift for 1.18 us.
* rst closes again before the drivers preset the plates for the next frame, which keeps the
* top plate at vcm where a conversion would have left it.
vph ph_src 0 pwl(0 0 131.25n 0 131.45n {vdd} 412.5n {vdd} 412.7n 0
+ 1531.25n 0 1531.45n {vdd} 1812.5n {vdd} 1812.7n 0
+ 2531.25n 0 2531.45n {vdd} 2812.5n {vdd} 2812.7n 0
+ 3531.25n 0 3531.45n {vdd} 3812.5n {vdd} 3812.7n 0
+ 4531.25n 0 4531.45n {vdd} 4812.5n {vdd} 4812.7n 0)
rph ph_src ph 100
vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd} 1281.25n {vdd} 1281.45n 0
+ 1500n 0 1500.2n {vdd} 1718.75n {vdd} 1718.95n 0 1800n 0 1800.2n {vdd}
+ 2718.75n {vdd} 2718.95n 0 2800n 0 2800.2n {vdd}
+ 3718.75n {vdd} 3718.95n 0 3800n 0 3800.2n {vdd}
+ 4718.75n {vdd} 4718.95n 0 4800n 0 4800.2n {vdd} 5000n {vdd})
rrst rst_src rst 100
vshift shift_src 0 pwl(0 0 100n 0 100.2n {vdd} 1281.25n {vdd} 1281.45n 0
+ 1400n 0 1400.2n {vdd} 1781.25n {vdd} 1781.45n 0
+ 2000n 0 2000.2n {vdd} 2781.25n {vdd} 2781.45n 0
+ 3000n 0 3000.2n {vdd} 3781.25n {vdd} 3781.45n 0
+ 4000n 0 4000.2n {vdd} 4781.25n {vdd} 4781.45n 0)
rshift shift_src shift 100

* plate drivers, high impedance from the start of each frame until ph falls
vhiz hiz_src 0 pwl(0 0 100n 0 100.2n {vdd} 412.5n {vdd} 412.7n 0
+ 1500n 0 1500.2n {vdd} 1812.5n {vdd} 1812.7n 0
+ 2500n 0 2500.2n {vdd} 2812.5n {vdd} 2812.7n 0
+ 3500n 0 3500.2n {vdd} 3812.5n {vdd} 3812.7n 0
+ 4500n 0 4500.2n {vdd} 4812.5n {vdd} 4812.7n 0)
rhiz hiz_src hiz 100
vd d_src 0 pwl(0 0 200n 0 200.2n {vdd} 1600n {vdd} 1600.2n 0 2600n 0 2600.2n {vdd} 5000n {vdd})
rd d_src d 100
xdrv_s1 b_s1 vref hiz d vdd_drv vss altshift_driver
xdrv_s2 b_s2 vref hiz d vdd_drv vss altshift_driver
xdrv_s4 b_s4 vref hiz d vdd_drv vss altshift_driver
xdrv_sx b_sx vref hiz d vdd_drv vss altshift_driver
xdrv_b8 b_b8 vref hiz d vdd_drv vss altshift_driver
xdrv_b16 b_b16 vref hiz d vdd_drv vss altshift_driver
xdrv_b32 b_b32 vref hiz d vdd_drv vss altshift_driver

xdut vin vcm ph rst shift g_rst g_shift b_s1 b_s2 b_s4 b_sx b_b8 b_b16 b_b32 vdd vss altshift_bootstrap

* msb-side array, top plate reset to vcm through the reset switch
xcs1_0 top b_s1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcs2_0 top b_s2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcs2_1 top b_s2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcs4_0 top b_s4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcs4_1 top b_s4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcs4_2 top b_s4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcs4_3 top b_s4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcsx_0 top b_sx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb8_0 top b_b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb8_1 top b_b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb8_2 top b_b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb8_3 top b_b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb8_4 top b_b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb8_5 top b_b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb8_6 top b_b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb8_7 top b_b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_0 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_1 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_2 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_3 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_4 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_5 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_6 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_7 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_8 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_9 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_10 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_11 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_12 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_13 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_14 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb16_15 top b_b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_0 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_1 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_2 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_3 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_4 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_5 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_6 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_7 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_8 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_9 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_10 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_11 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_12 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_13 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_14 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_15 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_16 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_17 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_18 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_19 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_20 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_21 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_22 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_23 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_24 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_25 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_26 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_27 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_28 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_29 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_30 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb32_31 top b_b32 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xreset top g_rst vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shift switch and its half-size dummy, gate load only
xshiftsw top g_shift top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshiftdm top g_shift top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitors discharged at the start, top plate at its reset level
.ic v(top)={vcm} v(xdut.smp_top)=0 v(xdut.smp_bot)=0 v(xdut.rst_top)=0 v(xdut.rst_bot)=0 v(xdut.sh_top)=0 v(xdut.sh_bot)=0

* the default charge tolerance of 1e-14 C is 10 mV on a 1 fF node and upsets the stacked nodes
.options method=gear chgtol=1e-16
.control
set num_threads=1
save v(xdut.rst_bot) v(xdut.rst_d1) v(xdut.rst_kick) v(xdut.rst_mid) v(xdut.rst_pass) v(xdut.rst_d2) v(xdut.rst_top) v(xdut.sh_bot) v(xdut.sh_d1) v(xdut.sh_kick) v(xdut.sh_mid) v(xdut.sh_pass) v(xdut.sh_d2) v(xdut.sh_top) v(xdut.smp_bot) v(xdut.smp_d1) v(xdut.smp_kick) v(xdut.smp_mid) v(xdut.smp_pass) v(xdut.smp_d2) v(xdut.smp_top) v(top) v(vin) v(vin_src) v(vcm) v(vdd) i(vboost) v(xdut.smp_gate) v(g_rst) v(g_shift) v(b_s1) v(b_s2) v(b_s4) v(b_sx) v(b_b8) v(b_b16) v(b_b32)
tran 100p 5000n

* tracking error at the sampling instant of each frame
let starts = vector(4)
let starts[0] = 100n
let starts[1] = 1500n
let starts[2] = 2500n
let starts[3] = 3500n
let errors = vector(4)
let k = 0
while k < 4
  let tsample = starts[k] + 218.75n
  meas tran vsource find v(vin_src) at=$&tsample
  let worst = 0
  foreach plate b_s1 b_s2 b_s4 b_sx b_b8 b_b16 b_b32
    meas tran vplate find v($plate) at=$&tsample
    let e = abs(vplate - vsource)
    if e > worst
      let worst = e
    end
  end
  let errors[k] = worst
  let k = k + 1
end
let track_err_mv = vecmax(errors)*1e3

* settling of every plate in the frame that tracks vref from vss
let settle = 0
foreach plate b_s1 b_s2 b_s4 b_sx b_b8 b_b16 b_b32
  let perr = abs(v($plate) - v(vin_src))
  meas tran tdone when perr=0.3m fall=last from=2531.25n to=2718.75n
  let tplate = tdone - 2531.25n
  if tplate > settle
    let settle = tplate
  end
end
let track_settle_ns = settle*1e9
let perr = abs(v(b_b32) - v(vin_src))
meas tran t10 when perr=0.12 fall=last from=2531.25n to=2718.75n
meas tran t1 when perr=0.012 fall=last from=2531.25n to=2718.75n
let track_tau_ns = (t1 - t10)/ln(10)*1e9

* gate to source or drain of the sampling switches, whole run
let lowest = v(vin)
foreach plate b_s1 b_s2 b_s4 b_sx b_b8 b_b16 b_b32
  let lowest = (lowest + v($plate) - abs(lowest - v($plate)))/2
end
let vgs = v(xdut.smp_gate) - lowest
meas tran vgs_max_v max vgs from=10n to=5000n

* gate to source or drain of every device on a boosted node, whole run
let stress = 0*v(vdd)
set units = ( smp rst sh )
set gates = ( xdut.smp_gate g_rst g_shift )
set sources = ( vin vcm vcm )
let k = 1
while k <= 3
  set unit = $units[$&k]
  let gate = v($gates[$&k])
  let source = v($sources[$&k])
  let cap_top = v(xdut.{$unit}_top)
  let cap_bottom = v(xdut.{$unit}_bot)
  let pass = v(xdut.{$unit}_pass)
  let mid = v(xdut.{$unit}_mid)
  let pair = abs(gate - cap_top)
  let stress = (stress + pair + abs(stress - pair))/2
  let pair = abs(gate - v(vdd))
  let stress = (stress + pair + abs(stress - pair))/2
  let pair = abs(gate - cap_bottom)
  let stress = (stress + pair + abs(stress - pair))/2
  let pair = abs(gate - source)
  let stress = (stress + pair + abs(stress - pair))/2
  let pair = abs(pass - gate)
  let stress = (stress + pair + abs(stress - pair))/2
  let pair = abs(pass - cap_top)
  let stress = (stress + pair + abs(stress - pair))/2
  let pair = abs(v(xdut.{$unit}_kick) - pass)
  let stress = (stress + pair + abs(stress - pair))/2
  let pair = abs(v(xdut.{$unit}_kick) - cap_bottom)
  let stress = (stress + pair + abs(stress - pair))/2
  let pair = abs(v(xdut.{$unit}_d1) - cap_bottom)
  let stress = (stress + pair + abs(stress - pair))/2
  let pair = abs(v(xdut.{$unit}_d2) - pass)
  let stress = (stress + pair + abs(stress - pair))/2
  let pair = abs(v(vdd) - mid)
  let stress = (stress + pair + abs(stress - pair))/2
  let pair = abs(v(xdut.{$unit}_d1) - mid)
  let stress = (stress + pair + abs(stress - pair))/2
  let k = k + 1
end
let pair = abs(v(g_rst) - v(top))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(g_shift) - v(top))
let stress = (stress + pair + abs(stress - pair))/2
meas tran oxide_max_v max stress from=10n to=5000n
meas tran supply_v avg v(vdd) from=10n to=5000n
let oxide_margin_mv = 1000*(supply_v - oxide_max_v)

* boosted levels in a steady frame, and on the first closing
let smp_boost = v(xdut.smp_gate) - v(vin)
let rst_boost = v(g_rst) - v(vcm)
let shift_boost = v(g_shift) - v(vcm)
meas tran boost_v find smp_boost at=2700n
meas tran g_rst_v find v(g_rst) at=1700n
meas tran g_shift_v find v(g_shift) at=3700n
meas tran first_smp find smp_boost at=300n
meas tran first_rst find rst_boost at=300n
meas tran first_shift find shift_boost at=300n
meas tran steady_rst find rst_boost at=1700n
meas tran steady_shift find shift_boost at=3700n
let firsts = vector(3)
let firsts[0] = first_smp
let firsts[1] = first_rst
let firsts[2] = first_shift
let shorts = vector(3)
let shorts[0] = boost_v - first_smp
let shorts[1] = steady_rst - first_rst
let shorts[2] = steady_shift - first_shift
let first_close_v = vecmin(firsts)
let first_short_mv = 1e3*vecmax(shorts)

* droop of rst and shift held high over 1.1 us
meas tran shift_early find v(g_shift) at=150n
meas tran shift_late find v(g_shift) at=1250n
meas tran rst_early find v(g_rst) at=150n
meas tran rst_late find v(g_rst) at=1250n
let droops = vector(2)
let droops[0] = shift_early - shift_late
let droops[1] = rst_early - rst_late
let droop_mv = 1e3*vecmax(droops)

* booster energy over one steady frame
let pboost = -v(vdd)*i(vboost)
meas tran eframe integ pboost from=2500n to=3500n
let boost_uw = eframe*1e6*1e6

print track_err_mv track_settle_ns track_tau_ns vgs_max_v oxide_max_v oxide_margin_mv boost_v g_rst_v g_shift_v first_close_v first_short_mv droop_mv boost_uw
.endc
.end
