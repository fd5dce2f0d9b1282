altshift array: one bit-shift frame at each of the eight test inputs, and the array's parasitics by charge

* the cells that a configuration does not list, so that the array alone can be signed off
.include $ROOT/cells/altshift_bootstrap.spice
.include $ROOT/cells/altshift_driver.spice
.include $ROOT/cells/altshift_comparator.spice

.options method=gear

.param tper=62.5n
.param edge=0.2n
.param tf={8*tper}
.param gap=0.5n

* dac code bits and the search
.func bit(x, w) {floor(x/w) - 2*floor(x/(2*w))}
.func clampc(x) {min(1023, max(0, x))}
.func move(c, t, s) {c >= clampc(t) ? t + s : t - s}

* one driver's data input: code 0, then 1020, then the frame with its small-side trials and
* the eight joined tests
.subckt data_source d w=1 c4=0 c5=0 c6=0 c7=0 c8=0 c9=0 c10=0 c11=0 c12=0 c13=0
vdata data 0 pwl(0 0 {3*tper} 0 {3*tper+edge} {vdd*bit(1020,w)}
+ {tf} {vdd*bit(1020,w)} {tf+edge} 0
+ {tf+5*tper} 0 {tf+5*tper+edge} {vdd*bit(64,w)}
+ {tf+6*tper} {vdd*bit(64,w)} {tf+6*tper+edge} {vdd*bit(c4,w)}
+ {tf+7*tper} {vdd*bit(c4,w)} {tf+7*tper+edge} {vdd*bit(c5,w)}
+ {tf+8*tper} {vdd*bit(c5,w)} {tf+8*tper+edge} {vdd*bit(c6,w)}
+ {tf+9*tper} {vdd*bit(c6,w)} {tf+9*tper+edge} {vdd*bit(c7,w)}
+ {tf+10*tper} {vdd*bit(c7,w)} {tf+10*tper+edge} {vdd*bit(c8,w)}
+ {tf+11*tper} {vdd*bit(c8,w)} {tf+11*tper+edge} {vdd*bit(c9,w)}
+ {tf+12*tper} {vdd*bit(c9,w)} {tf+12*tper+edge} {vdd*bit(c10,w)}
+ {tf+13*tper} {vdd*bit(c10,w)} {tf+13*tper+edge} {vdd*bit(c11,w)}
+ {tf+14*tper} {vdd*bit(c11,w)} {tf+14*tper+edge} {vdd*bit(c12,w)}
+ {tf+15*tper} {vdd*bit(c12,w)} {tf+15*tper+edge} {vdd*bit(c13,w)})
rdata data d 100
.ends data_source

.subckt lane vdd code=0
.param b9={bit(code,512)} b8={bit(code,256)} b7={bit(code,128)}
.param t1={512*b9+256*b8+128*b7+64}
.param t2={move(code,t1,64)} t3={move(code,t2,32)} t4={move(code,t3,16)} t5={move(code,t4,8)}
.param t6={move(code,t5,4)} t7={move(code,t6,2)} t8={move(code,t7,1)}
.param c4={64*b9+32} c5={64*b9+32*b8+16}

* references and input
vvref vref_source 0 {vref}
rvref vref_source vref 50
cvref vref 0 10p
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 50
cvcm vcm 0 10p
vvin vin_source 0 {(code+0.5)*vref/1024}
rvin vin_source vin 1k

