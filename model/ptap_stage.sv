`timescale 1ps/1fs
// One starved line stage with its band-code latch and converter trim.
module ptap_stage #(
  parameter bit FIRST = 1'b0  // stage 1 numbers the reference edges it takes in
) (
  input  logic       in,
  output logic       out,
  input  int         tag_in,    // reference edge of the last rising edge out of the stage before
  output int         tag_out,   // and out of this one
  input  logic [5:0] band,
  input  logic       load,
  input  real        vctl,
  input  real        temp_c,
  input  real        trim_ps,
  input  real        mismatch   // fraction of the table delay
);

  logic [5:0] code;
  int  retimes = 0;           // changes of vctl, trim or temperature
  int  taken = 0;             // edges taken in
  int  rises = 0;             // rising edges into stage 1
  int  entered_tag;
  logic entered = 1'b0;       // level of the last edge taken in
  bit   occupied [2];         // an edge in slot 0 or 1

  initial begin
    int start;
    out = 1'b0;
    tag_out = -1;
    code = $value$plusargs("code_start=%d", start) ? 6'(start) : 6'd0;
  end

  // CODE LATCH
  // Open only on the quiet phase, with input and output both high.
  /* verilator lint_off LATCH */
  always @(load or in or out or band)
    if (load && in && out) code = band;
  /* verilator lint_on LATCH */

  // DELAY
  function automatic real delay_ps();
    real delay = ptap_params::stage_delay(real'(code), vctl, temp_c) * (1.0 + mismatch) - trim_ps;
    assert (delay > 0.0) else $error("%m: delay %g ps at code %0d, vctl %g V", delay, code, vctl);
    return delay;
  endfunction

  always @(vctl or trim_ps or temp_c) retimes++;

  // EDGES
  // An edge crosses the stage at the rate 1/delay of the moment, so a change of vctl or
  // trim while it is inside acts on the rest of its crossing. An input edge that comes
  // while the one before is still inside cancels it, and the pulse never leaves (a
  // stopped stage below its knee passes nothing). So at most one edge is inside, and
  // two slots take edges in turn. A change reschedules the edge's exit, and the timer
  // of the old exit finds the slot moved on.
  always @(in)
    if (in != entered) begin
      entered = in;
      if (occupied[0] || occupied[1]) begin
        occupied[0] = 1'b0;
        occupied[1] = 1'b0;
      end else begin
        if (FIRST && in) entered_tag = rises;
        else entered_tag = tag_in;
        taken++;
      end
      if (FIRST && in) rises++;
    end

  for (genvar s = 0; s < 2; s++) begin : slot
    logic level;
    int   tag;
    real  done, delay, since, exit_ps;

    always @(taken)
      if ((taken - 1) % 2 == s) begin
        occupied[s] = 1'b1;
        level = entered;
        tag = entered_tag;
        done = 0.0;
        delay = delay_ps();
        since = $realtime;
        schedule();
      end

    always @(retimes)
      if (occupied[s]) begin
        done += ($realtime - since) / delay;
        since = $realtime;
        delay = delay_ps();
        schedule();
      end

    task automatic schedule();
      exit_ps = $realtime + (done < 1.0 ? (1.0 - done) * delay : 0.0);
      fork
        begin
          #(exit_ps - $realtime);
          if (occupied[s] && $realtime >= exit_ps - 1e-3) begin  // the delay rounds to 1 fs
            assert (out != level) else $error("%m: %s edge out of order", level ? "rising" : "falling");
            if (level) tag_out = tag;
            out = level;
            occupied[s] = 1'b0;
          end
        end
      join_none
    endtask
  end

endmodule
