// Reset test of ashvel_ctrl: every output is checked for X and Z from reset on.
`timescale 1ns / 1ps
module logic_reset;

  logic       ref_clk = 1'b0, div_clk = 1'b0, rst_n = 1'b0;
  logic       reg_we = 1'b0, inj_seen = 1'b0, phase_lock = 1'b0, vc_low = 1'b0, vc_high = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

  wire  [7:0] reg_rdata;
  wire        bias_en, pump_en, pump_kick, inj_en, mon_clk, lock, inj_lock, fallback, cal_fail;
  wire  [1:0] preset;
  wire  [4:0] band;
  wire  [3:0] mc, trim;

  ashvel_ctrl dut (.*);

  // 250 MHz reference, div_clk near it with its own phase
  always #2.0 ref_clk = ~ref_clk;
  always #2.1 div_clk = ~div_clk;

  // CHECK
  localparam int OUTPUTS = 14;
  logic [OUTPUTS-1:0] unknown_ever = '0;
  int checks = 0;
  logic checking = 1'b0;

  task automatic check_outputs();
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(reg_rdata), $isunknown(bias_en), $isunknown(preset), $isunknown(band), $isunknown(mc),
           $isunknown(trim), $isunknown(pump_en), $isunknown(pump_kick), $isunknown(inj_en), $isunknown(mon_clk), $isunknown(lock),
           $isunknown(inj_lock), $isunknown(fallback), $isunknown(cal_fail)};
    unknown_ever |= now;
    checks++;
  endtask

  // Both reference edges, and every read address in turn
  always @(ref_clk) if (checking) begin
    #0.5 check_outputs();
    reg_addr <= reg_addr + 3'd1;
  end

  // STIMULUS
  // Reset is held from time zero, released, then asserted again in the middle of a cold start
  initial begin
    #3 checking = 1'b1;
    #40 rst_n = 1'b1;
    #2000 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #2000;
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", $countones(unknown_ever));
    $finish;
  end

endmodule
