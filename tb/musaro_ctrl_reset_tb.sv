`timescale 1ns / 1ps

module musaro_ctrl_reset_tb;

  localparam real CLK_PERIOD = 20.0;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n;
  logic sclk, sdi, cs_n, update;
  logic [1:0] phase8, phase4, phase2, phase1;
  logic lo_reset, cartesian;

  musaro_ctrl dut (.*);

  always #(CLK_PERIOD / 2) if (clock_on) clk = !clk;

  // count unknown output bits once reset has been applied
  logic [9:0] outputs;
  logic checking = 1'b0;
  int unknown_outputs = 0;
  int checks = 0;

  assign outputs = {cartesian, lo_reset, phase8, phase4, phase2, phase1};

  task automatic check_outputs();
    checks++;
    for (int i = 0; i < 10; i++)
      if ($isunknown(outputs[i])) unknown_outputs++;
  endtask

  always @(negedge clk) if (checking) check_outputs();

  int seed = 7;

  task automatic toggle_inputs(input int cycles);
    repeat (cycles) begin
      #(CLK_PERIOD * 0.37);
      {sclk, sdi, cs_n, update} = $random(seed);
      #(CLK_PERIOD * 0.63);
    end
  endtask

  task automatic unknown_inputs(input int cycles, input logic value);
    {sclk, sdi, cs_n, update} = {4{value}};
    #(cycles * CLK_PERIOD);
  endtask

  task automatic write_frame(input logic [9:0] frame);
    cs_n = 1'b0;
    for (int i = 9; i >= 0; i--) begin
      sdi = frame[i];
      #(2.3 * CLK_PERIOD);
      sclk = 1'b1;
      #(2.3 * CLK_PERIOD);
      sclk = 1'b0;
    end
    #(2.3 * CLK_PERIOD);
    cs_n = 1'b1;
    #(5.3 * CLK_PERIOD);
    update = 1'b1;
    #(3.3 * CLK_PERIOD);
    update = 1'b0;
    #(5.3 * CLK_PERIOD);
  endtask

  initial begin
    // reset from power-up with every input unknown
    #(4.3 * CLK_PERIOD);
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    check_outputs();
    unknown_inputs(10, 1'bx);
    unknown_inputs(5, 1'bz);
    toggle_inputs(40);

    // release while the inputs still toggle, then idle
    rst_n = 1'b1;
    toggle_inputs(40);
    {sclk, sdi, cs_n, update} = 4'b0010;
    #(10 * CLK_PERIOD);

    // reset after a write, with the inputs going unknown
    write_frame(10'b1_0_11_01_10_01);
    unknown_inputs(3, 1'bx);
    rst_n = 1'b0;
    #1 check_outputs();
    toggle_inputs(20);
    unknown_inputs(10, 1'bx);
    rst_n = 1'b1;
    {sclk, sdi, cs_n, update} = 4'b0010;
    #(10 * CLK_PERIOD);

    // asynchronous assertion with clk stopped
    write_frame(10'b1_1_10_11_00_01);
    #(0.2 * CLK_PERIOD);
    clock_on = 1'b0;
    {sclk, sdi, cs_n, update} = 4'bxxxx;
    #(3 * CLK_PERIOD);
    rst_n = 1'b0;
    #1 check_outputs();
    #(3 * CLK_PERIOD) check_outputs();
    clock_on = 1'b1;
    toggle_inputs(10);
    rst_n = 1'b1;
    toggle_inputs(20);
    {sclk, sdi, cs_n, update} = 4'b0010;
    write_frame(10'b1_0_01_11_10_00);
    #(10 * CLK_PERIOD);

    $display("checks = %0d", checks);
    if (checks < 200) $fatal(1, "the reset test made too few checks");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