* controls: a reset and shift at code 0 to set the plates, a step to code 1020, then the frame
vrst rst_source 0 pwl(0 0 {tper} 0 {tper+edge} {vdd} {2.5*tper} {vdd} {2.5*tper+edge} 0
+ {tf} 0 {tf+edge} {vdd} {tf+3.5*tper} {vdd} {tf+3.5*tper+edge} 0)
rrst rst_source rst 100
rlrst rst_source lrst 100
vshift shift_source 0 pwl(0 0 {tper} 0 {tper+edge} {vdd}
+ {tf+4.5*tper} {vdd} {tf+4.5*tper+edge} 0 {tf+8*tper} 0 {tf+8*tper+edge} {vdd})
rshift shift_source shift 100
vph ph_source 0 pwl(0 0 {tf+0.5*tper} 0 {tf+0.5*tper+edge} {vdd} {tf+5*tper} {vdd} {tf+5*tper+edge} 0)
rph ph_source ph 100
vhiz_small hiz_small_source 0 pwl(0 0 {tf} 0 {tf+edge} {vdd} {tf+5*tper} {vdd} {tf+5*tper+edge} 0)
vhiz_large hiz_large_source 0 pwl(0 0 {tf} 0 {tf+edge} {vdd} {tf+8*tper} {vdd} {tf+8*tper+edge} 0)
rhiz_s1 hiz_small_source hiz_s1 100
rhiz_s2 hiz_small_source hiz_s2 100
rhiz_s4 hiz_small_source hiz_s4 100
rhiz_sx hiz_small_source hiz_sx 100
rhiz_b8 hiz_large_source hiz_b8 100
rhiz_b16 hiz_large_source hiz_b16 100
rhiz_b32 hiz_large_source hiz_b32 100
rhiz_lsb 0 hiz_lsb 100
rlow 0 low 100

* driver data
xd_b32 d_b32 data_source w=512 c4={c4} c5={c5} c6={clampc(t1)} c7={clampc(t2)}
+ c8={clampc(t3)} c9={clampc(t4)} c10={clampc(t5)} c11={clampc(t6)} c12={clampc(t7)} c13={clampc(t8)}
xd_b16 d_b16 data_source w=256 c4={c4} c5={c5} c6={clampc(t1)} c7={clampc(t2)}
+ c8={clampc(t3)} c9={clampc(t4)} c10={clampc(t5)} c11={clampc(t6)} c12={clampc(t7)} c13={clampc(t8)}
xd_b8 d_b8 data_source w=128 c4={c4} c5={c5} c6={clampc(t1)} c7={clampc(t2)}
+ c8={clampc(t3)} c9={clampc(t4)} c10={clampc(t5)} c11={clampc(t6)} c12={clampc(t7)} c13={clampc(t8)}
xd_s4 d_s4 data_source w=64 c4={c4} c5={c5} c6={clampc(t1)} c7={clampc(t2)}
+ c8={clampc(t3)} c9={clampc(t4)} c10={clampc(t5)} c11={clampc(t6)} c12={clampc(t7)} c13={clampc(t8)}
xd_s2 d_s2 data_source w=32 c4={c4} c5={c5} c6={clampc(t1)} c7={clampc(t2)}
+ c8={clampc(t3)} c9={clampc(t4)} c10={clampc(t5)} c11={clampc(t6)} c12={clampc(t7)} c13={clampc(t8)}
xd_s1 d_s1 data_source w=16 c4={c4} c5={c5} c6={clampc(t1)} c7={clampc(t2)}
+ c8={clampc(t3)} c9={clampc(t4)} c10={clampc(t5)} c11={clampc(t6)} c12={clampc(t7)} c13={clampc(t8)}
xd_l8 d_l8 data_source w=8 c4={c4} c5={c5} c6={clampc(t1)} c7={clampc(t2)}
+ c8={clampc(t3)} c9={clampc(t4)} c10={clampc(t5)} c11={clampc(t6)} c12={clampc(t7)} c13={clampc(t8)}
xd_l4 d_l4 data_source w=4 c4={c4} c5={c5} c6={clampc(t1)} c7={clampc(t2)}
+ c8={clampc(t3)} c9={clampc(t4)} c10={clampc(t5)} c11={clampc(t6)} c12={clampc(t7)} c13={clampc(t8)}
xd_l2 d_l2 data_source w=2 c4={c4} c5={c5} c6={clampc(t1)} c7={clampc(t2)}
+ c8={clampc(t3)} c9={clampc(t4)} c10={clampc(t5)} c11={clampc(t6)} c12={clampc(t7)} c13={clampc(t8)}
xd_l1 d_l1 data_source w=1 c4={c4} c5={c5} c6={clampc(t1)} c7={clampc(t2)}
+ c8={clampc(t3)} c9={clampc(t4)} c10={clampc(t5)} c11={clampc(t6)} c12={clampc(t7)} c13={clampc(t8)}

