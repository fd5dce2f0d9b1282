`timescale 1ns / 1ps

module altshift_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    output logic       ph,
    output logic       rst,
    output logic       shift,
    output logic       en,
    output logic [4:0] trim,
    output logic       hiz_large,
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic       done,
    output logic       cal_done
);

  localparam logic [9:0] MID_SCALE = 10'd512;
  localparam logic [4:0] TRIM_RESET = 5'd16;

  // cycles of the calibration, counted from the first edge after the synchroniser
  // rst is held for 1.5 cycles, because after power-up the reset has to charge the whole
  // driven array from a discharged top plate, which takes 7 ns a time constant at ss and 125 C
  localparam int CAL_RESET = 1;
  localparam int CAL_RESET_END = 2;
  localparam int CAL_COMPARE = 3;

  // reset synchroniser
  logic sync_1, sync_2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {sync_2, sync_1} <= 2'b00;
    else {sync_2, sync_1} <= {sync_1, 1'b1};

  // calibration state
  logic [4:0] cal_step;
  logic [4:0] trial;
  logic [2:0] trim_bit;
  logic [1:0] vote_count;
  logic [1:0] votes_high;
  logic       converting;

  // conversion state
  logic [3:0]        cycle;
  logic signed [11:0] test;
  logic [1:0]        segment;
  logic              result_pending;

  // rising-edge halves of the mixed-edge controls
  logic rst_rise, ph_rise, shift_open;

  // falling-edge halves
  logic rst_cut, ph_hold, shift_hold;

  function automatic logic [9:0] clamp_code(input logic signed [11:0] value);
    if (value < 0) return 10'd0;
    else if (value > 12'sd1023) return 10'd1023;
    else return value[9:0];
  endfunction

  logic        vote_high;
  logic        majority;
  logic [4:0]  trial_kept;
  logic signed [11:0] step;
  logic signed [11:0] moved;
  assign vote_high  = dout;
  assign majority   = (votes_high + {1'b0, vote_high}) >= 2'd2;
  assign trial_kept = majority ? trial : (trial & ~(5'd1 << trim_bit));
  assign step       = 12'sd64 >>> (cycle - 4'd8);
  assign moved      = dout ? test - step : test + step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_step       <= '0;
      trial          <= TRIM_RESET;
      trim_bit       <= 3'd4;
      vote_count     <= '0;
      votes_high     <= '0;
      converting     <= 1'b0;
      cal_done       <= 1'b0;
      cycle          <= '0;
      test           <= '0;
      segment        <= '0;
      result_pending <= 1'b0;
      trim           <= TRIM_RESET;
      en             <= 1'b0;
      hiz_large      <= 1'b0;
      dac            <= MID_SCALE;
      code           <= '0;
      done           <= 1'b0;
      rst_rise       <= 1'b0;
      ph_rise        <= 1'b0;
      shift_open     <= 1'b0;
    end else if (!sync_2) begin
      cal_step <= '0;
    end else if (!converting) begin

      // start-up trim with the array at mid-scale
      cal_step <= cal_step + 5'd1;
      if (cal_step == 5'(CAL_RESET - 1)) begin
        rst_rise   <= 1'b1;
        shift_open <= 1'b1;
      end
      if (cal_step == 5'(CAL_RESET_END)) rst_rise <= 1'b0;
      if (cal_step == 5'(CAL_COMPARE - 1)) en <= 1'b1;

      if (cal_step >= 5'(CAL_COMPARE)) begin
        if (vote_count == 2'd2) begin
          vote_count <= '0;
          votes_high <= '0;
          if (trim_bit == 3'd0) begin
            trim       <= trial_kept;
            trial      <= trial_kept;
            en         <= 1'b0;
            cal_done   <= 1'b1;
            converting <= 1'b1;
            cycle      <= 4'd15;
          end else begin
            trial    <= trial_kept | (5'd1 << (trim_bit - 3'd1));
            trim     <= trial_kept | (5'd1 << (trim_bit - 3'd1));
            trim_bit <= trim_bit - 3'd1;
          end
        end else begin
          vote_count <= vote_count + 2'd1;
          votes_high <= votes_high + {1'b0, vote_high};
        end
      end

    end else begin

      // conversion frame
      cycle <= cycle + 4'd1;
      done  <= 1'b0;
      case (cycle + 4'd1)
        4'd0: begin
          if (result_pending) begin
            code <= clamp_code(dout ? test - 12'sd1 : test);
            done <= 1'b1;
          end
          result_pending <= 1'b0;
          en         <= 1'b0;
          hiz_large  <= 1'b1;
          dac        <= '0;
          rst_rise   <= 1'b1;
          ph_rise    <= 1'b1;
        end
        4'd4: begin
          rst_rise   <= 1'b0;
          shift_open <= 1'b0;
        end
        4'd5: begin
          ph_rise    <= 1'b0;
          dac[6:4]   <= 3'b100;
          en         <= 1'b1;
        end
        4'd6: begin
          segment[1] <= !dout;
          dac[6:4]   <= {!dout, 2'b10};
        end
        4'd7: begin
          segment[0] <= !dout;
          dac[5:4]   <= {!dout, 1'b1};
        end
        4'd8: begin
          hiz_large  <= 1'b0;
          shift_open <= 1'b1;
          result_pending <= 1'b1;
          test       <= $signed({2'b00, segment, !dout, 7'd64});
          dac        <= {segment, !dout, 7'd64};
        end
        default: begin
          if (cycle >= 4'd8) begin
            test <= moved;
            dac  <= clamp_code(moved);
          end
        end
      endcase
    end

  // falling-edge halves
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      rst_cut   <= 1'b0;
      ph_hold   <= 1'b0;
      shift_hold <= 1'b0;
    end else if (!converting) begin
      rst_cut   <= sync_2 && cal_step == 5'(CAL_RESET_END);
      ph_hold   <= 1'b0;
      shift_hold <= 1'b0;
    end else begin
      rst_cut   <= cycle == 4'd3;
      ph_hold   <= cycle <= 4'd4;
      shift_hold <= cycle < 4'd4 || cycle > 4'd7;
    end

  assign rst   = rst_rise & ~rst_cut;
  assign ph    = ph_rise & ph_hold;
  assign shift = shift_open | shift_hold;

endmodule
