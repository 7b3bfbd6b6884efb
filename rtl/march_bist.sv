//---------------------------------------------------------------------------
// march_bist.sv  March C- self-test engine for the column
//---------------------------------------------------------------------------
`timescale 1ns/1ps

module march_bist (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       dout,
  output logic [3:0] addr,
  output logic       we,
  output logic       d,
  output logic       read,
  output logic       done,
  output logic       fail,
  output logic [3:0] fail_addr
);

  //--- March C- elements -----------------------------------------------------
  typedef struct packed {
    logic [3:0] first;
    logic [3:0] last;
    logic       pair;
    logic       read0;
    logic       data0;
    logic       read1;
    logic       data1;
  } element_t;

  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  // An element whose first address is above its last one runs downwards.
  function automatic element_t march_element(input logic [2:0] index);
    case (index)
      //                 first  last   pair  read0 data0 read1 data1
      3'd0:    return {4'd0,  4'd15, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};  // up   (w0)
      3'd1:    return {4'd0,  4'd15, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1};  // up   (r0, w1)
      3'd2:    return {4'd0,  4'd15, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0};  // up   (r1, w0)
      3'd3:    return {4'd15, 4'd0,  1'b1, 1'b1, 1'b0, 1'b0, 1'b1};  // down (r0, w1)
      3'd4:    return {4'd15, 4'd0,  1'b1, 1'b1, 1'b1, 1'b0, 1'b0};  // down (r1, w0)
      default: return {4'd0,  4'd15, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};  // up   (r0)
    endcase
  endfunction

  //--- sequencer state -------------------------------------------------------
  logic       busy;
  logic [2:0] element;
  logic       phase;

  // Each lookup reads only part of its table row.
  /* verilator lint_off UNUSEDSIGNAL */
  element_t   opening;
  element_t   current;
  element_t   upcoming;
  /* verilator lint_on UNUSEDSIGNAL */

  logic [2:0] next_element;
  logic       next_phase;
  logic [3:0] next_addr;
  logic       next_read;
  logic       next_data;
  logic       last_operation;
  logic       mismatch;

  assign opening = march_element(3'd0);

  //--- next operation ----------------------------------------------------------
  // Plain always @* because Icarus gives always_comb only coarse
  // sensitivity to struct fields and warns on every one.
  always @* begin
    current        = march_element(element);
    next_element   = element;
    next_phase     = 1'b0;
    last_operation = 1'b0;

    if (current.pair && !phase)
      next_phase = 1'b1;
    else if (addr == current.last)
      if (element == LAST_ELEMENT)
        last_operation = 1'b1;
      else
        next_element = element + 3'd1;

    upcoming = march_element(next_element);

    if (next_phase)
      next_addr = addr;
    else if (next_element != element)
      next_addr = upcoming.first;
    else if (current.first > current.last)
      next_addr = addr - 4'd1;
    else
      next_addr = addr + 4'd1;

    next_read = next_phase ? upcoming.read1 : upcoming.read0;
    next_data = next_phase ? upcoming.data1 : upcoming.data0;
  end

  // In a read cycle d holds the expected value. The column ignores D while
  // WE is low, so no separate register is kept for it.
  assign mismatch = read && (dout != d);

  //--- registers ---------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      element   <= 3'd0;
      phase     <= 1'b0;
      addr      <= 4'd0;
      we        <= 1'b0;
      d         <= 1'b0;
      read      <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_addr <= 4'd0;
    end else if (!busy) begin
      if (start) begin
        busy      <= 1'b1;
        element   <= 3'd0;
        phase     <= 1'b0;
        addr      <= opening.first;
        we        <= !opening.read0;
        read      <= opening.read0;
        d         <= opening.data0;
        done      <= 1'b0;
        fail      <= 1'b0;
        fail_addr <= 4'd0;
      end
    end else begin
      if (mismatch && !fail) begin
        fail      <= 1'b1;
        fail_addr <= addr;
      end

      if (last_operation) begin
        busy    <= 1'b0;
        element <= 3'd0;
        phase   <= 1'b0;
        addr    <= 4'd0;
        we      <= 1'b0;
        read    <= 1'b0;
        d       <= 1'b0;
        done    <= 1'b1;
      end else begin
        element <= next_element;
        phase   <= next_phase;
        addr    <= next_addr;
        we      <= !next_read;
        read    <= next_read;
        d       <= next_data;
      end
    end
  end

endmodule
