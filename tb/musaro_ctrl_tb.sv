`timescale 1ns / 1ps

module musaro_ctrl_tb;

  localparam logic [9:0] FRAME_RESET = 10'b0_1_00_00_00_00;
  localparam real CLK_PERIOD = 20.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic cs_n = 1'b1;
  logic update = 1'b0;
  logic [1:0] phase8, phase4, phase2, phase1;
  logic lo_reset, cartesian;

  musaro_ctrl dut (.*);

  always #(CLK_PERIOD / 2) clk = !clk;

  // behavioural model of the frame, on the pins
  logic [9:0] model_frame = '0;
  logic [9:0] model_shadow = FRAME_RESET;
  logic [9:0] model_out = FRAME_RESET;
  int model_count = 0;

  always @(negedge rst_n) begin
    model_frame = '0;
    model_count = 0;
    model_shadow = FRAME_RESET;
    model_out = FRAME_RESET;
  end

  always @(negedge cs_n) model_count = 0;

  always @(posedge sclk)
    if (rst_n && !cs_n) begin
      model_frame = {model_frame[8:0], sdi};
      model_count++;
    end

  always @(posedge cs_n)
    if (rst_n && model_count == 10) model_shadow = model_frame;

  always @(posedge update)
    if (rst_n) model_out = model_shadow;

  // compare on every falling clk edge, except while an update crosses the synchronisers
  logic [9:0] outputs;
  int settle = 0;
  int failures = 0;
  int compares = 0;
  int output_changes = 0;
  int cartesian_changes = 0;
  int frames_taken = 0;

  assign outputs = {cartesian, lo_reset, phase8, phase4, phase2, phase1};

  always @(posedge update) settle = 5;
  always @(posedge rst_n) settle = 5;
  always @(posedge cs_n) if (rst_n && model_count == 10) frames_taken++;
  always @(outputs) output_changes++;
  always @(model_out[9]) cartesian_changes++;

  always @(negedge clk)
    if (settle > 0) settle--;
    else begin
      compares++;
      if (outputs !== model_out) begin
        failures++;
        if (failures <= 20)
          $display("mismatch at %0.1f ns: outputs %b, model %b", $realtime, outputs, model_out);
      end
    end

  // stimulus
  int seed = 20261221;

  function automatic int pick(int low, int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic real half_period();
    // above two clk periods, so sclk stays below clk/4
    return 41.3 + pick(0, 60) + pick(0, 9) / 10.0;
  endfunction

  task automatic pulse_update();
    update = 1'b1;
    #(3.1 * CLK_PERIOD);
    update = 1'b0;
    #(4.3 * CLK_PERIOD);
  endtask

  task automatic send_frame(input int count, input logic [31:0] bits,
                            input real half = 47.3, input int update_at = -1,
                            input real gap = 120.7);
    cs_n = 1'b0;
    for (int i = count - 1; i >= 0; i--) begin
      sdi = bits[i];
      #half;
      sclk = 1'b1;
      if (count - 1 - i == update_at)
        fork
          pulse_update();
        join_none
      #half;
      sclk = 1'b0;
    end
    #half;
    cs_n = 1'b1;
    #gap;
  endtask

  task automatic load(input logic [9:0] frame);
    send_frame(10, frame);
    pulse_update();
  endtask

  // known values, so that the model is checked as well
  task automatic expect_outputs(input logic [9:0] value);
    if (outputs !== value || model_out !== value) begin
      failures++;
      $display("at %0.1f ns: outputs %b, model %b, expected %b", $realtime, outputs, model_out, value);
    end
  endtask

  task automatic apply_reset(input real length);
    rst_n = 1'b0;
    #length;
    rst_n = 1'b1;
    #(5.3 * CLK_PERIOD);
  endtask

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("musaro_ctrl_tb.vcd");
      $dumpvars(0, musaro_ctrl_tb);
    end

    #(3.7 * CLK_PERIOD);
    rst_n = 1'b1;
    #(5.1 * CLK_PERIOD);
    expect_outputs(10'b0_1_00_00_00_00);

    // exactly ten bits
    load(10'b0_0_11_10_01_00);
    expect_outputs(10'b0_0_11_10_01_00);
    load(10'b1_1_01_10_11_00);
    expect_outputs(10'b1_1_01_10_11_00);
    load(10'b0_0_00_00_00_00);
    load(10'b1_1_11_11_11_11);
    expect_outputs(10'b1_1_11_11_11_11);
    load(10'b0_0_10_01_10_01);

    // cartesian alone
    load(10'b1_0_10_01_10_01);
    expect_outputs(10'b1_0_10_01_10_01);
    load(10'b0_0_10_01_10_01);
    expect_outputs(10'b0_0_10_01_10_01);
    load(10'b1_1_00_00_00_00);
    load(10'b0_1_00_00_00_00);
    expect_outputs(10'b0_1_00_00_00_00);
    load(10'b1_0_01_11_00_10);
    expect_outputs(10'b1_0_01_11_00_10);

    // nine and eleven bits are discarded
    send_frame(9, 9'b011001100);
    pulse_update();
    expect_outputs(10'b1_0_01_11_00_10);
    send_frame(11, 11'b1_0_1_10_10_10_10);
    pulse_update();
    expect_outputs(10'b1_0_01_11_00_10);
    send_frame(11, 11'b0_1_00_11_00_11_1);
    pulse_update();
    expect_outputs(10'b1_0_01_11_00_10);
    load(10'b0_0_11_00_01_10);
    send_frame(9, 9'h1ff);
    send_frame(11, 11'b1_1_0_10_10_10_10);
    pulse_update();
    expect_outputs(10'b0_0_11_00_01_10);

    // short frames are discarded
    for (int count = 0; count < 10; count++) begin
      send_frame(count, 32'h3ff);
      pulse_update();
    end
    expect_outputs(10'b0_0_11_00_01_10);

    // long frames are discarded
    for (int count = 11; count <= 20; count++) begin
      send_frame(count, 32'h0005_5555 ^ count);
      pulse_update();
    end
    send_frame(25, 32'h0155_5555);
    pulse_update();
    send_frame(32, 32'hdead_beef);
    pulse_update();
    expect_outputs(10'b0_0_11_00_01_10);

    // back-to-back frames, the last complete one wins
    send_frame(10, 10'b1_1_01_01_01_01, 41.3, -1, 31.1);
    send_frame(10, 10'b0_0_10_10_10_10, 41.3, -1, 31.1);
    send_frame(10, 10'b1_0_11_00_11_00, 41.3, -1, 120.7);
    pulse_update();
    expect_outputs(10'b1_0_11_00_11_00);
    send_frame(10, 10'b0_1_00_11_00_11, 41.3, -1, 31.1);
    send_frame(4, 4'b1010, 41.3, -1, 31.1);
    send_frame(12, 12'hfff, 41.3, -1, 120.7);
    pulse_update();
    expect_outputs(10'b0_1_00_11_00_11);

    // update during a frame moves the previous frame only
    load(10'b1_0_01_00_01_00);
    send_frame(10, 10'b0_1_10_11_10_11, 55.9, 3);
    expect_outputs(10'b1_0_01_00_01_00);
    pulse_update();
    expect_outputs(10'b0_1_10_11_10_11);
    send_frame(10, 10'b1_0_00_11_01_10, 48.1, 0);
    send_frame(10, 10'b0_0_11_01_10_00, 48.1, 7);
    expect_outputs(10'b1_0_00_11_01_10);
    pulse_update();
    expect_outputs(10'b0_0_11_01_10_00);

    // update held high through a frame waits for its next rise
    update = 1'b1;
    send_frame(10, 10'b1_1_11_00_10_01);
    update = 1'b0;
    #(4.3 * CLK_PERIOD);
    expect_outputs(10'b0_0_11_01_10_00);
    pulse_update();
    expect_outputs(10'b1_1_11_00_10_01);

    // reset during a frame
    load(10'b1_0_10_10_01_01);
    fork
      send_frame(10, 10'b1_0_01_01_10_10, 60.3);
      #(4 * 120.6 + 17.2) apply_reset(800.3);
    join
    pulse_update();
    expect_outputs(10'b0_1_00_00_00_00);
    load(10'b1_0_11_11_00_00);
    send_frame(10, 10'b1_0_01_10_01_10);
    fork
      send_frame(10, 10'b0_0_10_01_10_01, 400.3);
      #(3 * 800.6 + 50.3) apply_reset(100.1);
    join
    pulse_update();
    expect_outputs(10'b0_1_00_00_00_00);

    // random frames
    repeat (400) begin
      int count;
      int update_at;
      real gap;
      count = pick(0, 3) == 0 ? pick(0, 14) : 10;
      update_at = pick(0, 4) == 0 && count > 1 ? pick(0, count - 2) : -1;
      gap = pick(0, 2) == 0 ? 30.7 + pick(0, 9) : 120.7 + pick(0, 200);
      send_frame(count, $random(seed), half_period(), update_at, gap);
      if (pick(0, 2) == 0) pulse_update();
      if (pick(0, 60) == 0) apply_reset(17.3 + pick(0, 100));
    end
    pulse_update();
    #(10 * CLK_PERIOD);

    $display("compares = %0d", compares);
    $display("output_changes = %0d", output_changes);
    $display("cartesian_changes = %0d", cartesian_changes);
    $display("frames_taken = %0d", frames_taken);
    if (compares < 10000 || frames_taken < 100 || cartesian_changes < 50)
      $fatal(1, "the bench made too few compares, frames or cartesian changes");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