* array, sampling network and drivers
xboot vin vcm ph rst shift g_rst g_shift b_s1 b_s2 b_s4 b_sx b_b8 b_b16 b_b32 vdd 0 altshift_bootstrap
xdac top vcm b_s1 b_s2 b_s4 b_sx b_b8 b_b16 b_b32 b_l1 b_l2 b_l4 b_l8 b_ld g_rst g_shift lrst vdd 0
+ altshift_cdac
xdrv_s1 b_s1 vref hiz_s1 d_s1 vdd 0 altshift_driver
xdrv_s2 b_s2 vref hiz_s2 d_s2 vdd 0 altshift_driver
xdrv_s4 b_s4 vref hiz_s4 d_s4 vdd 0 altshift_driver
xdrv_sx b_sx vref hiz_sx low vdd 0 altshift_driver
xdrv_b8 b_b8 vref hiz_b8 d_b8 vdd 0 altshift_driver
xdrv_b16 b_b16 vref hiz_b16 d_b16 vdd 0 altshift_driver
xdrv_b32 b_b32 vref hiz_b32 d_b32 vdd 0 altshift_driver
xdrv_l1 b_l1 vref hiz_lsb d_l1 vdd 0 altshift_driver
xdrv_l2 b_l2 vref hiz_lsb d_l2 vdd 0 altshift_driver
xdrv_l4 b_l4 vref hiz_lsb d_l4 vdd 0 altshift_driver
xdrv_l8 b_l8 vref hiz_lsb d_l8 vdd 0 altshift_driver
xdrv_ld b_ld vref hiz_lsb low vdd 0 altshift_driver

* comparator as the load of top, clock gated off so that its kick stays out of these figures
rclk 0 clk 100
ren 0 en 100
rtrim0 0 t0 100
rtrim1 0 t1 100
rtrim2 0 t2 100
rtrim3 0 t3 100
rtrim4 vdd t4 100
xcomparator top vcm clk en t0 t1 t2 t3 t4 dout vdd 0 altshift_comparator
.ends lane

.param code=3
vvdd vdd 0 {vdd}
xl1 vdd lane code={code}

* parasitics by charge: a second array with every top node and bottom line held by a source,
* the switches open, and one line stepped at a time. Ramps of 8 ns keep the integrated source
* currents exact at the 1 ns output step.
.param qstep=40n
.param qramp=8n
.param qtop=0.1
.func qon(k) {k*qstep}
vq_top q_top 0 pwl(0 {vcm} {qon(13)} {vcm} {qon(13)+qramp} {vcm+qtop})
vq_topl xq.topl 0 pwl(0 {vcm} {qon(14)} {vcm} {qon(14)+qramp} {vcm+qtop})
vq_lnode xq.lnode 0 pwl(0 0 {qon(15)} 0 {qon(15)+qramp} {qtop})
vq_s1 q_s1 0 pwl(0 0 {qon(1)} 0 {qon(1)+qramp} {vref})
vq_s2 q_s2 0 pwl(0 0 {qon(2)} 0 {qon(2)+qramp} {vref})
vq_s4 q_s4 0 pwl(0 0 {qon(3)} 0 {qon(3)+qramp} {vref})
vq_sx q_sx 0 pwl(0 0 {qon(4)} 0 {qon(4)+qramp} {vref})
vq_b8 q_b8 0 pwl(0 0 {qon(5)} 0 {qon(5)+qramp} {vref})
vq_b16 q_b16 0 pwl(0 0 {qon(6)} 0 {qon(6)+qramp} {vref})
vq_b32 q_b32 0 pwl(0 0 {qon(7)} 0 {qon(7)+qramp} {vref})
vq_l1 q_l1 0 pwl(0 0 {qon(8)} 0 {qon(8)+qramp} {vref})
vq_l2 q_l2 0 pwl(0 0 {qon(9)} 0 {qon(9)+qramp} {vref})
vq_l4 q_l4 0 pwl(0 0 {qon(10)} 0 {qon(10)+qramp} {vref})
vq_l8 q_l8 0 pwl(0 0 {qon(11)} 0 {qon(11)+qramp} {vref})
vq_ld q_ld 0 pwl(0 0 {qon(12)} 0 {qon(12)+qramp} {vref})
vq_vcm q_vcm 0 {vcm}
xq q_top q_vcm q_s1 q_s2 q_s4 q_sx q_b8 q_b16 q_b32 q_l1 q_l2 q_l4 q_l8 q_ld 0 0 0 vdd 0 altshift_cdac

