`timescale 1ns / 1ps

// vlnggen reorders ports, so the sequencer is seen through one vector each way.
// d_cosim's shim shifts a 32-bit int, so the output vector must stay at 32 bits or fewer.
module altshift_cosim (
    input  logic [2:0]  in,
    output logic [31:0] out
);

  logic clk, rst_n, dout;
  assign {dout, rst_n, clk} = in;

  logic       ph, rst, shift, en, hiz_large, done, cal_done;
  logic [4:0] trim;
  logic [9:0] dac, code;

  altshift_sequencer sequencer (
      .clk, .rst_n, .dout, .ph, .rst, .shift, .en, .trim, .hiz_large, .dac, .code, .done, .cal_done
  );

  assign out = {cal_done, done, code, dac, hiz_large, trim, en, shift, rst, ph};

endmodule
