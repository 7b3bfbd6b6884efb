//---------------------------------------------------------------------------
// fault_kinds.sv  fault codes of the column model
//---------------------------------------------------------------------------
`timescale 1ns/1ps

package fault_kinds;

  typedef enum int {
    NO_FAULT,
    STUCK_AT_0,
    STUCK_AT_1,
    TRANSITION_UP,
    TRANSITION_DOWN,
    INVERSION_UP,
    INVERSION_DOWN,
    IDEMPOTENT_UP_0,
    IDEMPOTENT_UP_1,
    IDEMPOTENT_DOWN_0,
    IDEMPOTENT_DOWN_1
  } fault_t;

  localparam int KINDS = 11;

endpackage
