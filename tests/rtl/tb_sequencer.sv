`timescale 1ns / 1ps

module tb_sequencer;

  localparam real PERIOD = 62.5;
  localparam real LSB_MV = 1200.0 / 1024.0;
  localparam real TRIM_STEP_MV = 0.8;

  logic clk = 1'b0, rst_n = 1'b0, dout = 1'b0;
  logic ph, rst, shift, en, hiz_large, done, cal_done;
  logic [4:0] trim;
  logic [9:0] dac, code;

  altshift_sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // behavioural comparator and array
  real vin_lsb = 0.0;
  real offset_mv = 0.0;
  real small_error_lsb = 0.0;
  real trip_mv;

  always @(negedge clk)
    if (en) begin
      trip_mv = offset_mv + (trim - 16.0) * TRIM_STEP_MV;
      if (!cal_done) dout <= 0.0 > trip_mv;
      else if (!shift) dout <= (dac[6:4] * 128.0 + small_error_lsb - vin_lsb) * LSB_MV > trip_mv;
      else dout <= (dac - vin_lsb) * LSB_MV > trip_mv;
    end

  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t: %s", $time, what);
  endtask

  // edge order within a frame
  realtime t_rst_fall, t_shift_fall;

  always @(negedge rst)
    if (cal_done) begin
      t_rst_fall = $realtime;
      if (!(ph && shift)) fail("rst fell without ph and shift high");
      if (clk) fail("rst fell on a rising edge");
    end
  always @(negedge shift)
    if (cal_done) begin
      t_shift_fall = $realtime;
      if (clk) fail("shift opened on a rising edge");
      if ($realtime - t_rst_fall < PERIOD * 0.99) fail("shift opened less than a cycle after the sampling instant");
      if (!ph || !hiz_large) fail("shift opened with a small or large driver active");
    end
  always @(negedge ph)
    if (cal_done) begin
      if (!clk) fail("ph fell on a falling edge");
      if ($realtime - t_shift_fall < PERIOD * 0.49) fail("ph fell before the shift switch was open for half a cycle");
    end
  always @(posedge shift)
    if (cal_done) begin
      #0.001;
      if (hiz_large) fail("shift closed with the large side still floating");
    end
  always @(posedge done)
    if (!cal_done) fail("done before cal_done");

  // one start-up trim
  task automatic start(input real offset, output int cycles);
    realtime t_release;
    logic [31:0] outputs;
    rst_n = 1'b0;
    offset_mv = offset;
    #(PERIOD * 2.3);
    // the reset must leave every output known
    outputs = {ph, rst, shift, en, trim, hiz_large, dac, code, done, cal_done};
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    if ((^outputs) === 1'bx)
      fail($sformatf("unknown output during reset: %b", outputs));
    if (rst || shift || ph) fail("a boosted switch is closed during reset");
    rst_n = 1'b1;
    t_release = $realtime;
    wait (cal_done);
    cycles = $rtoi($ceil(($realtime - t_release) / PERIOD));
  endtask

  task automatic convert(input real vin, input real small_error, output int result);
    vin_lsb = vin;
    small_error_lsb = small_error;
    @(posedge done);
    @(posedge done);
    #1 result = int'(code);
  endtask

  function automatic int expected(input real vin, input real residual_mv);
    real effective = vin + residual_mv / LSB_MV;
    int floor_code = $rtoi($floor(effective));
    if (floor_code < 0) return 0;
    if (floor_code > 1023) return 1023;
    return floor_code;
  endfunction

  real offsets[7] = '{0.0, 3.3, -5.1, 9.7, -11.9, 0.45, -0.55};
  real inputs[14] = '{3.5, 131.5, 250.5, 509.5, 515.5, 700.5, 893.5, 1020.5,
                      0.0, 0.2, 127.9, 128.1, 1023.2, 1023.9};
  real errors[5] = '{0.0, 40.0, -40.0, 63.0, -63.0};
  real ends[4] = '{0.0, 0.3, 1023.5, 1023.95};
  real signs[2] = '{0.5, -0.5};

  initial begin
    int cycles, result, want;
    real residual;

    foreach (offsets[i]) begin
      start(offsets[i], cycles);
      residual = offset_mv + (trim - 16.0) * TRIM_STEP_MV;
      checks++;
      if (cycles > 20) fail($sformatf("cal_done after %0d cycles", cycles));
      if (residual > 0.0 || residual < -TRIM_STEP_MV)
        fail($sformatf("offset %.2f mV trimmed to code %0d leaves %.2f mV", offsets[i], trim, residual));
      $display("trim: offset %6.2f mV -> code %2d, residual %6.3f mV, cal %0d cycles", offsets[i], trim, residual, cycles);

      foreach (inputs[j])
        foreach (errors[k]) begin
          convert(inputs[j], errors[k], result);
          want = expected(inputs[j], residual);
          checks++;
          if (result != want)
            fail($sformatf("vin %.2f LSB, small-side error %.0f LSB, residual %.2f mV: code %0d, expected %0d",
                           inputs[j], errors[k], residual, result, want));
        end
    end

    // residual offsets of both signs at both ends of the range

    begin
      foreach (signs[s]) begin
        start(0.0, cycles);
        offset_mv = signs[s] - (trim - 16.0) * TRIM_STEP_MV;
        foreach (ends[e]) begin
          convert(ends[e], 0.0, result);
          want = expected(ends[e], signs[s]);
          checks++;
          if (result != want)
            fail($sformatf("end of range: vin %.2f LSB, residual %.2f mV: code %0d, expected %0d",
                           ends[e], signs[s], result, want));
        end
      end
    end

    $display("unknown outputs during reset: %0d", unknown_outputs);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 40000);
    $display("FAIL: time-out");
    $display("0 passed, 1 failed");
    $finish;
  end

endmodule
