// sram16x16 model pattern testbench

`timescale 1ns/1ps

module patterns;

    reg  [3:0]  addr;
    reg  [15:0] bit_in;
    reg         wr, rd;
    wire [15:0] bit_out;

    sram16x16 dut (.addr(addr), .bit_in(bit_in), .wr(wr), .rd(rd), .bit_out(bit_out));

    // Expected memory, where an X bit must read as X
    reg [15:0] expected [0:15];

    integer wrong_reads, x_misses, errors_before;
    reg     x_stage;
    real    addr_time, rd_rise_time, rd_fall_time;
    real    rest_gap;

    localparam real MARGIN    = 0.2;
    localparam real SHORT_GAP = 1.0;

    // Timing from the model's parameters
    function real later(input real first, input real second);
        later = first > second ? first : second;
    endfunction

    function real word_line(input real rd_time, input real address_time);
        word_line = later(rd_time + dut.T_RD_STROBE + dut.T_RD_GATE,
                          address_time + dut.T_ADDR_BUF + dut.T_READ_DECODE);
    endfunction

    function real slow_bit();
        slow_bit = later(dut.T_RBL_RISE + dut.T_OUT_RISE, dut.T_RBL_FALL + dut.T_OUT_FALL);
    endfunction

    function real fast_bit();
        fast_bit = dut.T_RBL_RISE + dut.T_OUT_RISE;
        if (dut.T_RBL_FALL + dut.T_OUT_FALL < fast_bit)
            fast_bit = dut.T_RBL_FALL + dut.T_OUT_FALL;
    endfunction

    function real read_done(input real rd_time, input real address_time);
        read_done = word_line(rd_time, address_time) + slow_bit();
    endfunction

    function real write_done(input real wr_time, input real address_time);
        write_done = later(wr_time + dut.T_WR_STROBE + dut.T_WR_GATE,
                           address_time + dut.T_ADDR_BUF + dut.T_WRITE_DECODE) + dut.T_FLIP;
    endfunction

    // Data backgrounds
    function [15:0] board(input [3:0] address);
        board = address[0] ? 16'hAAAA : 16'h5555;
    endfunction

    function [15:0] unique_word(input [3:0] address);
        unique_word = {address, ~address, address, ~address};
    endfunction

    // Input steps
    task wait_until(input real moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    task move_address(input [3:0] address);
        if (addr !== address) begin
            addr = address;
            addr_time = $realtime;
        end
    endtask

    task drop_rd;
        begin
            rd = 1'b0;
            rd_fall_time = $realtime;
        end
    endtask

    // Judging
    task miss(input string what, input [15:0] want);
        begin
            if (x_stage)
                x_misses = x_misses + 1;
            else
                wrong_reads = wrong_reads + 1;
            if (wrong_reads + x_misses <= 30)
                $display("patterns: %0.3f ns: %0s: bit_out %b, expected %b", $realtime, what, bit_out, want);
        end
    endtask

    task judge(input string what, input [15:0] want);
        if (bit_out !== want)
            miss(what, want);
    endtask

    // Pending bits must be X and the others valid
    task judge_pending(input string what, input [15:0] want, input [15:0] pending);
        integer i;
        reg wrong;
        begin
            wrong = 1'b0;
            for (i = 0; i < 16; i = i + 1)
                if (pending[i] ? bit_out[i] !== 1'bx : bit_out[i] !== want[i])
                    wrong = 1'b1;
            if (wrong)
                miss(what, want);
        end
    endtask

    // Bits that move must still be X halfway to the first bit's access time
    task judge_moving(input string what, input [15:0] moving, input real start);
        integer i;
        reg early;
        begin
            wait_until(start + fast_bit() / 2.0);
            early = 1'b0;
            for (i = 0; i < 16; i = i + 1)
                if (moving[i] === 1'b1 && bit_out[i] !== 1'bx)
                    early = 1'b1;
            if (early)
                miss(what, 16'hxxxx);
        end
    endtask

    // Raise rd on a word after the given rd-low time and sample it at its access time
    task open_read(input [3:0] address, input real low_time);
        begin
            move_address(address);
            wait_until(rd_fall_time + low_time);
            if ($realtime - rd_fall_time >= dut.T_READ_OFF + 0.01)
                judge("bit_out low before rd", 16'h0000);
            rd = 1'b1;
            rd_rise_time = $realtime;
            judge_moving($sformatf("ones of word %0d before the access time", address),
                         expected[address], word_line(rd_rise_time, addr_time));
            wait_until(read_done(rd_rise_time, addr_time) + MARGIN);
            judge($sformatf("read of word %0d", address), expected[address]);
        end
    endtask

    task read_word(input [3:0] address, input real low_time);
        begin
            open_read(address, low_time);
            drop_rd;
        end
    endtask

    task start_write(input [3:0] address, input [15:0] data);
        begin
            move_address(address);
            bit_in = data;
            wr = 1'b1;
        end
    endtask

    task pulse_write(input [3:0] address, input [15:0] data, input real width);
        begin
            start_write(address, data);
            #(width);
            wr = 1'b0;
        end
    endtask

    // A wr pulse whose data bits under flip move the given lead ahead of wr falling
    task pulse_write_late_data(input [3:0] address, input [15:0] data, input [15:0] flip,
                               input real width, input real lead);
        real rise;
        begin
            start_write(address, data);
            rise = $realtime;
            wait_until(rise + width - lead);
            bit_in = data ^ flip;
            wait_until(rise + width);
            wr = 1'b0;
        end
    endtask

    // Address, data and wr move on one edge, and the pulse outlasts the write time
    task write_word(input [3:0] address, input [15:0] data);
        begin
            move_address(address);
            pulse_write(address, data, later(later(dut.T_WR_MIN, dut.T_WR_MIN_ADDR) + 1.0,
                                             write_done($realtime, addr_time) - $realtime + MARGIN));
            expected[address] = data;
            #(later(dut.T_HOLD, 0.0) + MARGIN);
        end
    endtask

    task pattern_done(input string name);
        begin
            $display("patterns: %0s done, %0d errors", name, wrong_reads + x_misses - errors_before);
            errors_before = wrong_reads + x_misses;
        end
    endtask

    // Patterns
    task checkerboard;
        integer word, pass;
        begin
            for (pass = 0; pass < 2; pass = pass + 1) begin
                for (word = 0; word < 16; word = word + 1)
                    write_word(word, pass ? ~board(word) : board(word));
                for (word = 0; word < 16; word = word + 1)
                    read_word(word, rest_gap);
            end
            pattern_done("checkerboard");
        end
    endtask

    // March C-: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)
    task march(input solid, input string name);
        integer step, word;
        reg [15:0] zero;
        begin
            for (word = 0; word < 16; word = word + 1)
                write_word(word, solid ? 16'h0000 : board(word));
            for (step = 0; step < 4; step = step + 1)
                for (word = 0; word < 16; word = word + 1) begin
                    zero = solid ? 16'h0000 : board(step < 2 ? word : 15 - word);
                    read_word(step < 2 ? word : 15 - word, rest_gap);
                    write_word(step < 2 ? word : 15 - word, step % 2 ? zero : ~zero);
                end
            for (word = 0; word < 16; word = word + 1)
                read_word(word, rest_gap);
            pattern_done(name);
        end
    endtask

    task write_through;
        integer word, i;
        reg early;
        reg [15:0] data, changed;
        real wr_time, written, middle, finish;
        begin
            for (word = 0; word < 16; word = word + 1) begin
                changed = {16'h0FF0, 16'h0FF0} >> word;
                data = expected[word] ^ changed;

                // rd ahead of wr on even words, both on one edge on odd words
                if (word % 2 == 0) begin
                    open_read(word, rest_gap);
                    #(MARGIN);
                    bit_in = data;
                    wr = 1'b1;
                end else begin
                    move_address(word);
                    wait_until(rd_fall_time + rest_gap);
                    bit_in = data;
                    rd = 1'b1;
                    wr = 1'b1;
                    rd_rise_time = $realtime;
                end
                wr_time = $realtime;
                written = write_done(wr_time, addr_time);
                middle = written + (word_line(rd_rise_time, addr_time)
                                    - later(rd_rise_time, addr_time) + fast_bit()) / 2.0;
                finish = written + read_done(rd_rise_time, addr_time) - later(rd_rise_time, addr_time);

                // Old data until the write time, then X on the changing bits until the write-through ends
                if (word % 2 == 0) begin
                    wait_until((wr_time + written) / 2.0);
                    judge($sformatf("word %0d before its write time", word), expected[word]);
                end
                wait_until(middle);
                early = 1'b0;
                for (i = 0; i < 16; i = i + 1)
                    if (changed[i] && bit_out[i] !== 1'bx)
                        early = 1'b1;
                    else if (!changed[i] && bit_out[i] !== data[i] && (word % 2 == 0 || bit_out[i] !== 1'bx))
                        early = 1'b1;
                if (early)
                    miss($sformatf("write-through of word %0d before its access time", word), data);

                wait_until(finish + MARGIN);
                judge($sformatf("write-through of word %0d", word), data);
                wait_until(wr_time + later(dut.T_WR_MIN, dut.T_WR_MIN_ADDR) + 1.0);
                wr = 1'b0;
                expected[word] = data;
                #(later(dut.T_HOLD, 0.0) + MARGIN);
                drop_rd;
            end
            pattern_done("write-through");
        end
    endtask

    task address_under_rd;
        integer word, step, first, second;
        reg [15:0] moving;
        begin
            for (word = 0; word < 16; word = word + 1)
                write_word(word, unique_word(word));
            open_read(0, rest_gap);
            for (step = 1; step < 31; step = step + 1) begin
                word = step < 16 ? step : 30 - step;
                moving = expected[addr] ^ expected[word];
                move_address(word);
                judge_moving($sformatf("word %0d before the address access time", word),
                             moving, word_line(rd_rise_time, addr_time));
                wait_until(read_done(rd_rise_time, addr_time) + MARGIN);
                judge($sformatf("word %0d after an address move under rd", word), expected[word]);
            end

            // A second move before the first one's access time cancels it. The sample
            // falls after every bit of the first move would have landed.
            for (step = 0; step < 16; step = step + 1) begin
                first = (step + 5) % 16;
                second = (step + 10) % 16;
                moving = (expected[addr] ^ expected[first]) | (expected[addr] ^ expected[second]);
                move_address(first);
                #(slow_bit() - fast_bit() / 4.0);
                move_address(second);
                wait_until(word_line(rd_rise_time, addr_time) + fast_bit() / 2.0);
                judge_pending($sformatf("word %0d before the access time of an interrupted move", second),
                              expected[second], moving);
                wait_until(read_done(rd_rise_time, addr_time) + MARGIN);
                judge($sformatf("word %0d after an interrupted move", second), expected[second]);
            end
            drop_rd;
            pattern_done("address change under rd");
        end
    endtask

    // A read of zeros 1 ns after a read of ones and the reverse, the address moving as rd falls
    task short_gaps;
        integer word, step;
        begin
            for (word = 0; word < 16; word = word + 1)
                write_word(word, word % 2 ? 16'h0000 : 16'hFFFF);
            for (step = 0; step < 31; step = step + 1)
                read_word(step < 16 ? step : 30 - step, SHORT_GAP);
            for (word = 0; word < 16; word = word + 1)
                write_word(word, unique_word(word));
            for (step = 0; step < 16; step = step + 1)
                read_word(step * 7 % 16, SHORT_GAP);
            pattern_done("1 ns rd-low gaps");
        end
    endtask

    // X test
    task read_back;
        integer word;
        begin
            for (word = 0; word < 16; word = word + 1)
                read_word(word, rest_gap);
        end
    endtask

    task x_test;
        integer word;
        real width;
        reg [15:0] data;
        begin
            x_stage = 1'b1;
            for (word = 0; word < 16; word = word + 1)
                write_word(word, unique_word(word));

            // A legal pulse with address and wr on one edge, longer than the setup time
            width = later(later(dut.T_WR_MIN, dut.T_WR_MIN_ADDR) + 1.0, write_done(0.0, 0.0) + MARGIN);
            width = later(width, dut.T_SETUP + MARGIN);

            // Rule 1: address moves from word 1 to word 2 under wr
            start_write(1, 16'h1234);
            #(width);
            move_address(2);
            #(MARGIN);
            wr = 1'b0;
            expected[1] = 16'hxxxx;
            expected[2] = 16'hxxxx;
            #(rest_gap);

            // Rule 2: wr pulse on word 4 just under the least pulse, address settled first
            move_address(4);
            #(dut.T_ADDR_BUF + dut.T_WRITE_DECODE);
            pulse_write(4, 16'h4444, dut.T_WR_MIN - 0.02);
            expected[4] = 16'hxxxx;
            #(rest_gap);

            // Rule 2: wr pulse on word 14 just under the least pulse from the
            // address, the address moving with wr and bit_in set a setup time ahead
            bit_in = 16'hEEEE;
            #(dut.T_SETUP + MARGIN);
            pulse_write(14, 16'hEEEE, dut.T_WR_MIN_ADDR - 0.02);
            expected[14] = 16'hxxxx;
            #(rest_gap);

            // Rule 2: the least pulse from the address, rounded up to the 1 ps
            // step, writes word 15 with the address moving with wr
            bit_in = 16'hFEFE;
            #(dut.T_SETUP + MARGIN);
            pulse_write(15, 16'hFEFE, later(dut.T_WR_MIN, $ceil(dut.T_WR_MIN_ADDR * 1000.0) / 1000.0));
            expected[15] = 16'hFEFE;
            #(rest_gap);

            // Rule 3: bits 3 to 0 of word 5 move inside the setup time
            data = 16'h5A5A;
            pulse_write_late_data(5, data, 16'h000F, width, dut.T_SETUP / 2.0);
            expected[5] = {data[15:4], 4'bxxxx};
            #(rest_gap);

            // Rule 3: bits 3 to 0 of word 6 move the setup time ahead of wr falling,
            // rounded up to the 1 ps step: a fitted setup time such as 0.6008 ns
            // would otherwise land 0.600 ns ahead, inside the rule, by rounding
            data = 16'h6A6A;
            pulse_write_late_data(6, data, 16'h000F, width, $ceil(dut.T_SETUP * 1000.0) / 1000.0);
            expected[6] = data ^ 16'h000F;
            #(rest_gap);

            // Rule 3: bits 7 to 4 of word 7 move inside the hold time, or on wr falling if it is 0
            // (a legal hold of 0 ns keeps the data from before the edge)
            data = 16'h7A7A;
            pulse_write(7, data, width);
            if (dut.T_HOLD > 0.002) begin
                #(dut.T_HOLD / 2.0);
                bit_in = data ^ 16'h00F0;
                expected[7] = {data[15:8], 4'bxxxx, data[3:0]};
            end else begin
                bit_in = data ^ 16'h00F0;
                expected[7] = data;
            end
            #(rest_gap);

            // Rule 3: bits 7 to 4 of word 13 move one delta ahead of wr falling
            data = 16'hDADA;
            start_write(13, data);
            #(width);
            bit_in = data ^ 16'h00F0;
            #0;
            wr = 1'b0;
            expected[13] = dut.T_HOLD > 0.0 ? {data[15:8], 4'bxxxx, data[3:0]} : data;
            #(rest_gap);

            // Rule 4: wr X on word 8
            move_address(8);
            bit_in = 16'h8888;
            #(MARGIN);
            wr = 1'bx;
            #(width);
            wr = 1'b0;
            expected[8] = 16'hxxxx;
            #(rest_gap);

            // Rule 4: bit_in bit 10 X while word 9 is written
            data = 16'h9A9A;
            data[10] = 1'bx;
            pulse_write(9, data, width);
            expected[9] = data;
            #(rest_gap);

            // Rule 4: rd X
            move_address(3);
            wait_until(rd_fall_time + rest_gap);
            rd = 1'bx;
            #(MARGIN);
            judge("bit_out with rd X", 16'hxxxx);
            drop_rd;
            wait_until(rd_fall_time + dut.T_READ_OFF + MARGIN);
            judge("bit_out after rd X falls", 16'h0000);

            // Rule 4: addr Z with rd high on word 10
            open_read(10, rest_gap);
            addr = 4'bzzzz;
            addr_time = $realtime;
            #(MARGIN);
            judge("bit_out with addr Z under rd", 16'hxxxx);
            move_address(10);
            wait_until(read_done(rd_rise_time, addr_time) + MARGIN);
            judge("word 10 after addr Z under rd", expected[10]);
            drop_rd;

            // rd low for half the least rd-low time between reads of word 12
            open_read(12, rest_gap);
            drop_rd;
            wait_until(rd_fall_time + dut.T_RD_LOW_MIN / 2.0);
            rd = 1'b1;
            rd_rise_time = $realtime;
            #(0.01);
            judge("bit_out after a short rd-low time", 16'hxxxx);
            wait_until(read_done(rd_rise_time, addr_time) + MARGIN);
            judge("word 12 after a short rd-low time", expected[12]);
            drop_rd;

            read_back;

            // Rule 4: addr Z with wr high, last because it spoils every word
            start_write(11, 16'hBBBB);
            #(width);
            addr = 4'bzzzz;
            addr_time = $realtime;
            #(MARGIN);
            wr = 1'b0;
            for (word = 0; word < 16; word = word + 1)
                expected[word] = 16'hxxxx;
            #(rest_gap);
            read_back;
            pattern_done("X test");
        end
    endtask

    // Parameters the bench can judge with
    task check_parameters;
        begin
            if (dut.T_RD_STROBE <= 0.0 || dut.T_RD_GATE <= 0.0 || dut.T_ADDR_BUF <= 0.0
                || dut.T_READ_DECODE <= 0.0 || dut.T_RBL_RISE <= 0.0 || dut.T_RBL_FALL <= 0.0
                || dut.T_OUT_RISE <= 0.0 || dut.T_OUT_FALL <= 0.0 || dut.T_READ_OFF <= 0.0
                || dut.T_WR_STROBE <= 0.0 || dut.T_WR_GATE <= 0.0 || dut.T_WRITE_DECODE <= 0.0
                || dut.T_FLIP <= 0.0 || dut.T_WWL_OFF <= 0.0 || dut.T_HOLD < 0.0)
                $fatal(1, "patterns: a delay of the model is not positive");
            if (dut.T_RD_LOW_MIN > SHORT_GAP)
                $fatal(1, "patterns: the least rd-low time %0.3f ns is over the 1 ns gap of the patterns",
                       dut.T_RD_LOW_MIN);
            if (dut.T_WR_MIN < 0.05 || dut.T_WR_MIN_ADDR < 0.05 || dut.T_SETUP < 0.01)
                $fatal(1, "patterns: T_WR_MIN, T_WR_MIN_ADDR or T_SETUP is too small to place a violation inside it");
        end
    endtask

    initial begin
        wrong_reads = 0;
        x_misses = 0;
        errors_before = 0;
        x_stage = 1'b0;
        addr = 4'd0;
        bit_in = 16'h0000;
        wr = 1'b0;
        rd = 1'b0;
        addr_time = 0.0;
        rd_fall_time = 0.0;
        check_parameters;
        rest_gap = later(dut.T_RD_LOW_MIN, dut.T_READ_OFF) + MARGIN;
        #(rest_gap);

        checkerboard;
        march(1'b1, "March C- solid");
        march(1'b0, "March C- checkerboard");
        write_through;
        address_under_rd;
        short_gaps;
        x_test;

        $display("wrong_reads = %0d", wrong_reads);
        $display("x_misses = %0d", x_misses);
        $display("errors = %0d", wrong_reads + x_misses);
        $finish;
    end

    // Watchdog
    initial begin
        #(1.0e6);
        $fatal(1, "patterns: no result after 1 ms of simulated time");
    end

endmodule
