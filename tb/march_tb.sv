//---------------------------------------------------------------------------
// march_tb.sv  March self-test around the faulty column model
//---------------------------------------------------------------------------
`timescale 1ns/1ps

module march_tb;
  import fault_kinds::*;

  localparam realtime CYCLE      = 6.0ns;
  localparam int      MAX_CYCLES = 200;
  localparam int      OPERATIONS = 160;

  //--- engine and column -----------------------------------------------------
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

  logic       we_strobe  = 1'b0;
  logic       sen_strobe = 1'b0;
  logic       le_strobe  = 1'b0;
  logic       column_we;
  logic       column_sen;
  logic       column_le;

  assign column_we  = we   & we_strobe;
  assign column_sen = read & sen_strobe;
  assign column_le  = read & le_strobe;

  march_bist engine (
    .clk, .rst_n, .start, .dout, .addr, .we, .d, .read, .done, .fail, .fail_addr
  );

  column_model column (
    .a(addr), .we(column_we), .d(d), .sen(column_sen), .le(column_le), .dout(dout)
  );

  //--- clock and strobes -----------------------------------------------------
  always #(CYCLE / 2) clk = !clk;

  // The column's cycle as the flow constrains it: the engine's outputs are
  // valid 1 ns after the edge, WE follows by 0.5 ns and SEN by t_as.
  always @(posedge clk) begin
    we_strobe  <= #1.5ns 1'b1;
    we_strobe  <= #5.5ns 1'b0;
    sen_strobe <= #1.7ns 1'b1;
    sen_strobe <= #5.7ns 1'b0;
    le_strobe  <= #1.7ns 1'b1;
    le_strobe  <= #5.4ns 1'b0;
  end

  //--- SEN and WE never together -----------------------------------------------
  int overlaps = 0;

  always @(column_sen or column_we)
    if (column_sen === 1'b1 && column_we === 1'b1) begin
      overlaps++;
      if (overlaps <= 10)
        $display("SEN and WE high together at %0t, row %0d", $realtime, addr);
    end

  //--- one run ---------------------------------------------------------------
  int failures = 0;
  int runs     = 0;

  // Without reset, a run starts from the last run's done and fail.
  task automatic run_case(input logic [15:0] preset, input fault_t fault,
                          input logic [3:0] victim, input logic [3:0] aggressor,
                          input bit reset = 1'b1);
    int     cycles;
    int     operations;
    string  label;

    label = $sformatf("%s victim %0d aggressor %0d preset %h%s", fault.name(), victim, aggressor, preset,
                      reset ? "" : " without reset");
    runs++;

    start = 1'b0;
    if (reset) begin
      rst_n = 1'b0;
      #1ns;
      if ({addr, we, d, read, done, fail, fail_addr} !== '0) begin
        failures++;
        $display("wrong reset values     %s", label);
      end
    end
    column.power_up(preset, fault, victim, aggressor);

    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    if (done !== 1'b0 || fail !== 1'b0) begin
      failures++;
      $display("done or fail left set  %s", label);
    end

    cycles     = 1;
    operations = 1;
    while (done !== 1'b1 && cycles < MAX_CYCLES) begin
      @(negedge clk);
      cycles++;
      if (we === 1'b1 || read === 1'b1) operations++;
    end

    if (done !== 1'b1) begin
      failures++;
      $display("never done             %s", label);
    end else if (operations != OPERATIONS) begin
      failures++;
      $display("%0d operations          %s", operations, label);
    end else if (fault == NO_FAULT) begin
      if (fail !== 1'b0) begin
        failures++;
        $display("false alarm at row %0d  %s", fail_addr, label);
      end
    end else if (fail !== 1'b1) begin
      failures++;
      $display("missed                 %s", label);
    end else if (fail_addr !== victim) begin
      failures++;
      $display("failing row %0d         %s", fail_addr, label);
    end
  endtask

  //--- fault list ----------------------------------------------------------------
  localparam logic [15:0] PARITY = 16'h6996;

  fault_t single_cell [4] = '{STUCK_AT_0, STUCK_AT_1, TRANSITION_UP, TRANSITION_DOWN};
  fault_t coupling    [6] = '{INVERSION_UP, INVERSION_DOWN, IDEMPOTENT_UP_0,
                              IDEMPOTENT_UP_1, IDEMPOTENT_DOWN_0, IDEMPOTENT_DOWN_1};
  logic [15:0] presets [4] = '{16'h0000, 16'hffff, PARITY, ~PARITY};

  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    #(2 * CYCLE);

    foreach (presets[p])
      run_case(presets[p], NO_FAULT, 4'd0, 4'd0);

    foreach (single_cell[k])
      for (int victim = 0; victim < 16; victim++)
        for (int p = 0; p < 2; p++)
          run_case(presets[p], single_cell[k], victim[3:0], victim[3:0]);

    // Every aggressor above and below every victim.
    foreach (coupling[k])
      for (int victim = 0; victim < 16; victim++)
        for (int aggressor = 0; aggressor < 16; aggressor++)
          if (aggressor != victim)
            run_case(PARITY, coupling[k], victim[3:0], aggressor[3:0]);

    // A failing run, then a clean one started without reset, which must
    // clear done and fail.
    run_case(PARITY, STUCK_AT_0, 4'd5, 4'd5);
    run_case(PARITY, NO_FAULT, 4'd0, 4'd0, 1'b0);

    failures += overlaps;
    $display("logic bench: %0d runs, %0d SEN and WE overlaps", runs, overlaps);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
