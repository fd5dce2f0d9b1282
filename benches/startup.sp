altshift start-up from a supply ramp with discharged boost capacitors, then two conversions

.include $ROOT/cells/altshift_core.spice
.include $ROOT/cells/altshift.spice
.options method=gear
.model altshift_sequencer_model d_cosim simulation="$ROOT/build/cosim/altshift_cosim.so"

* supply and references ramp together from 0 V over 1 us
* The operating point at 0 V leaves every boost capacitor discharged. The logic bridges swing
* to the final supply from the start, which only the reset values of the sequencer see.
vsupply vdd 0 pwl(0 0 1u {vdd})
vreference vref_source 0 pwl(0 0 1u {vref})
rref vref_source vref 50
cref vref 0 10p
vcommon vcm_source 0 pwl(0 0 1u {vcm})
rcm vcm_source vcm 50
ccm vcm 0 10p

* 16 MHz clock and reset through 100 ohm with 0.5 ns edges
* rst_n is released 1 us after the ramp, on the same clock phase as in the conversion bench
vclock clk_source 0 pulse(0 {vdd} 31.25n 0.5n 0.5n 30.75n 62.5n)
rclock clk_source clk 100
* clock net load, since the sequencer's flip-flops run in d_cosim and load clk with nothing
* With only a few fF of gate behind the 100 ohm, gear integration stopped with timestep too
* small on vclock at a clock edge at ff, 2.0 V and -40 C (doc/notes/startup-timestep.md).
cclock clk 0 20f
vreset rst_source 0 pwl(0 0 2012.5n 0 2013n {vdd})
rreset rst_source rst_n 100

* input through 1 kohm, centres of codes 509 and 515, moved after the first sampling instant
vinput vin_source 0 pwl(0n 0.597070 3593.75n 0.597070 3594.75n 0.604102)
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
save v(vdd) v(done) v(cal_done) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) v(code9) v(xadc.t0) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4)
tran 0.1n 5.9u 0 1n

meas tran supply_volts avg v(vdd) from=1.5u to=5.9u
let half = supply_volts / 2
let period = 62.5e-9
meas tran release when v(rst_n)=$&half rise=1
meas tran calibrated when v(cal_done)=$&half rise=1
let cal_cycles = ceil((calibrated - release) / period)
print cal_cycles

let trim = (v(xadc.t0) gt half) + 2*(v(xadc.t1) gt half) + 4*(v(xadc.t2) gt half)
+ + 8*(v(xadc.t3) gt half) + 16*(v(xadc.t4) gt half)
let settled = calibrated + period
meas tran trim_code find trim at=$&settled
print trim_code

let word = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half)
+ + 256*(v(code8) gt half) + 512*(v(code9) gt half)
meas tran first find word when v(done)=$&half fall=1
meas tran second find word when v(done)=$&half fall=2
let code_509 = first
let code_515 = second
print code_509 code_515
let err_lsb = abs(first - 509)
if abs(second - 515) > err_lsb
  let err_lsb = abs(second - 515)
end
print err_lsb
.endc
.end
