altshift top-plate levels through the start-up trim and two conversions

.include $ROOT/cells/altshift_core.spice
.include $ROOT/cells/altshift.spice
.options method=gear
.model altshift_sequencer_model d_cosim simulation="$ROOT/build/cosim/altshift_cosim.so"

* supplies and pins as in the conversion bench
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rref vref_source vref 50
cref vref 0 10p
vcommon vcm_source 0 {vcm}
rcm vcm_source vcm 50
ccm vcm 0 10p

vclock clk_source 0 pulse(0 {vdd} 31.25n 0.5n 0.5n 30.75n 62.5n)
rclock clk_source clk 100
vreset rst_source 0 pwl(0 {vdd} 5n {vdd} 5.5n 0 200n 0 200.5n {vdd})
rreset rst_source rst_n 100

* centres of codes 131 and 700, moved after the first sampling instant
vinput vin_source 0 pwl(0n 0.154102 1781.25n 0.154102 1782.25n 0.820898)
rinput vin_source vin 1k

xadc vdd 0 vref vcm vin clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done cal_done
+ altshift

* time step grid, no connection to the circuit
* Its corners repeat every clock period and are breakpoints, after each of which ngspice restarts
* with a small step, so the step stays at 0.13 ns or below from 0.25 ns before each rising clock
* edge to 4 ns after it (sampling and bottom-plate switching) and from 0.75 ns before each falling
* edge to 4 ns after it (comparator decision). Elsewhere it may grow to 1 ns.
vgrid grid 0 pwl(0n 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1 2n 0 2.25n 1 2.5n 0
+ 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1 4n 0 31n 1 31.25n 0 31.5n 1 31.75n 0 32n 1 32.25n 0 32.5n 1
+ 32.75n 0 33n 1 33.25n 0 33.5n 1 33.75n 0 34n 1 34.25n 0 34.5n 1 34.75n 0 35n 1 35.25n 0 61.75n 1
+ 62n 0 62.25n 1 62.5n 0 r=0)
rgrid grid 0 1meg

.control
set num_threads=1
save v(vcm) v(xadc.xcore.top) v(xadc.xcore.xdac.topl) v(xadc.rst) v(xadc.dout) v(xadc.t0) v(xadc.t1)
+ v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.d0) v(xadc.d1) v(xadc.d2) v(xadc.d3) v(xadc.d4) v(xadc.d5)
+ v(xadc.d6) v(xadc.d7) v(xadc.d8) v(xadc.d9) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) v(vdd)
tran 0.1n 3.5u 0 1n

meas tran supply_volts avg v(vdd) from=0 to=3u
let half = supply_volts / 2
let period = 62.5e-9
let offset = v(xadc.xcore.top) - v(vcm)
let large = v(xadc.xcore.xdac.topl) - v(vcm)
let test = (v(xadc.d0) gt half) + 2*(v(xadc.d1) gt half) + 4*(v(xadc.d2) gt half) + 8*(v(xadc.d3) gt half)
+ + 16*(v(xadc.d4) gt half) + 32*(v(xadc.d5) gt half) + 64*(v(xadc.d6) gt half) + 128*(v(xadc.d7) gt half)
+ + 256*(v(xadc.d8) gt half) + 512*(v(xadc.d9) gt half)
let trim = (v(xadc.t0) gt half) + 2*(v(xadc.t1) gt half) + 4*(v(xadc.t2) gt half) + 8*(v(xadc.t3) gt half)
+ + 16*(v(xadc.t4) gt half)
let decision = v(xadc.dout) gt half

* calibration: top before each of the fifteen votes, from the release of the top-plate reset
meas tran cal_release when v(xadc.rst)=$&half fall=1
let k = 1
while k < 16
  let at = cal_release + k*period - 2e-9
  let after = at + 0.5*period + 1e-9
  meas tran top_mv find offset at=$&at
  meas tran code find trim at=$&at
  meas tran vote find decision at=$&after
  let top_mv = top_mv*1e3
  echo "cal vote $&k: trim $&code, top $&top_mv mV, dout $&vote"
  let k = k + 1
end

* conversions: top after the sampling instant, after shift opens, and before every decision
let frame = 2
while frame < 4
  meas tran sampled when v(xadc.rst)=$&half fall=$&frame
  let at = sampled + 0.5*period - 2e-9
  meas tran top_mv find offset at=$&at
  let top_mv = top_mv*1e3
  echo "frame $&frame: top after sampling $&top_mv mV"
  let at = sampled + 1.5*period - 2e-9
  meas tran top_mv find offset at=$&at
  meas tran large_mv find large at=$&at
  let top_mv = top_mv*1e3
  let large_mv = large_mv*1e3
  echo "frame $&frame: after shift opens, top $&top_mv mV, large top $&large_mv mV"
  let k = 2
  while k < 13
    let at = sampled + k*period - 2e-9
    let after = at + 0.5*period + 1e-9
    meas tran top_mv find offset at=$&at
    meas tran large_mv find large at=$&at
    meas tran code find test at=$&at
    meas tran vote find decision at=$&after
    let top_mv = top_mv*1e3
    let large_mv = large_mv*1e3
    echo "frame $&frame decision $&k: test $&code, top $&top_mv mV, large top $&large_mv mV, dout $&vote"
    let k = k + 1
  end
  let frame = frame + 1
end

let word = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half)
+ + 256*(v(code8) gt half) + 512*(v(code9) gt half)
meas tran code_131 find word when v(done)=$&half fall=1
meas tran code_700 find word when v(done)=$&half fall=2
.endc
.end
