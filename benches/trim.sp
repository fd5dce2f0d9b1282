* altshift_comparator trim step and reach

vdd vdd 0 {vdd}

* inputs: inp on the joined array's capacitance, inn on the vcm pin
vtop tops 0 dc {vcm}
rtop tops inp 1k
xtop inp 0 sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
vcm cms 0 dc {vcm}
rcm cms inn 50
* decoupling of the bench's vcm pin
ccm inn 0 10p

* clock and enable
vclk clks 0 pulse({vdd} 0 6n 0.5n 0.5n 30.75n 62.5n)
rclk clks clk 100
ven ens 0 dc {vdd}
ren ens en 100

* trim code, moved from the reset value 16 at 1 ns
vt0 t0s 0 pulse(0 0 1n 0.2n 0.2n 1 2)
vt1 t1s 0 pulse(0 0 1n 0.2n 0.2n 1 2)
vt2 t2s 0 pulse(0 0 1n 0.2n 0.2n 1 2)
vt3 t3s 0 pulse(0 0 1n 0.2n 0.2n 1 2)
vt4 t4s 0 pulse({vdd} {vdd} 1n 0.2n 0.2n 1 2)
rt0 t0s t0 100
rt1 t1s t1 100
rt2 t2s t2 100
rt3 t3s t3 100
rt4 t4s t4 100

xcomp inp inn clk en t0 t1 t2 t3 t4 dout vdd 0 altshift_comparator

.csparam supply={vdd}
.csparam common={vcm}

.control
set num_threads=1
let trip = vector(32)
let failures = 0
let code = 0

* trip point of every code by bisection on inp - inn
* code 0 gets the whole range, every later code a window above the previous trip, since the
* trip rises with the code. A trip on the window's edge counts as a failure.
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let h0 = b0*supply
  let h1 = b1*supply
  let h2 = b2*supply
  let h3 = b3*supply
  let h4 = b4*supply
  alter @vt0[pulse] = [ 0 $&h0 1n 0.2n 0.2n 1 2 ]
  alter @vt1[pulse] = [ 0 $&h1 1n 0.2n 0.2n 1 2 ]
  alter @vt2[pulse] = [ 0 $&h2 1n 0.2n 0.2n 1 2 ]
  alter @vt3[pulse] = [ 0 $&h3 1n 0.2n 0.2n 1 2 ]
  alter @vt4[pulse] = [ $&supply $&h4 1n 0.2n 0.2n 1 2 ]
  if code = 0
    let low = -40e-3
    let high = 10e-3
    let steps = 12
  else
    let low = trip[code - 1]*1e-3 - 0.3e-3
    let high = trip[code - 1]*1e-3 + 2.5e-3
    let steps = 7
  end
  let start_low = low
  let start_high = high
  let k = 0
  while k < steps
    let middle = (low + high)/2
    let level = common + middle
    alter vtop dc = $&level
    save dout
    tran 0.2n 32n
    if v(dout)[length(v(dout)) - 1] > supply/2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let k = k + 1
  end
  if low = start_low
    let failures = failures + 1
  end
  if high = start_high
    let failures = failures + 1
  end
  let trip[code] = (low + high)/2*1e3
  let code = code + 1
end

* trip of every code, for the datasheet's trim curve
let code = 0
while code < 32
  let value = trip[code]
  echo "$&code $&value" >> trim_trips.txt
  let code = code + 1
end

* figures
let steps = abs(trip[1,31] - trip[0,30])
let step_mv = vecmax(steps) + 99*(failures gt 0)
let reach_up_mv = trip[31] - trip[16]
let reach_down_mv = trip[16] - trip[0]
let step_min_mv = vecmin(trip[1,31] - trip[0,30])
let trip16_mv = trip[16]
echo "step_mv = $&step_mv"
echo "reach_up_mv = $&reach_up_mv"
echo "reach_down_mv = $&reach_down_mv"
echo "step_min_mv = $&step_min_mv"
echo "trip16_mv = $&trip16_mv"
.endc

.end