* bare kit devices of the unit and bridge sizes, stepped with the first line
.include $ROOT/cells/altshift_cdac.param
vr_top r_top 0 0
vr_unit r_unit 0 pwl(0 0 {qon(1)} 0 {qon(1)+qramp} {vref})
vr_bridge r_bridge 0 pwl(0 0 {qon(1)} 0 {qon(1)+qramp} {vref})
xr_unit r_top r_unit sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xr_bridge r_top r_bridge sky130_fd_pr__cap_mim_m3_1 w={bridge_w} l={bridge_l}

.control
set num_threads=1
let tper = 62.5e-9
let tf = 8*tper
let gap = 0.5e-9
let t_reset_half = tf + 0.5*tper - gap
let t_reset_end = tf + 3.5*tper - gap
let t_shift_open = tf + 4.5*tper - gap
let t_small_start = tf + 5*tper - gap
let t_s1_before = tf + 7*tper - gap
let t_s1_after = tf + 7.5*tper - gap
let t_joined_half = tf + 8.5*tper - gap
let t_joined_end = tf + 9*tper - gap
let t_frame_end = tf + 16*tper
let t_code_before = 3*tper - gap
let t_code_after = tf - gap
let t_residue = t_frame_end - gap
let qstep = 40e-9
let qtop = 0.1

