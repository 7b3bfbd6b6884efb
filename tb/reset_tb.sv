//---------------------------------------------------------------------------
// reset_tb.sv  self-test outputs known after reset
//---------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

  localparam realtime CYCLE = 6.0ns;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       dout;
  logic [3:0] addr;
  logic       we;
  logic       d;
  logic       read;
  logic       done;
  logic       fail;
  logic [3:0] fail_addr;

  march_bist engine (
    .clk, .rst_n, .start, .dout, .addr, .we, .d, .read, .done, .fail, .fail_addr
  );

  always #(CYCLE / 2) clk = !clk;

  //--- unknown output count --------------------------------------------------
  // Each output counts once, however often it is seen unknown.
  localparam int OUTPUTS = 7;
  logic [OUTPUTS-1:0] unknown = '0;
  int                 checks  = 0;

  task automatic check(input string when);
    logic [OUTPUTS-1:0] seen;
    seen = {$isunknown(addr), $isunknown(we), $isunknown(d), $isunknown(read),
            $isunknown(done), $isunknown(fail), $isunknown(fail_addr)};
    checks++;
    if (seen != '0)
      $display("unknown outputs %b (addr we d read done fail fail_addr) %s", seen, when);
    unknown |= seen;
  endtask

  //--- power-up, reset and idle clocks ----------------------------------------
  // Inputs stay unknown until reset is asserted, and DOUT stays unknown
  // throughout, as the column's latch powers up in either state.
  initial begin
    rst_n = 1'bx;
    start = 1'bx;
    dout  = 1'bx;
    #(2.2 * CYCLE);

    rst_n = 1'b0;
    #0.5ns check("with reset just asserted");
    start = 1'b0;
    repeat (2) @(posedge clk) #0.5ns check("with reset held over a clock edge");

    #1ns rst_n = 1'b1;
    repeat (5) @(posedge clk) #0.5ns check("idle with start low");

    // Asynchronous reset in the middle of a run
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (20) @(posedge clk);
    #2ns rst_n = 1'b0;
    #0.5ns check("after reset in the middle of a run");
    #1ns rst_n = 1'b1;
    repeat (5) @(posedge clk) #0.5ns check("idle after the interrupted run");

    $display("reset test: %0d checks", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
