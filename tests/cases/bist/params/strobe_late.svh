// Hand-written test case for the self-test bench, not fitted
// params/strobe_late.svh0
// Delays in ns

// read path
`define SRAM16X16_T_RD_STROBE 0.70
`define SRAM16X16_T_RD_GATE 0.80
`define SRAM16X16_T_ADDR_BUF 0.30
`define SRAM16X16_T_READ_DECODE 0.90
`define SRAM16X16_T_RBL_RISE 1.00
`define SRAM16X16_T_RBL_FALL 0.90
`define SRAM16X16_T_OUT_RISE 0.80
`define SRAM16X16_T_OUT_FALL 0.60
`define SRAM16X16_T_READ_OFF 0.95
`define SRAM16X16_T_RD_LOW_MIN 1.0

// write path
`define SRAM16X16_T_WR_STROBE 0.50
`define SRAM16X16_T_WR_GATE 0.90
`define SRAM16X16_T_WRITE_DECODE 1.65
`define SRAM16X16_T_FLIP 0.50
`define SRAM16X16_T_WWL_OFF 1.00
`define SRAM16X16_T_WR_MIN 1.75
`define SRAM16X16_T_WR_MIN_ADDR 2.01
`define SRAM16X16_T_SETUP 1.25
`define SRAM16X16_T_HOLD 0.0