* a measure that fails leaves its sentinel, which no limit passes
set reset_errors = ( )
set reset_half_errors = ( )
set settle_errors = ( )
set shift_steps = ( )
set lnode_lows = ( )
set lnode_highs = ( )
set hold_lows = ( )
set hold_highs = ( )
set code_errors = ( )
let lsb_small = 1e-12
foreach input 3 131 250 509 515 700 893 1020
  alterparam code=$input
  reset
  save v(xl1.top) v(xl1.xdac.topl) v(xl1.vcm) v(xl1.xdac.lnode)
  save i(vq_top) i(vq_topl) i(vq_lnode) i(vq_vcm) i(vr_unit) i(vr_bridge)
  save i(vq_s1) i(vq_s2) i(vq_s4) i(vq_sx) i(vq_b8) i(vq_b16) i(vq_b32)
  save i(vq_l1) i(vq_l2) i(vq_l4) i(vq_l8) i(vq_ld) v(q_s1)
  tran 1n 1500n

  * last test code of the ideal search, as the sequencer clamps it
  let n = $input
  let test = 512*(floor(n/512) - 2*floor(n/1024)) + 256*(floor(n/256) - 2*floor(n/512))
  let test = test + 128*(floor(n/128) - 2*floor(n/256)) + 64
  foreach stride 64 32 16 8 4 2 1
    let dac = test - (test gt 1023)*(test - 1023) + (test lt 0)*(0 - test)
    let test = test + $stride*(2*(n ge dac) - 1)
  end
  let dac = test - (test gt 1023)*(test - 1023) + (test lt 0)*(0 - test)

  * top-plate residue at the end of the frame, in lsb from the 0 to 1020 step before the frame
  unlet top_pre
  unlet top_full
  unlet top_end
  unlet vcm_end
  meas tran top_pre find v(xl1.top) at=$&t_code_before > /dev/null
  meas tran top_full find v(xl1.top) at=$&t_code_after > /dev/null
  meas tran top_end find v(xl1.top) at=$&t_residue > /dev/null
  meas tran vcm_end find v(xl1.vcm) at=$&t_residue > /dev/null
  let v_lsb = (top_full - top_pre)/1020
  let value = dac - (top_end - vcm_end)/v_lsb - (n + 0.5)
  set code_errors = ( $code_errors $&value )

  * both plates a half cycle into the reset, before the bottoms go to vin
  let value = 999
  meas tran top_early find v(xl1.top) at=$&t_reset_half > /dev/null
  meas tran topl_early find v(xl1.xdac.topl) at=$&t_reset_half > /dev/null
  meas tran vcm_early find v(xl1.vcm) at=$&t_reset_half > /dev/null
  let value = abs(top_early - vcm_early)
  let value = (abs(topl_early - vcm_early) gt value)*abs(topl_early - vcm_early) + (abs(topl_early - vcm_early) le value)*value
  set reset_half_errors = ( $reset_half_errors $&value )

  let value = 999
  meas tran top_reset find v(xl1.top) at=$&t_reset_end > /dev/null
  meas tran vcm_reset find v(xl1.vcm) at=$&t_reset_end > /dev/null
  let value = top_reset - vcm_reset
  set reset_errors = ( $reset_errors $&value )

  let value = 999
  meas tran top_before find v(xl1.top) at=$&t_shift_open > /dev/null
  meas tran top_after find v(xl1.top) at=$&t_small_start > /dev/null
  let value = top_after - top_before
  set shift_steps = ( $shift_steps $&value )

  let value = 999
  meas tran top_half find v(xl1.top) at=$&t_joined_half > /dev/null
  meas tran top_end find v(xl1.top) at=$&t_joined_end > /dev/null
  let value = top_half - top_end
  set settle_errors = ( $settle_errors $&value )

  let value = -999
  meas tran lnode_min min v(xl1.xdac.lnode) from=$&tf to=$&t_frame_end > /dev/null
  let value = lnode_min
  set lnode_lows = ( $lnode_lows $&value )
  let value = 999
  meas tran lnode_max max v(xl1.xdac.lnode) from=$&tf to=$&t_frame_end > /dev/null
  let value = lnode_max
  set lnode_highs = ( $lnode_highs $&value )

  * settled level at the end of every half cycle while the node holds its charge
  let low = 999
  let high = -999
  let half = 0
  while half lt 25
    let t_sample = t_reset_end + (half + 1)*tper/2
    let level = 999
    meas tran lnode_level find v(xl1.xdac.lnode) at=$&t_sample > /dev/null
    let level = lnode_level
    unlet lnode_level
    let low = (level lt low)*level + (level ge low)*low
    let high = (level gt high)*level + (level le high)*high
    let half = half + 1
  end
  set hold_lows = ( $hold_lows $&low )
  set hold_highs = ( $hold_highs $&high )

  * small-side lsb from the S1 trial of code 893, the only move at rising 7, which ends a
  * few lsb from vcm where the comparator's input capacitance is that of the shift
  if $input = 893
    meas tran s1_before find v(xl1.top) at=$&t_s1_before > /dev/null
    meas tran s1_after find v(xl1.top) at=$&t_s1_after > /dev/null
    let lsb_small = (s1_after - s1_before)/128
  end

  * parasitics, in the last run so that they stay in the plot that the figures read:
  * every line's charge and the charge into the held top nodes
  if $input = 1020
    let t_line = 2*qstep - 2e-9
    meas tran vref find v(q_s1) at=$&t_line > /dev/null
    let window = 1
    foreach group s1 s2 s4 sx b8 b16 b32 l1 l2 l4 l8 ld
      let from = window*qstep - 2e-9
      let until = from + qstep
      unlet q_line
      unlet q_top
      unlet q_topl
      unlet q_lnode
      meas tran q_line integ i(vq_{$group}) from=$&from to=$&until > /dev/null
      meas tran q_top integ i(vq_top) from=$&from to=$&until > /dev/null
      meas tran q_topl integ i(vq_topl) from=$&from to=$&until > /dev/null
      meas tran q_lnode integ i(vq_lnode) from=$&from to=$&until > /dev/null
      let line_{$group} = -q_line/vref
      let top_{$group} = (q_top + q_topl)/vref
      let lnode_{$group} = q_lnode/vref
      let window = window + 1
    end
    let from = qstep - 2e-9
    let until = from + qstep
    unlet q_unit
    unlet q_bridge
    meas tran q_unit integ i(vr_unit) from=$&from to=$&until > /dev/null
    meas tran q_bridge integ i(vr_bridge) from=$&from to=$&until > /dev/null
    let unit_kit = -q_unit/vref
    let bridge_kit = -q_bridge/vref

    * top nodes stepped in turn: charge into every held node but the stepped one
    foreach node top topl lnode
      let from = window*qstep - 2e-9
      let until = from + qstep
      let held = 0
      foreach other s1 s2 s4 sx b8 b16 b32 l1 l2 l4 l8 ld top topl lnode
        unlet q_held
        meas tran q_held integ i(vq_{$other}) from=$&from to=$&until > /dev/null
        let held = held + q_held
      end
      unlet q_source
      unlet q_into_top
      unlet q_into_topl
      meas tran q_source integ i(vq_{$node}) from=$&from to=$&until > /dev/null
      meas tran q_into_top integ i(vq_top) from=$&from to=$&until > /dev/null
      meas tran q_into_topl integ i(vq_topl) from=$&from to=$&until > /dev/null
      let total_{$node} = -q_source/qtop
      let ground_{$node} = (-q_source - (held - q_source))/qtop
      let to_top_{$node} = (q_into_top + q_into_topl)/qtop
      let window = window + 1
    end
  end

  end

