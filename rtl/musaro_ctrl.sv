`timescale 1ns / 1ps

module musaro_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       sdi,
  input  logic       cs_n,
  input  logic       update,
  output logic [1:0] phase8,
  output logic [1:0] phase4,
  output logic [1:0] phase2,
  output logic [1:0] phase1,
  output logic       lo_reset,
  output logic       cartesian
);

  localparam int FRAME_BITS = 10;
  localparam logic [FRAME_BITS-1:0] FRAME_RESET = 10'b0_1_00_00_00_00;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // input synchronisers, with a third stage for edge detection
  logic [2:0] sclk_sync, cs_n_sync, update_sync;
  logic [1:0] sdi_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sclk_sync   <= 3'b000;
      cs_n_sync   <= 3'b111;
      update_sync <= 3'b000;
      sdi_sync    <= 2'b00;
    end else begin
      sclk_sync   <= {sclk_sync[1:0], sclk};
      cs_n_sync   <= {cs_n_sync[1:0], cs_n};
      update_sync <= {update_sync[1:0], update};
      sdi_sync    <= {sdi_sync[0], sdi};
    end

  logic selected, sclk_rise, cs_n_rise, update_rise;

  assign selected    = !cs_n_sync[1];
  assign sclk_rise   = sclk_sync[1] && !sclk_sync[2];
  assign cs_n_rise   = cs_n_sync[1] && !cs_n_sync[2];
  assign update_rise = update_sync[1] && !update_sync[2];

  // frame shift register and bit count
  logic [FRAME_BITS-1:0] frame;
  logic [3:0]            bit_count;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      frame     <= '0;
      bit_count <= '0;
    end else if (!selected) begin
      bit_count <= '0;
    end else if (sclk_rise) begin
      frame <= {frame[FRAME_BITS-2:0], sdi_sync[1]};
      // saturate above ten so that a long frame never wraps to a valid count
      if (bit_count <= 4'(FRAME_BITS)) bit_count <= bit_count + 4'd1;
    end

  // shadow register
  logic [FRAME_BITS-1:0] shadow;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      shadow <= FRAME_RESET;
    else if (cs_n_rise && bit_count == 4'(FRAME_BITS))
      shadow <= frame;

  // outputs
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      {cartesian, lo_reset, phase8, phase4, phase2, phase1} <= FRAME_RESET;
    else if (update_rise)
      {cartesian, lo_reset, phase8, phase4, phase2, phase1} <= shadow;

endmodule
