# Sequencer in d_cosim

## Outputs above bit 31 land on the low bits

The first wrapper had a 34-bit output vector. In a d_cosim run every output above bit 31 toggled together with a low bit, so `rst` and `cal_done` appeared on three nodes each. The shim that vlnggen compiles tests each output bit with `1 << i` on an `int`, which wraps past 31 bits. The vector was cut to 32 bits: `lrst` is the same signal as `rst` and is tied to it in `altshift_core`, and the small-side drivers take `ph` as their high-impedance control, because they must float exactly while the sampling switches are closed. The wrapper keeps a comment on the limit.

## No reset without an edge

Verilator starts every register at zero, and the asynchronous reset acts only on a falling edge of `rst_n`. A bench that held `rst_n` low from time zero therefore never reset the sequencer, and `shift` came up closed. The conversion bench now drives `rst_n` high for 5 ns before the reset pulse, as a power-on reset circuit releases after power-good. The falling-edge register that holds `shift` closed was also inverted so that its zero state leaves the switch open.