echo "reset errors after a half cycle (V): $reset_half_errors"
echo "reset errors (V): $reset_errors"
echo "settling errors (V): $settle_errors"
echo "shift steps (V): $shift_steps"
echo "lnode lows and highs (V): $lnode_lows / $lnode_highs"
echo "lnode held lows and highs (V): $hold_lows / $hold_highs"
echo "code errors (LSB): $code_errors"

let rst_settle_mv = 0
foreach item $reset_errors
  let rst_settle_mv = (abs($item) gt rst_settle_mv)*abs($item) + (abs($item) le rst_settle_mv)*rst_settle_mv
end
let rst_settle_mv = 1000*rst_settle_mv
let rst_half_mv = 0
foreach item $reset_half_errors
  let rst_half_mv = (abs($item) gt rst_half_mv)*abs($item) + (abs($item) le rst_half_mv)*rst_half_mv
end
let rst_half_mv = 1000*rst_half_mv
let shift_settle_mv = 0
foreach item $settle_errors
  let shift_settle_mv = (abs($item) gt shift_settle_mv)*abs($item) + (abs($item) le shift_settle_mv)*shift_settle_mv
end
let shift_settle_mv = 1000*shift_settle_mv
let shift_step = 0
foreach item $shift_steps
  let shift_step = (abs($item) gt abs(shift_step))*$item + (abs($item) le abs(shift_step))*shift_step
end
let lnode_min_v = 999
foreach item $lnode_lows
  let lnode_min_v = ($item lt lnode_min_v)*$item + ($item ge lnode_min_v)*lnode_min_v
end
let lnode_max_v = -999
foreach item $lnode_highs
  let lnode_max_v = ($item gt lnode_max_v)*$item + ($item le lnode_max_v)*lnode_max_v
end
let lnode_hold_min_v = 999
foreach item $hold_lows
  let lnode_hold_min_v = ($item lt lnode_hold_min_v)*$item + ($item ge lnode_hold_min_v)*lnode_hold_min_v
end
let lnode_hold_max_v = -999
foreach item $hold_highs
  let lnode_hold_max_v = ($item gt lnode_hold_max_v)*$item + ($item le lnode_hold_max_v)*lnode_hold_max_v
end

let code_err_lsb = 0
foreach item $code_errors
  let code_err_lsb = (abs($item) gt code_err_lsb)*abs($item) + (abs($item) le code_err_lsb)*code_err_lsb
end

* beta, bottom-plate parasitic over the coupling into the top nodes, each side
let msb_line = line_s1 + line_s2 + line_s4 + line_sx + line_b8 + line_b16 + line_b32
let msb_top = top_s1 + top_s2 + top_s4 + top_sx + top_b8 + top_b16 + top_b32
let msb_top = msb_top + lnode_s1 + lnode_s2 + lnode_s4 + lnode_sx + lnode_b8 + lnode_b16 + lnode_b32
let lsb_line = line_l1 + line_l2 + line_l4 + line_l8 + line_ld
let lsb_top = lnode_l1 + lnode_l2 + lnode_l4 + lnode_l8 + lnode_ld
let lsb_top = lsb_top + top_l1 + top_l2 + top_l4 + top_l8 + top_ld
let beta_msb = (msb_line - msb_top)/msb_top
let beta_lsb = (lsb_line - lsb_top)/lsb_top

