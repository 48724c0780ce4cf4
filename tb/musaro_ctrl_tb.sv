`timescale 1ns / 1ps

module musaro_ctrl_tb;

  localparam logic [8:0] FRAME_RESET = 9'b1_00_00_00_00;
  localparam real CLK_PERIOD = 20.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic cs_n = 1'b1;
  logic update = 1'b0;
  logic [1:0] phase8, phase4, phase2, phase1;
  logic lo_reset;

  musaro_ctrl dut (.*);

  always #(CLK_PERIOD / 2) clk = !clk;

  // behavioural model of the frame, on the pins
  logic [8:0] model_frame = '0;
  logic [8:0] model_shadow = FRAME_RESET;
  logic [8:0] model_out = FRAME_RESET;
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
      model_frame = {model_frame[7:0], sdi};
      model_count++;
    end

  always @(posedge cs_n)
    if (rst_n && model_count == 9) model_shadow = model_frame;

  always @(posedge update)
    if (rst_n) model_out = model_shadow;

  // compare on every falling clk edge, except while an update crosses the synchronisers
  logic [8:0] outputs;
  int settle = 0;
  int failures = 0;
  int compares = 0;
  int output_changes = 0;
  int frames_taken = 0;

  assign outputs = {lo_reset, phase8, phase4, phase2, phase1};

  always @(posedge update) settle = 5;
  always @(posedge rst_n) settle = 5;
  always @(posedge cs_n) if (rst_n && model_count == 9) frames_taken++;
  always @(outputs) output_changes++;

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

  task automatic load(input logic [8:0] frame);
    send_frame(9, frame);
    pulse_update();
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

    // exactly nine bits
    load(9'b0_11_10_01_00);
    load(9'b1_01_10_11_00);
    load(9'b0_00_00_00_00);
    load(9'b1_11_11_11_11);
    load(9'b0_10_01_10_01);

    // short frames are discarded
    for (int count = 0; count < 9; count++) begin
      send_frame(count, 32'h1ff);
      pulse_update();
    end

    // long frames are discarded
    for (int count = 10; count <= 20; count++) begin
      send_frame(count, 32'h0005_5555 ^ count);
      pulse_update();
    end
    send_frame(25, 32'h0155_5555);
    pulse_update();
    send_frame(32, 32'hdead_beef);
    pulse_update();

    // back-to-back frames, the last complete one wins
    send_frame(9, 9'b1_01_01_01_01, 41.3, -1, 31.1);
    send_frame(9, 9'b0_10_10_10_10, 41.3, -1, 31.1);
    send_frame(9, 9'b0_11_00_11_00, 41.3, -1, 120.7);
    pulse_update();
    send_frame(9, 9'b1_00_11_00_11, 41.3, -1, 31.1);
    send_frame(4, 4'b1010, 41.3, -1, 31.1);
    send_frame(12, 12'hfff, 41.3, -1, 120.7);
    pulse_update();

    // update during a frame moves the previous frame only
    load(9'b0_01_00_01_00);
    send_frame(9, 9'b1_10_11_10_11, 55.9, 3);
    pulse_update();
    send_frame(9, 9'b0_00_11_01_10, 48.1, 0);
    send_frame(9, 9'b0_11_01_10_00, 48.1, 7);
    pulse_update();

    // update held high through a frame waits for its next rise
    update = 1'b1;
    send_frame(9, 9'b1_11_00_10_01);
    update = 1'b0;
    #(4.3 * CLK_PERIOD);
    pulse_update();

    // reset during a frame
    load(9'b0_10_10_01_01);
    fork
      send_frame(9, 9'b0_01_01_10_10, 60.3);
      #(4 * 120.6 + 17.2) apply_reset(800.3);
    join
    pulse_update();
    load(9'b0_11_11_00_00);
    send_frame(9, 9'b0_01_10_01_10);
    fork
      send_frame(9, 9'b0_10_01_10_01, 400.3);
      #(3 * 800.6 + 50.3) apply_reset(100.1);
    join
    pulse_update();

    // random frames
    repeat (400) begin
      int count;
      int update_at;
      real gap;
      count = pick(0, 3) == 0 ? pick(0, 14) : 9;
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
    $display("frames_taken = %0d", frames_taken);
    if (compares < 10000 || frames_taken < 100)
      $fatal(1, "the bench made too few compares or frames");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
