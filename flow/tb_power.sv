`timescale 1ns / 1ps

module tb_power;

  localparam real PERIOD = 62.5;
  localparam real LSB_MV = 1200.0 / 1024.0;
  localparam real TRIM_STEP_MV = 0.8;
  localparam real OFFSET_MV = 2.3;
  localparam real SMALL_ERROR_LSB = -2.5;
  localparam int CONVERSIONS = 256;
  localparam int CYCLES = 61;

  logic clk = 1'b0, rst_n = 1'b0, dout = 1'b0;
  logic ph, rst, shift, en, hiz_large, done, cal_done;
  logic [4:0] trim;
  logic [9:0] dac, code;

  altshift_sequencer dut (.*);

`ifdef SDF_FILE
  initial $sdf_annotate(`SDF_FILE, dut);
`endif

  always #(PERIOD / 2) clk = ~clk;

  // behavioural comparator and array
  real vin_lsb = 511.5;
  real trip_mv;

  always @(negedge clk)
    if (en) begin
      trip_mv = OFFSET_MV + (trim - 16.0) * TRIM_STEP_MV;
      if (!cal_done) dout <= 0.0 > trip_mv;
      else if (!shift) dout <= (dac[6:4] * 128.0 + SMALL_ERROR_LSB - vin_lsb) * LSB_MV > trip_mv;
      else dout <= (dac - vin_lsb) * LSB_MV > trip_mv;
    end

  function automatic real sine(input int index);
    return 511.5 + 510.0 * $sin(2.0 * 3.14159265358979 * CYCLES * index / CONVERSIONS);
  endfunction

  function automatic int expected(input real vin, input real residual_mv);
    int floor_code = $rtoi($floor(vin + residual_mv / LSB_MV));
    if (floor_code < 0) return 0;
    if (floor_code > 1023) return 1023;
    return floor_code;
  endfunction

  int errors = 0;

  // one start-up trim, then a coherent sine of CONVERSIONS frames
  initial begin
    real residual, sampled;
    $dumpfile("sequencer.vcd");
    $dumpvars(0, dut);

    #(PERIOD * 2.3);
    rst_n = 1'b1;
    wait (cal_done);
    vin_lsb = sine(0);

    // outputs settle a gate delay or more after cal_done, so they are read at the falling edge
    @(negedge clk);
    residual = OFFSET_MV + (trim - 16.0) * TRIM_STEP_MV;
    if (residual > 0.0 || residual < -TRIM_STEP_MV) begin
      errors++;
      $display("FAIL trim code %0d leaves %.2f mV", trim, residual);
    end

    for (int index = 0; index < CONVERSIONS; index++) begin
      sampled = vin_lsb;
      @(posedge done);
      @(negedge clk);
      vin_lsb = sine(index + 1);
      if (code !== expected(sampled, residual)) begin
        errors++;
        $display("FAIL frame %0d: vin %.2f LSB, code %0d, expected %0d", index, sampled, code,
                 expected(sampled, residual));
      end
    end

    $display("trim code %0d, %0d frames, %0d errors", trim, CONVERSIONS, errors);
    $display("window_ns %.1f", $realtime);
    $finish;
  end

  initial begin
    #(PERIOD * 16 * (CONVERSIONS + 10));
    $display("FAIL: time-out");
    $finish;
  end

endmodule
