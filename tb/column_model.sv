//---------------------------------------------------------------------------
// column_model.sv  16 x 1 column with injectable faults
//---------------------------------------------------------------------------
`timescale 1ns/1ps

module column_model #(
  parameter realtime READ_DELAY = 1.0ns
) (
  input  logic [3:0] a,
  input  logic       we,
  input  logic       d,
  input  logic       sen,
  input  logic       le,
  output logic       dout
);
  import fault_kinds::*;

  //--- cells and fault -------------------------------------------------------
  logic [15:0] cells;
  fault_t      kind;
  logic [3:0]  victim;
  logic [3:0]  aggressor;

  initial begin
    cells     = '0;
    kind      = NO_FAULT;
    victim    = 4'd0;
    aggressor = 4'd0;
    dout      = 1'b0;
  end

  // Power-up contents and the one fault of the next run.
  task automatic power_up(input logic [15:0] preset, input fault_t fault,
                          input logic [3:0] victim_row, input logic [3:0] aggressor_row);
    kind      = fault;
    victim    = victim_row;
    aggressor = aggressor_row;
    cells     = preset;
    if (kind == STUCK_AT_0) cells[victim] = 1'b0;
    if (kind == STUCK_AT_1) cells[victim] = 1'b1;
  endtask

  //--- write -----------------------------------------------------------------
  // The strip writes during the WE pulse, so the cell changes as it ends.
  always @(negedge we) begin : write_cell
    logic old_value;
    logic new_value;

    old_value = cells[a];
    new_value = d;

    if (a == victim) begin
      case (kind)
        STUCK_AT_0:      new_value = 1'b0;
        STUCK_AT_1:      new_value = 1'b1;
        TRANSITION_UP:   if (!old_value && new_value) new_value = 1'b0;
        TRANSITION_DOWN: if (old_value && !new_value) new_value = 1'b1;
        default: ;
      endcase
    end
    cells[a] = new_value;

    // A coupling fault acts on the aggressor's real transition only.
    if (a == aggressor && new_value != old_value && a != victim) begin
      case (kind)
        INVERSION_UP:      if (new_value)  cells[victim] = !cells[victim];
        INVERSION_DOWN:    if (!new_value) cells[victim] = !cells[victim];
        IDEMPOTENT_UP_0:   if (new_value)  cells[victim] = 1'b0;
        IDEMPOTENT_UP_1:   if (new_value)  cells[victim] = 1'b1;
        IDEMPOTENT_DOWN_0: if (!new_value) cells[victim] = 1'b0;
        IDEMPOTENT_DOWN_1: if (!new_value) cells[victim] = 1'b1;
        default: ;
      endcase
    end
  end

  //--- read ------------------------------------------------------------------
  // DOUT follows the addressed cell a read delay new_value SEN rises, while the
  // latch is open, and holds once LE falls.
  always @(posedge sen) begin
    #(READ_DELAY);
    if (sen && le) dout = cells[a];
  end

endmodule