* bridge: the lsb side weighs one unit at top when CB + C(lnode, top and topl) equals
* (Cu - D) (C_lnode - CB) / (C_lsb - Cu + D), which is (16 Cu + Cp_lsb) / 15 for C_lsb = 16 Cu
* and no direct coupling D of the lsb lines into top and topl
let unit = top_s1
let lsb_units = lnode_l1 + lnode_l2 + lnode_l4 + lnode_l8 + lnode_ld
let lsb_direct = top_l1 + top_l2 + top_l4 + top_l8 + top_ld
let bridge_total = to_top_lnode
let lnode_other = total_lnode - bridge_total
let bridge_target = (unit - lsb_direct)*lnode_other/(lsb_units - unit + lsb_direct)
let lsb_weight = (bridge_total*lsb_units/total_lnode + lsb_direct)/unit
let lsb_direct_ff = 1e15*lsb_direct
let cp_lsb_ff = 1e15*(lnode_other - 16*lnode_l1)
let bridge_ff = 1e15*bridge_total
let bridge_error_ff = 1e15*(bridge_total - bridge_target)
let lnode_coupling_ff = 1e15*(bridge_total - bridge_kit)
let top_ground_ff = 1e15*ground_top
let topl_ground_ff = 1e15*ground_topl
let unit_ff = 1e15*unit
let unit_kit_ff = 1e15*unit_kit

* coupling of each line to its own top node beyond its units, against the lone units S1 and L1,
* and the largest coupling of a line to the other side's node
let coupling_s2_ff = 1e15*(top_s2 - 2*top_s1)
let coupling_s4_ff = 1e15*(top_s4 - 4*top_s1)
let coupling_sx_ff = 1e15*(top_sx - top_s1)
let coupling_b8_ff = 1e15*(top_b8 - 8*top_s1)
let coupling_b16_ff = 1e15*(top_b16 - 16*top_s1)
let coupling_b32_ff = 1e15*(top_b32 - 32*top_s1)
let coupling_l2_ff = 1e15*(lnode_l2 - 2*lnode_l1)
let coupling_l4_ff = 1e15*(lnode_l4 - 4*lnode_l1)
let coupling_l8_ff = 1e15*(lnode_l8 - 8*lnode_l1)
let coupling_ld_ff = 1e15*(lnode_ld - lnode_l1)
let coupling_max_ff = 0
foreach group s2 s4 sx b8 b16 b32 l2 l4 l8 ld
  let coupling_max_ff = (abs(coupling_{$group}_ff) gt coupling_max_ff)*abs(coupling_{$group}_ff) + (abs(coupling_{$group}_ff) le coupling_max_ff)*coupling_max_ff
end
let cross_max_ff = 0
foreach item lnode_s1 lnode_s2 lnode_s4 lnode_sx lnode_b8 lnode_b16 lnode_b32 top_l1 top_l2 top_l4 top_l8 top_ld
  let cross_max_ff = (abs($item) gt cross_max_ff)*abs($item) + (abs($item) le cross_max_ff)*cross_max_ff
end
let cross_max_ff = 1e15*cross_max_ff

let shift_step_lsb = shift_step/lsb_small
let lsb_small_mv = 1000*lsb_small
print rst_half_mv rst_settle_mv shift_settle_mv lnode_min_v lnode_max_v lnode_hold_min_v lnode_hold_max_v
print shift_step_lsb lsb_small_mv code_err_lsb
print beta_msb beta_lsb top_ground_ff topl_ground_ff cp_lsb_ff lnode_coupling_ff
print bridge_ff bridge_error_ff lsb_weight lsb_direct_ff unit_ff unit_kit_ff
print coupling_s2_ff coupling_s4_ff coupling_sx_ff coupling_b8_ff coupling_b16_ff coupling_b32_ff
print coupling_l2_ff coupling_l4_ff coupling_l8_ff coupling_ld_ff coupling_max_ff cross_max_ff
.endc

.end
