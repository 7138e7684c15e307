// Reset test of ptap_ctrl: every output must be 0 or 1 during and after reset.
`timescale 1ns/1ps
module ptap_ctrl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [9:0]  tap_q = 10'b0111110000;
  logic        early = 1'b0;
  logic        late = 1'b0;
  logic        vc_hi = 1'b0;
  logic        vc_lo = 1'b0;
  logic        reg_sel = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [59:0] band;
  logic        load, preset_mid, preset_fast, pd_arm, conv_en;
  logic        locked, lol, false_lock, cal_fail, track_limit;

  ptap_ctrl dut (.*);

  always #4 clk = ~clk;

  // OUTPUT CHECK
  // A bit counts once however often it is seen unknown.
  localparam int WIDTH = 16 + 60 + 10;
  logic [WIDTH-1:0] outputs, seen;
  int checks = 0;
  int during = 0;

  assign outputs = {reg_rdata, band, load, preset_mid, preset_fast, pd_arm, conv_en,
                    locked, lol, false_lock, cal_fail, track_limit};

  task automatic check(input bit in_reset);
    for (int k = 0; k < WIDTH; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        if (!seen[k] && in_reset)
          during++;
        seen[k] = 1'b1;
      end
    checks++;
  endtask

  int unknown;
  int states_seen;
  logic [7:0] visited;

  initial begin
    seen = '0;
    visited = '0;

    // reset with the clock running
    #3 rst_n = 1'b0;
    #1 check(1'b1);
    repeat (4) @(negedge clk) check(1'b1);
    rst_n = 1'b1;

    // run through start-up with a locked-looking line, reading every address
    repeat (400) begin
      @(negedge clk);
      check(1'b0);
      reg_addr = reg_addr + 3'd1;
      visited[dut.state_q] = 1'b1;
    end

    // reset again from tracking
    rst_n = 1'b0;
    #1 check(1'b1);
    repeat (2) @(negedge clk) check(1'b1);
    rst_n = 1'b1;
    repeat (20) @(negedge clk) check(1'b0);

    unknown = 0;
    states_seen = 0;
    for (int k = 0; k < WIDTH; k++)
      unknown += seen[k];
    for (int k = 0; k < 8; k++)
      states_seen += visited[k];
    $display("reset test: checks %0d, states visited %0d, unknown during reset %0d", checks, states_seen, during);
    $display("unknown output bits = %0d", unknown);
    $finish;
  end

endmodule
