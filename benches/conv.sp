altshift whole converter: start-up trim, then eight conversions

.include $ROOT/cells/altshift_core.spice
.include $ROOT/cells/altshift.spice
* the default trapezoidal method stopped with a too small timestep at ss_cold and ff_hot
.options method=gear
.model altshift_sequencer_model d_cosim simulation="$ROOT/build/cosim/altshift_cosim.so"

* supplies and references, 50 ohm and 10 pF at each pin
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rref vref_source vref 50
cref vref 0 10p
vcommon vcm_source 0 {vcm}
rcm vcm_source vcm 50
ccm vcm 0 10p

* 16 MHz clock and reset through 100 ohm with 0.5 ns edges
vclock clk_source 0 pulse(0 {vdd} 31.25n 0.5n 0.5n 30.75n 62.5n)
rclock clk_source clk 100
vreset rst_source 0 pwl(0 {vdd} 5n {vdd} 5.5n 0 200n 0 200.5n {vdd})
rreset rst_source rst_n 100

* input through 1 kohm, centres of codes 3 250 509 511 512 515 700 1020, each moved after its sampling instant
vinput vin_source 0 pwl(0n 0.004102 1781.25n 0.004102 1782.25n 0.293555
+ 2781.25n 0.293555 2782.25n 0.597070 3781.25n 0.597070 3782.25n 0.599414
+ 4781.25n 0.599414 4782.25n 0.600586 5781.25n 0.600586 5782.25n 0.604102
+ 6781.25n 0.604102 6782.25n 0.820898 7781.25n 0.820898 7782.25n 1.195898)
rinput vin_source vin 1k

xadc vdd 0 vref vcm vin clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done cal_done
+ altshift

* charge drawn from vsupply and vreference in nC, integrated by the simulator on its own steps
* A mean of the branch current over the listed points missed the charge of the reference by 1.2 %
* where the steps between clock edges are long, while this integral is the charge that the
* simulator conserves. The nodes have no dc path, so .ic holds them at 0 V for the operating
* point. A resistor in its place would settle at the operating point's current and leave that
* current out of the integral.
bsupply_charge 0 supply_charge i=1e-3*i(vsupply)
csupply_charge supply_charge 0 1p
breference_charge 0 reference_charge i=1e-3*i(vreference)
creference_charge reference_charge 0 1p
.ic v(supply_charge)=0 v(reference_charge)=0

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
save v(vdd) v(vref_source) v(done) v(cal_done) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(supply_charge) v(reference_charge)
tran 0.1n 9.6u 0 1n

meas tran supply_volts avg v(vdd) from=0 to=9u
meas tran reference_volts avg v(vref_source) from=0 to=9u
let half = supply_volts / 2
let period = 62.5e-9
meas tran release when v(rst_n)=$&half rise=1
meas tran calibrated when v(cal_done)=$&half rise=1
let cal_cycles = ceil((calibrated - release) / period)
print cal_cycles

let word = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half)
+ + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let ideal = vector(8)
let ideal[0] = 3
let ideal[1] = 250
let ideal[2] = 509
let ideal[3] = 511
let ideal[4] = 512
let ideal[5] = 515
let ideal[6] = 700
let ideal[7] = 1020
let codes = vector(8)
let err_lsb = 0
let k = 0
repeat 8
  let n = k + 1
  meas tran read find word when v(done)=$&half fall=$&n
  let codes[k] = read
  let miss = abs(read - ideal[k])
  if miss > err_lsb
    let err_lsb = miss
  end
  let k = k + 1
end
let code_3 = codes[0]
let code_250 = codes[1]
let code_509 = codes[2]
let code_511 = codes[3]
let code_512 = codes[4]
let code_515 = codes[5]
let code_700 = codes[6]
let code_1020 = codes[7]
print code_3 code_250 code_509 code_511 code_512 code_515 code_700 code_1020
print err_lsb

* eight whole frames after the trim, at 1 MS/s
let from = calibrated + period
let until = from + 8u
meas tran supply_from find v(supply_charge) at=$&from
meas tran supply_until find v(supply_charge) at=$&until
meas tran reference_from find v(reference_charge) at=$&from
meas tran reference_until find v(reference_charge) at=$&until
let supply_current = 1e-9 * (supply_until - supply_from) / (until - from)
let reference_current = 1e-9 * (reference_until - reference_from) / (until - from)
print supply_current reference_current
let power_uw = -1e6 * (supply_current * supply_volts + reference_current * reference_volts)
print power_uw
.endc
.end
