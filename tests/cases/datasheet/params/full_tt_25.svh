// sram16x16 timing, tt, 1.20 V, 25.0 C
// Hand-made test case, a one is the slower read
// All values in ns.
`define SRAM16X16_T_RD_STROBE       0.2000  // test
`define SRAM16X16_T_RD_GATE         0.3000  // test
`define SRAM16X16_T_ADDR_BUF        0.1000  // test
`define SRAM16X16_T_READ_DECODE     0.6000  // test
`define SRAM16X16_T_RBL_RISE        0.5000  // test
`define SRAM16X16_T_RBL_FALL        0.3000  // test
`define SRAM16X16_T_OUT_RISE        0.4000  // test
`define SRAM16X16_T_OUT_FALL        0.2000  // test
`define SRAM16X16_T_READ_OFF        1.5000  // test
`define SRAM16X16_T_RD_LOW_MIN      1.0000  // test
`define SRAM16X16_T_WR_STROBE       0.2000  // test
`define SRAM16X16_T_WR_GATE         0.3000  // test
`define SRAM16X16_T_WRITE_DECODE    0.7000  // test
`define SRAM16X16_T_FLIP            0.2000  // test
`define SRAM16X16_T_WWL_OFF         0.4000  // test
`define SRAM16X16_T_WR_MIN          0.3000  // test
`define SRAM16X16_T_WR_MIN_ADDR     0.3450  // test
`define SRAM16X16_T_SETUP           0.6000  // test
`define SRAM16X16_T_HOLD            0.0000  // test
