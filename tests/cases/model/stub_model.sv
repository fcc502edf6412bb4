// stub of the macro for the read testbench test: every output change takes 1.5 ns
`timescale 1ns/1ps

module sram16x16 (
    input [3:0] addr,
    input [15:0] bit_in,
    input wr,
    input rd,
    output [15:0] bit_out
);
    reg [15:0] mem [0:15];
    assign #1.5 bit_out = rd ? mem[addr] : 16'h0000;
endmodule
