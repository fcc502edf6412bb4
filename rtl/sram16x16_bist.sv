// sram16x16 March C- self-test

`timescale 1ns/1ps

module sram16x16_bist #(
    // wr is high for WR_CYCLES periods and rd for RD_CYCLES, with bit_out
    // sampled one period before rd falls. At a 5 ns clock one period covers
    // the slowest read access of both supply ranges (3.41 ns at ss, 0.95 V,
    // -40 C) with the clock-to-pin and sampling delays of the logic.
    parameter int WR_CYCLES = 1,
    parameter int RD_CYCLES = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic        start,

    // user side
    input  logic [3:0]  addr,
    input  logic [15:0] bit_in,
    input  logic        wr,
    input  logic        rd,
    output logic [15:0] bit_out,

    // macro side
    output logic [3:0]  mem_addr,
    output logic [15:0] mem_bit_in,
    output logic        mem_wr,
    output logic        mem_rd,
    input  logic [15:0] mem_bit_out,

    // result
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [3:0]  fail_bit
);

    localparam int LAST_ELEMENT = 5;

    typedef enum logic [1:0] {IDLE, SETUP, STROBE} phase_t;

    phase_t      phase;
    logic        start_seen;
    logic        background;
    logic [2:0]  element;
    logic [3:0]  word;
    logic        second_op;
    logic [2:0]  count;

    logic [3:0]  test_addr;
    logic [15:0] test_data;
    logic        test_wr, test_rd;

    // March C-: up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; down r0
    logic op_read, op_value, op_last, going_down;

    always_comb begin
        going_down = element >= 3'd3;
        case (element)
            3'd0:    begin op_read = 1'b0;       op_value = 1'b0;                   op_last = 1'b1;      end
            3'd5:    begin op_read = 1'b1;       op_value = 1'b0;                   op_last = 1'b1;      end
            default: begin op_read = !second_op; op_value = (element == 3'd2 || element == 3'd4) ^ second_op; op_last = second_op; end
        endcase
    end

    // solid background, then a checkerboard across rows and bits
    function automatic logic [15:0] pattern(input logic board, input logic [3:0] address);
        pattern = board ? (address[0] ? 16'haaaa : 16'h5555) : 16'h0000;
    endfunction

    // The sample is taken a period before rd falls, so rd must last two.
    if (RD_CYCLES < 2 || RD_CYCLES > 7 || WR_CYCLES < 1 || WR_CYCLES > 7)
        $error("sram16x16_bist: RD_CYCLES must be 2 to 7 and WR_CYCLES 1 to 7");

    // Lowest failing bit. An X or Z read counts as a mismatch in
    // simulation, so a read the model leaves unknown fails the test.
    logic [15:0] mismatch;
    logic [3:0]  first_bit;

    always_comb begin
        mismatch = mem_bit_out ^ test_data;
        first_bit = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (mismatch[i] !== 1'b0)
                first_bit = 4'(i);
    end

    wire [2:0] pulse = op_read ? 3'(RD_CYCLES) : 3'(WR_CYCLES);
    wire strobe_end = count == pulse;
    wire sample = phase == STROBE && op_read && count == 3'(RD_CYCLES - 1);
    wire last_word = going_down ? word == 4'd0 : word == 4'd15;

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            start_seen <= 1'b0;
            background <= 1'b0;
            element    <= 3'd0;
            word       <= 4'd0;
            second_op  <= 1'b0;
            count      <= 3'd0;
            test_addr  <= 4'd0;
            test_data  <= 16'h0000;
            test_wr    <= 1'b0;
            test_rd    <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
            fail_addr  <= 4'd0;
            fail_bit   <= 4'd0;
        end else begin
            start_seen <= start;

            if (!test) begin
                // Leaving test mode stops a run, so the strobes fall at once.
                phase   <= IDLE;
                test_wr <= 1'b0;
                test_rd <= 1'b0;
            end else case (phase)
                IDLE: if (start && !start_seen) begin
                    done       <= 1'b0;
                    fail       <= 1'b0;
                    fail_addr  <= 4'd0;
                    fail_bit   <= 4'd0;
                    background <= 1'b0;
                    element    <= 3'd0;
                    word       <= 4'd0;
                    second_op  <= 1'b0;
                    phase      <= SETUP;
                end

                // address and data a whole period ahead of the strobe
                SETUP: begin
                    test_addr <= word;
                    test_data <= pattern(background, word) ^ {16{op_value}};
                    count     <= 3'd0;
                    phase     <= STROBE;
                end

                // Strobe high for a whole number of periods, then step to
                // the next operation; the address moves a period later.
                STROBE: if (!strobe_end) begin
                    test_wr <= !op_read;
                    test_rd <= op_read;
                    count   <= count + 3'd1;
                end else begin
                    test_wr <= 1'b0;
                    test_rd <= 1'b0;
                    phase   <= SETUP;
                    if (!op_last)
                        second_op <= 1'b1;
                    else begin
                        second_op <= 1'b0;
                        if (!last_word)
                            word <= going_down ? word - 4'd1 : word + 4'd1;
                        else if (element != 3'(LAST_ELEMENT)) begin
                            element <= element + 3'd1;
                            word    <= element >= 3'd2 ? 4'd15 : 4'd0;
                        end else if (!background) begin
                            background <= 1'b1;
                            element    <= 3'd0;
                            word       <= 4'd0;
                        end else begin
                            phase <= IDLE;
                            done  <= 1'b1;
                        end
                    end
                end

                default: phase <= IDLE;
            endcase

            if (test && sample && mismatch !== 16'h0000 && !fail) begin
                fail      <= 1'b1;
                fail_addr <= test_addr;
                fail_bit  <= first_bit;
            end
        end
    end

    // Pass-through: every macro input goes through one sg13g2_mux2_1 and
    // every bit_out bit through one sg13g2_buf_1, so that the user's paths
    // differ only by wire.
    for (genvar i = 0; i < 4; i++) begin : pass_addr
        sg13g2_mux2_1 mux (.X(mem_addr[i]), .A0(addr[i]), .A1(test_addr[i]), .S(test));
    end

    for (genvar i = 0; i < 16; i++) begin : pass_bit
        sg13g2_mux2_1 mux (.X(mem_bit_in[i]), .A0(bit_in[i]), .A1(test_data[i]), .S(test));
        sg13g2_buf_1  out (.X(bit_out[i]), .A(mem_bit_out[i]));
    end

    sg13g2_mux2_1 pass_wr (.X(mem_wr), .A0(wr), .A1(test_wr), .S(test));
    sg13g2_mux2_1 pass_rd (.X(mem_rd), .A0(rd), .A1(test_rd), .S(test));

endmodule
