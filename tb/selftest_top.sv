//---------------------------------------------------------------------------
// selftest_top.sv  march_bist with vector ports for d_cosim
//---------------------------------------------------------------------------
`timescale 1ns/1ps

// One input and one output vector keep the d_cosim port order fixed. Element
// 0 of a d_cosim vector is the most significant bit (clk and addr[3]).
module selftest_top (
  input  logic [3:0]  inputs,
  output logic [12:0] outputs
);

  logic       clk;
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

  assign {clk, rst_n, start, dout} = inputs;
  assign outputs = {addr, we, d, read, done, fail, fail_addr};

  march_bist engine (
    .clk, .rst_n, .start, .dout, .addr, .we, .d, .read, .done, .fail, .fail_addr
  );

endmodule
