// sram16x16 timed model

`timescale 1ns/1ps

module sram16x16 (
    input      [3:0]  addr,
    input      [15:0] bit_in,
    input             wr,
    input             rd,
    output reg [15:0] bit_out
);

    // The defaults come from the corner's parameter file, which must be
    // compiled ahead of this file. Every figure is in ns.

    // Read path
    parameter real T_RD_STROBE    = `SRAM16X16_T_RD_STROBE;
    parameter real T_RD_GATE      = `SRAM16X16_T_RD_GATE;
    parameter real T_ADDR_BUF     = `SRAM16X16_T_ADDR_BUF;
    parameter real T_READ_DECODE  = `SRAM16X16_T_READ_DECODE;
    parameter real T_RBL_RISE     = `SRAM16X16_T_RBL_RISE;
    parameter real T_RBL_FALL     = `SRAM16X16_T_RBL_FALL;
    parameter real T_OUT_RISE     = `SRAM16X16_T_OUT_RISE;
    parameter real T_OUT_FALL     = `SRAM16X16_T_OUT_FALL;
    parameter real T_READ_OFF     = `SRAM16X16_T_READ_OFF;
    parameter real T_RD_LOW_MIN   = `SRAM16X16_T_RD_LOW_MIN;

    // Write path
    parameter real T_WR_STROBE    = `SRAM16X16_T_WR_STROBE;
    parameter real T_WR_GATE      = `SRAM16X16_T_WR_GATE;
    parameter real T_WRITE_DECODE = `SRAM16X16_T_WRITE_DECODE;
    parameter real T_FLIP         = `SRAM16X16_T_FLIP;
    parameter real T_WWL_OFF      = `SRAM16X16_T_WWL_OFF;
    parameter real T_WR_MIN       = `SRAM16X16_T_WR_MIN;
    parameter real T_WR_MIN_ADDR  = `SRAM16X16_T_WR_MIN_ADDR;
    parameter real T_SETUP        = `SRAM16X16_T_SETUP;
    parameter real T_HOLD         = `SRAM16X16_T_HOLD;

    // Two events less than half the 1 ps precision apart count as one
    // instant, so that a limit met exactly is met.
    localparam real SAME_TIME = 0.0005;
    localparam real LONG_AGO  = -1.0e9;

    reg [15:0] mem [0:15];

    // Toggled on every violation, like the notifier of the kit's SRAM views
    reg notifier;

    // Input history
    reg  [3:0]  addr_seen;
    reg  [15:0] bit_in_seen;
    reg         wr_seen, rd_seen;
    reg  [15:0] bit_in_before;
    real        bit_in_time [0:15];
    real        addr_time, rd_rise_time, rd_fall_time, wr_rise_time, wr_fall_time;

    // Write in flight
    reg         pulse_live, write_pending, write_open, data_frozen;
    reg  [3:0]  write_address;
    reg  [15:0] write_data;
    real        write_due;
    integer     write_generation;

    // Output bits in flight
    reg  [15:0] bit_pending, bit_target, in_read_off;
    real        bit_due [0:15];
    integer     bit_generation [0:15];

    // Helpers
    function real latest(input real first, input real second);
        latest = first > second ? first : second;
    endfunction

    function unknown(input [15:0] value);
        unknown = ^value === 1'bx;
    endfunction

    task violation(input string text);
        begin
            notifier = ~notifier;
            $display("sram16x16: %0.3f ns: %0s", $realtime, text);
        end
    endtask

    // Read access
    function real read_start();
        read_start = latest(rd_rise_time, addr_time);
    endfunction

    function real read_ready(input value);
        read_ready = latest(rd_rise_time + T_RD_STROBE + T_RD_GATE,
                            addr_time + T_ADDR_BUF + T_READ_DECODE)
                     + (value ? T_RBL_RISE + T_OUT_RISE : T_RBL_FALL + T_OUT_FALL);
    endfunction

    // Write time
    function real write_ready();
        write_ready = latest(wr_rise_time + T_WR_STROBE + T_WR_GATE,
                             addr_time + T_ADDR_BUF + T_WRITE_DECODE) + T_FLIP;
    endfunction

    // Output bit scheduling
    task settle(input integer i, input value, input real due, input from_read_off);
        begin
            bit_generation[i] = bit_generation[i] + 1;
            bit_pending[i] = 1'b1;
            bit_target[i] = value;
            bit_due[i] = due;
            in_read_off[i] = from_read_off;
            bit_out[i] = 1'bx;
        end
    endtask

    task show_x(input integer i);
        begin
            bit_generation[i] = bit_generation[i] + 1;
            bit_pending[i] = 1'b0;
            in_read_off[i] = 1'b0;
            bit_out[i] = 1'bx;
        end
    endtask

    // Start a read from rd rising or an address move under rd
    task start_read(input too_soon);
        integer i;
        reg [15:0] word;
        real due;
        begin
            word = unknown(addr) ? 16'hxxxx : mem[addr];
            for (i = 0; i < 16; i = i + 1)
                if (word[i] !== 1'b0 && word[i] !== 1'b1)
                    show_x(i);
                else if (too_soon)
                    settle(i, word[i], read_ready(word[i]), 1'b0);
                else if (bit_pending[i] || bit_out[i] !== word[i]) begin
                    due = read_ready(word[i]);
                    // The read and the low keeper both pull rbl down, so a zero lands at the earlier time
                    if (in_read_off[i] && word[i] === 1'b0 && bit_due[i] < due)
                        settle(i, 1'b0, bit_due[i], 1'b1);
                    else
                        settle(i, word[i], due, 1'b0);
                end
        end
    endtask

    // Read off on rd falling
    task end_read;
        integer i;
        real due;
        begin
            for (i = 0; i < 16; i = i + 1)
                if (bit_pending[i] || bit_out[i] !== 1'b0) begin
                    due = $realtime + T_READ_OFF;
                    if (bit_pending[i] && bit_target[i] === 1'b0 && bit_due[i] < due)
                        due = bit_due[i];
                    settle(i, 1'b0, due, 1'b1);
                end
        end
    endtask

    // Follow a change of the word under rd. A changed bit takes one read access
    // time, counted from the read's own start, after the word changes.
    task follow_word(input [15:0] value);
        integer i;
        reg shown;
        begin
            for (i = 0; i < 16; i = i + 1) begin
                shown = bit_pending[i] ? bit_target[i] : bit_out[i];
                if (value[i] !== 1'b0 && value[i] !== 1'b1)
                    show_x(i);
                else if (shown !== value[i])
                    settle(i, value[i], $realtime + read_ready(value[i]) - read_start(), 1'b0);
            end
        end
    endtask

    // Store a word, Z as X
    task store_word(input [3:0] address, input [15:0] value);
        begin
            mem[address] = value ^ 16'h0000;
            if (rd === 1'b1 && addr === address)
                follow_word(mem[address]);
        end
    endtask

    task corrupt_all;
        integer word;
        for (word = 0; word < 16; word = word + 1)
            store_word(word, 16'hxxxx);
    endtask

    // Write scheduling
    task schedule_write;
        begin
            write_generation = write_generation + 1;
            write_pending = 1'b1;
            write_due = write_ready();
        end
    endtask

    task cancel_write;
        begin
            write_generation = write_generation + 1;
            write_pending = 1'b0;
            write_open = 1'b0;
            pulse_live = 1'b0;
        end
    endtask

    // Data captured at wr falling if the cell flips after it
    task complete_write;
        begin
            write_pending = 1'b0;
            if (data_frozen)
                store_word(write_address, write_data);
            else begin
                store_word(write_address, bit_in);
                write_open = 1'b1;
            end
        end
    endtask

    // wr rising
    task begin_pulse;
        begin
            if (write_pending)
                complete_write;
            wr_rise_time = $realtime;
            write_address = addr;
            write_open = 1'b0;
            data_frozen = 1'b0;
            if (unknown(addr)) begin
                // Rule 4: addr X or Z with wr high
                violation("wr rose with addr X or Z, the whole memory is X");
                cancel_write;
                corrupt_all;
            end else begin
                pulse_live = 1'b1;
                schedule_write;
            end
        end
    endtask

    // wr falling
    task end_pulse;
        integer i;
        reg [15:0] late, at_edge;
        begin
            wr_fall_time = $realtime;
            write_open = 1'b0;
            if (pulse_live && $realtime - wr_rise_time < T_WR_MIN - SAME_TIME) begin
                // Rule 2: short wr pulse
                violation($sformatf("wr pulse of %0.3f ns is shorter than %0.3f ns, word %0d is X",
                                    $realtime - wr_rise_time, T_WR_MIN, write_address));
                cancel_write;
                store_word(write_address, 16'hxxxx);
            end else if (pulse_live && $realtime - addr_time < T_WR_MIN_ADDR - SAME_TIME) begin
                // Rule 2: wr falls too soon after the address arrived
                violation($sformatf("wr fell %0.3f ns after the address arrived, less than %0.3f ns, word %0d is X",
                                    $realtime - addr_time, T_WR_MIN_ADDR, write_address));
                cancel_write;
                store_word(write_address, 16'hxxxx);
            end else if (pulse_live) begin
                // Rule 3: bit_in inside the setup time
                for (i = 0; i < 16; i = i + 1) begin
                    at_edge[i] = $realtime - bit_in_time[i] < SAME_TIME;
                    late[i] = !at_edge[i] && bit_in_time[i] > $realtime - T_SETUP + SAME_TIME;
                end
                write_data = bit_in_seen;
                for (i = 0; i < 16; i = i + 1)
                    if (late[i] || (at_edge[i] && T_HOLD > 0.0))
                        write_data[i] = 1'bx;
                    else if (at_edge[i])
                        write_data[i] = bit_in_before[i];
                if (late != 16'h0000)
                    violation($sformatf("bit_in bits %b moved inside the setup time, they are X in word %0d",
                                        late, write_address));
                if (at_edge != 16'h0000 && T_HOLD > 0.0)
                    violation($sformatf("bit_in bits %b moved inside the hold time, they are X in word %0d",
                                        at_edge, write_address));
                data_frozen = 1'b1;
                if (!write_pending)
                    store_word(write_address, write_data);
            end
        end
    endtask

    // bit_in moving
    task take_data(input [15:0] moved);
        integer i;
        reg [15:0] word;
        begin
            if (wr === 1'b1 && write_open)
                store_word(write_address, bit_in);
            else if (wr === 1'b0 && pulse_live && $realtime - wr_fall_time < T_HOLD - SAME_TIME) begin
                // Rule 3: bit_in inside the hold time
                violation($sformatf("bit_in bits %b moved inside the hold time, they are X in word %0d",
                                    moved, write_address));
                word = write_pending ? write_data : mem[write_address];
                for (i = 0; i < 16; i = i + 1)
                    if (moved[i])
                        word[i] = 1'bx;
                if (write_pending)
                    write_data = word;
                else
                    store_word(write_address, word);
            end
        end
    endtask

    // All input changes of one wake, in a fixed order. An address move one delta
    // ahead of wr falling counts as a move under wr, so inputs that change at one
    // instant must be driven without a delay between them.
    task check_inputs;
        integer i;
        reg address_moved, too_soon;
        reg [15:0] data_moved;
        begin
            address_moved = addr !== addr_seen;
            for (i = 0; i < 16; i = i + 1)
                data_moved[i] = bit_in[i] !== bit_in_seen[i];

            if (wr_seen === 1'b1 && wr === 1'b0)
                end_pulse;

            if (address_moved) begin
                addr_time = $realtime;
                if (wr_seen === 1'b1 && wr === 1'b1) begin
                    if ($realtime - wr_rise_time < SAME_TIME) begin
                        // Address and wr arrived at one instant
                        write_address = addr;
                        if (unknown(addr)) begin
                            // Rule 4: addr X or Z with wr high
                            violation("addr is X or Z with wr high, the whole memory is X");
                            cancel_write;
                            corrupt_all;
                        end else
                            schedule_write;
                    end else begin
                        // Rule 1: address moves under wr
                        violation($sformatf("addr moved from %0d to %0d with wr high, both words are X",
                                            addr_seen, addr));
                        cancel_write;
                        if (!unknown(addr_seen))
                            store_word(addr_seen, 16'hxxxx);
                        if (unknown(addr)) begin
                            // Rule 4: addr X or Z with wr high
                            violation("addr is X or Z with wr high, the whole memory is X");
                            corrupt_all;
                        end else
                            store_word(addr, 16'hxxxx);
                    end
                end else if (unknown(wr_seen) && unknown(wr)) begin
                    // Rule 4: wr X or Z
                    violation("addr moved with wr X or Z, the addressed word is X");
                    if (unknown(addr))
                        corrupt_all;
                    else
                        store_word(addr, 16'hxxxx);
                end
            end

            if (unknown(wr) && !unknown(wr_seen)) begin
                // Rule 4: wr X or Z
                if (wr_seen === 1'b1 || write_pending)
                    store_word(write_address, 16'hxxxx);
                cancel_write;
                if (unknown(addr)) begin
                    violation("wr and addr are X or Z, the whole memory is X");
                    corrupt_all;
                end else begin
                    violation($sformatf("wr is X or Z, word %0d is X", addr));
                    store_word(addr, 16'hxxxx);
                end
            end

            if (wr === 1'b1 && wr_seen !== 1'b1)
                begin_pulse;

            for (i = 0; i < 16; i = i + 1)
                if (data_moved[i]) begin
                    bit_in_before[i] = bit_in_seen[i];
                    bit_in_time[i] = $realtime;
                end
            if (data_moved != 16'h0000)
                take_data(data_moved);

            if (rd === 1'b0 && rd_seen !== 1'b0) begin
                rd_fall_time = $realtime;
                end_read;
            end else if (unknown(rd) && !unknown(rd_seen)) begin
                // Rule 4: rd X or Z
                violation("rd is X or Z, bit_out is X");
                for (i = 0; i < 16; i = i + 1)
                    show_x(i);
            end else if (rd === 1'b1 && rd_seen !== 1'b1) begin
                rd_rise_time = $realtime;
                too_soon = rd_seen === 1'b0 && $realtime - rd_fall_time < T_RD_LOW_MIN - SAME_TIME;
                // rd low too short
                if (too_soon)
                    violation($sformatf("rd was low for %0.3f ns, less than %0.3f ns, bit_out is X until the access ends",
                                        $realtime - rd_fall_time, T_RD_LOW_MIN));
                start_read(too_soon);
            end else if (rd === 1'b1 && address_moved)
                start_read(1'b0);

            // Rule 4: addr X or Z with rd high
            if (rd === 1'b1 && unknown(addr) && (address_moved || rd_seen !== 1'b1))
                violation("addr is X or Z with rd high, bit_out is X");

            addr_seen = addr;
            bit_in_seen = bit_in;
            wr_seen = wr;
            rd_seen = rd;
        end
    endtask

    // Input evaluation
    initial begin : evaluation
        integer i;
        notifier = 1'b0;
        bit_out = 16'hxxxx;
        addr_time = LONG_AGO;
        rd_rise_time = LONG_AGO;
        rd_fall_time = LONG_AGO;
        wr_rise_time = LONG_AGO;
        wr_fall_time = LONG_AGO;
        pulse_live = 1'b0;
        write_pending = 1'b0;
        write_open = 1'b0;
        data_frozen = 1'b0;
        write_generation = 0;
        bit_pending = 16'h0000;
        in_read_off = 16'h0000;
        for (i = 0; i < 16; i = i + 1) begin
            bit_in_time[i] = LONG_AGO;
            bit_generation[i] = 0;
        end
        forever begin
            check_inputs;
            @(addr or bit_in or wr or rd);
        end
    end

    // Write timer
    integer write_ticket;
    always begin
        write_ticket = write_generation;
        if (write_pending)
            fork
                begin
                    #(write_due - $realtime);
                    if (write_generation == write_ticket)
                        complete_write;
                end
                @(write_generation);
            join_any
        else
            @(write_generation);
        disable fork;
    end

    // Output bit timers
    for (genvar b = 0; b < 16; b = b + 1) begin : output_bit
        integer ticket;
        always begin
            ticket = bit_generation[b];
            if (bit_pending[b])
                fork
                    begin
                        #(bit_due[b] - $realtime);
                        if (bit_generation[b] == ticket) begin
                            bit_out[b] = bit_target[b];
                            bit_pending[b] = 1'b0;
                            in_read_off[b] = 1'b0;
                        end
                    end
                    @(bit_generation[b]);
                join_any
            else
                @(bit_generation[b]);
            disable fork;
        end
    end

endmodule
