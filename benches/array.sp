altshift array: reset, shift and lsb node over one frame at the eight test inputs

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

* a measure that fails leaves its sentinel, which no limit passes
set reset_errors = ( )
set reset_half_errors = ( )
set settle_errors = ( )
set shift_steps = ( )
set lnode_lows = ( )
set lnode_highs = ( )
set hold_lows = ( )
set hold_highs = ( )
let lsb_small = 1e-12
foreach input 3 131 250 509 515 700 893 1020
  alterparam code=$input
  reset
  save v(xl1.top) v(xl1.xdac.topl) v(xl1.vcm) v(xl1.xdac.lnode)
  tran 1n 1500n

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

  end

echo "reset errors after a half cycle (V): $reset_half_errors"
echo "reset errors (V): $reset_errors"
echo "settling errors (V): $settle_errors"
echo "shift steps (V): $shift_steps"
echo "lnode lows and highs (V): $lnode_lows / $lnode_highs"
echo "lnode held lows and highs (V): $hold_lows / $hold_highs"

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

* netlist capacitances
let cu = @c.xl1.xdac.xcs1_1.c1[capacitance]
let cbridge = @c.xl1.xdac.xcbridge.c1[capacitance]
let bottom = 0
foreach group s1 s2 s4 sx b8 b16 b32 l1 l2 l4 l8 ld
  let bottom = bottom + @c.xl1.xdac.cplate_{$group}[capacitance] + @c.xl1.xdac.cwire_{$group}[capacitance]
end
let lsb_side = 16*cu + @c.xl1.xdac.cwire_lnode[capacitance]
let ctop = 64*cu + cbridge*lsb_side/(cbridge + lsb_side) + @c.xl1.xdac.cwire_top[capacitance] + @c.xl1.xdac.cwire_topl[capacitance]

let shift_step_lsb = shift_step/lsb_small
let lsb_small_mv = 1000*lsb_small
let beta = bottom/(80*cu)
let ctop_ff = 1e15*ctop
print rst_half_mv rst_settle_mv shift_settle_mv lnode_min_v lnode_max_v lnode_hold_min_v lnode_hold_max_v
print shift_step_lsb lsb_small_mv beta ctop_ff
.endc

.end
