// ----------------------------------------------------------------------------
// cim_sequencer_tb.v    Icarus testbench of the sequencer and counter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cim_sequencer_tb;

    parameter integer ROWS  = 16;
    parameter integer DRAWS = 3;
    parameter integer SEED  = 19;
    parameter integer LIMIT = 4000;

    localparam integer ROW_BITS   = $clog2(ROWS);
    localparam integer COUNT_BITS = $clog2(ROWS + 1);
    localparam integer T_WAKE     = 300;
    localparam integer T_EQ       = 3;
    localparam integer T_S        = 30;
    localparam integer T_CLK      = 7;
    localparam integer T_STEP     = 42;
    localparam integer T_DIN      = 2;
    localparam integer T_WWL      = 5;
    localparam integer T_ROW      = 10;
    localparam real    T_DOUT     = 6.0;

    // ========================================================================
    // Sequencer
    // ========================================================================

    reg                   clock = 1'b0;
    reg                   reset = 1'b1;
    reg                   enable = 1'b0;
    reg                   write_start = 1'b0;
    reg                   convert_start = 1'b0;
    reg                   read_start = 1'b0;
    reg  [ROWS-1:0]       weights = {ROWS{1'b0}};
    reg  [ROWS-1:0]       vector = {ROWS{1'b0}};
    reg  [ROW_BITS-1:0]   row = {ROW_BITS{1'b0}};
    wire                  busy;
    wire                  done;
    wire [COUNT_BITS-1:0] count;
    wire                  over;
    wire                  stored;
    wire [ROWS-1:0]       RWL;
    wire [ROWS-1:0]       RWLR;
    wire [ROWS-1:0]       WWL;
    wire                  PED;
    wire                  HALF;
    wire                  WE;
    wire                  DIN;
    wire                  EQ;
    wire                  CLK;
    reg                   DOUT = 1'b0;

    cim_sequencer #(
        .ROWS(ROWS), .T_WAKE(T_WAKE), .T_EQ(T_EQ), .T_S(T_S), .T_CLK(T_CLK),
        .T_STEP(T_STEP), .T_DIN(T_DIN), .T_WWL(T_WWL), .T_ROW(T_ROW)
    ) sequencer (
        .clock(clock), .reset(reset), .enable(enable),
        .write_start(write_start), .convert_start(convert_start),
        .read_start(read_start), .weights(weights), .vector(vector), .row(row),
        .busy(busy), .done(done), .count(count), .over(over), .stored(stored),
        .RWL(RWL), .RWLR(RWLR), .WWL(WWL), .PED(PED), .HALF(HALF), .WE(WE),
        .DIN(DIN), .EQ(EQ), .CLK(CLK), .DOUT(DOUT)
    );

    always #0.5 clock = ~clock;

    function integer ones(input [ROWS-1:0] bits);
        integer i;
        begin
            ones = 0;
            for (i = 0; i < ROWS; i = i + 1)
                ones = ones + bits[i];
        end
    endfunction

    // ========================================================================
    // Column model
    // ========================================================================

    // Cells take DIN while their WWL and WE are high. The comparator
    // decides n > k at the rise of CLK and holds DOUT until the next rise.
    reg [ROWS-1:0] cells = {ROWS{1'b0}};
    integer        stuck = -1;
    integer        i_cell;

    always @(negedge clock)
        for (i_cell = 0; i_cell < ROWS; i_cell = i_cell + 1)
            if (WWL[i_cell] && WE)
                cells[i_cell] <= DIN;

    always @(posedge CLK)
        if (stuck == 1)
            DOUT <= #(T_DOUT) 1'b1;
        else if (stuck == 0)
            DOUT <= #(T_DOUT) 1'b0;
        else
            DOUT <= #(T_DOUT) ones(RWL & cells) > ones(RWLR);

    // ========================================================================
    // Timing monitor
    // ========================================================================

    // Outputs change at the rising clock edge and are sampled at the
    // falling one, so each sample is one cycle.
    integer wordline_edges = 0;
    integer eq_width_errors = 0;
    integer early_strobes = 0;
    integer strobe_errors = 0;
    integer ped_drops = 0;
    integer ramp_errors = 0;
    integer vector_changes = 0;
    integer wake_errors = 0;
    integer write_timing_errors = 0;
    integer steps_checked = 0;
    integer wwl_pulses = 0;
    integer first_wake = -1;

    reg [ROWS-1:0] last_rwl = {ROWS{1'b0}};
    reg [ROWS-1:0] last_rwlr = {ROWS{1'b0}};
    reg [ROWS-1:0] last_wwl = {ROWS{1'b0}};
    reg            last_eq = 1'b0;
    reg            last_clk = 1'b0;
    reg            last_ped = 1'b0;
    reg            last_enable = 1'b0;
    reg            last_done = 1'b0;
    reg            last_din = 1'b0;
    reg            last_we = 1'b0;
    reg            woken = 1'b0;
    reg            pulse_din = 1'b0;
    integer        eq_cycles = 0;
    integer        since_eq = 0;
    integer        strobes = 0;
    integer        since_ped = 0;
    integer        wwl_cycles = 0;
    integer        din_cycles = 0;
    integer        op_steps = 0;
    integer        finished_steps = 0;

    always @(negedge clock) if (!reset) begin

        // word lines move only with a rising EQ, or all fall at the end
        if ((RWL != last_rwl || RWLR != last_rwlr) && !(EQ && !last_eq)
                && !(done && !last_done && RWL == 0 && RWLR == 0))
            wordline_edges = wordline_edges + 1;

        // EQ width
        if (EQ)
            eq_cycles = eq_cycles + 1;
        if (!EQ && last_eq) begin
            if (eq_cycles != T_EQ)
                eq_width_errors = eq_width_errors + 1;
            eq_cycles = 0;
            since_eq = 0;
        end else if (!EQ) begin
            since_eq = since_eq + 1;
        end

        // strobe no sooner than t_s after EQ falls, once per step
        if (CLK && !last_clk) begin
            strobes = strobes + 1;
            if (EQ || since_eq < T_S)
                early_strobes = early_strobes + 1;
        end

        // PED held while enable is
        if (last_ped && !PED && enable && last_enable)
            ped_drops = ped_drops + 1;
        if (PED && !last_ped) begin
            since_ped = 0;
            woken = 1'b0;
        end else if (PED) begin
            since_ped = since_ped + 1;
        end

        // each step: one EQ edge, one strobe, the vector held, one more line
        if (EQ && !last_eq) begin
            steps_checked = steps_checked + 1;
            if (op_steps > 0 && strobes != 1)
                strobe_errors = strobe_errors + 1;
            strobes = 0;
            if (!PED)
                wake_errors = wake_errors + 1;
            if (!woken) begin
                woken = 1'b1;
                if (first_wake < 0)
                    first_wake = since_ped;
                if (since_ped < T_WAKE)
                    wake_errors = wake_errors + 1;
            end
            if (op_steps == 0) begin
                if (RWLR != 0)
                    ramp_errors = ramp_errors + 1;
            end else begin
                if (RWL != last_rwl)
                    vector_changes = vector_changes + 1;
                if (RWLR != {last_rwlr[ROWS-2:0], 1'b1})
                    ramp_errors = ramp_errors + 1;
            end
            op_steps = op_steps + 1;
        end
        if (done && !last_done) begin
            if (op_steps > 0 && strobes != 1)
                strobe_errors = strobe_errors + 1;
            strobes = 0;
            finished_steps = op_steps;
            op_steps = 0;
        end

        // write: one WWL at a time under WE, DIN set up and held, width
        if ((WWL & (WWL - 1'b1)) != 0 || (WWL != 0 && !WE))
            write_timing_errors = write_timing_errors + 1;
        if (DIN != last_din || (WE && !last_we))
            din_cycles = 0;
        else
            din_cycles = din_cycles + 1;
        if (WWL != 0 && last_wwl == 0) begin
            wwl_pulses = wwl_pulses + 1;
            wwl_cycles = 0;
            pulse_din = DIN;
            if (din_cycles < T_DIN)
                write_timing_errors = write_timing_errors + 1;
        end
        if (WWL != 0) begin
            wwl_cycles = wwl_cycles + 1;
            if (DIN != pulse_din)
                write_timing_errors = write_timing_errors + 1;
        end
        if (WWL == 0 && last_wwl != 0 && wwl_cycles != T_WWL)
            write_timing_errors = write_timing_errors + 1;

        last_rwl = RWL;
        last_rwlr = RWLR;
        last_wwl = WWL;
        last_eq = EQ;
        last_clk = CLK;
        last_ped = PED;
        last_enable = enable;
        last_done = done;
        last_din = DIN;
        last_we = WE;
    end

    // ========================================================================
    // Operations
    // ========================================================================

    integer timeouts = 0;
    integer cycles;
    integer ignored;

    // The monitor counts the steps at the falling edge where done rises, so
    // the count is read one edge later.
    task finish_operation(output integer steps);
        begin
            @(negedge clock);
            write_start = 1'b0;
            convert_start = 1'b0;
            read_start = 1'b0;
            cycles = 0;
            while (!done && cycles < LIMIT) begin
                @(negedge clock);
                cycles = cycles + 1;
            end
            if (!done)
                timeouts = timeouts + 1;
            @(negedge clock);
            steps = finished_steps;
        end
    endtask

    task write_weights(input [ROWS-1:0] word);
        begin
            @(negedge clock);
            weights = word;
            write_start = 1'b1;
            finish_operation(ignored);
        end
    endtask

    task convert(input [ROWS-1:0] word, output integer steps);
        begin
            @(negedge clock);
            vector = word;
            convert_start = 1'b1;
            finish_operation(steps);
        end
    endtask

    task read_row(input integer index);
        begin
            @(negedge clock);
            row = index;
            read_start = 1'b1;
            finish_operation(ignored);
        end
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    integer seed = SEED;
    integer n;
    integer draw;
    integer index;
    integer steps;
    integer conversions = 0;
    integer conversion_errors = 0;
    integer writes = 0;
    integer write_errors = 0;
    integer reads = 0;
    integer read_errors = 0;
    integer busy_errors = 0;
    integer priority_errors = 0;
    integer draw_errors = 0;
    integer idle_count;
    integer idle_steps;
    reg [ROWS-1:0] chosen;
    reg [ROWS-1:0] word;
    reg [ROWS-1:0] input_vector;
    reg [ROWS-1:0] pattern;

    task check_write(input [ROWS-1:0] expected);
        begin
            writes = writes + 1;
            if (cells != expected || WE || DIN || WWL != 0)
                write_errors = write_errors + 1;
        end
    endtask

    task check_conversion(input integer expected, input integer steps_taken);
        begin
            conversions = conversions + 1;
            if (count != expected || over || !done || steps_taken != expected + 1
                    || RWL != 0 || RWLR != 0)
                conversion_errors = conversion_errors + 1;
        end
    endtask

    initial begin
        repeat (4) @(negedge clock);
        reset = 1'b0;

        // from an idle column with enable low: the conversion wakes it
        word = {ROWS{1'b0}};
        word[ROWS-1] = 1'b1;
        word[1] = 1'b1;
        write_weights(word);
        check_write(word);
        convert({ROWS{1'b1}}, steps);
        check_conversion(2, steps);
        idle_count = count;
        idle_steps = steps;
        repeat (5) @(negedge clock);

        // every n on drawn rows, the column held in use throughout
        enable = 1'b1;
        for (n = 0; n <= ROWS; n = n + 1) begin
            for (draw = 0; draw < DRAWS; draw = draw + 1) begin
                chosen = {ROWS{1'b0}};
                while (ones(chosen) < n)
                    chosen[$unsigned($random(seed)) % ROWS] = 1'b1;
                word = chosen | $random(seed);
                input_vector = chosen | ($random(seed) & ~word);
                if (ones(input_vector & word) != n)
                    draw_errors = draw_errors + 1;
                write_weights(word);
                check_write(word);
                convert(input_vector, steps);
                check_conversion(ones(input_vector & word), steps);
                convert(input_vector, steps);
                check_conversion(ones(input_vector & word), steps);
            end
        end

        // requests while busy are ignored
        word = {ROWS{1'b1}};
        write_weights(word);
        check_write(word);
        @(negedge clock);
        vector = {{(ROWS - 1){1'b0}}, 1'b1};
        convert_start = 1'b1;
        @(negedge clock);
        convert_start = 1'b0;
        repeat (T_STEP) @(negedge clock);
        weights = {ROWS{1'b0}};
        write_start = 1'b1;
        read_start = 1'b1;
        convert_start = 1'b1;
        finish_operation(steps);
        if (count != 1 || steps != 2 || cells != word)
            busy_errors = busy_errors + 1;

        // requests together in idle: write, then conversion, then read-back
        @(negedge clock);
        weights = {{(ROWS - 1){1'b0}}, 1'b1};
        vector = {ROWS{1'b1}};
        write_start = 1'b1;
        convert_start = 1'b1;
        read_start = 1'b1;
        finish_operation(steps);
        if (cells != weights || steps != 0 || count != 0)
            priority_errors = priority_errors + 1;
        @(negedge clock);
        row = 0;
        convert_start = 1'b1;
        read_start = 1'b1;
        finish_operation(steps);
        if (count != 1 || steps != 2 || stored)
            priority_errors = priority_errors + 1;

        // write and read back a checkerboard and its inverse
        pattern = {(ROWS / 2){2'b01}};
        repeat (2) begin
            write_weights(pattern);
            check_write(pattern);
            for (index = 0; index < ROWS; index = index + 1) begin
                read_row(index);
                reads = reads + 1;
                if (stored != pattern[index] || !done || count != 0)
                    read_errors = read_errors + 1;
            end
            pattern = ~pattern;
        end

        // summary of the clean comparator
        $display("rows = %0d", ROWS);
        $display("idle_start_count = %0d idle_start_steps = %0d first_eq_after_ped = %0d",
                 idle_count, idle_steps, first_wake);
        $display("conversions = %0d conversion_errors = %0d draw_errors = %0d",
                 conversions, conversion_errors, draw_errors);
        $display("writes = %0d write_errors = %0d wwl_pulses = %0d", writes, write_errors, wwl_pulses);
        $display("reads = %0d read_errors = %0d busy_errors = %0d priority_errors = %0d",
                 reads, read_errors, busy_errors, priority_errors);
        $display("steps_checked = %0d wordline_edges = %0d eq_width_errors = %0d",
                 steps_checked, wordline_edges, eq_width_errors);
        $display("early_strobes = %0d strobe_errors = %0d ped_drops = %0d",
                 early_strobes, strobe_errors, ped_drops);
        $display("ramp_errors = %0d vector_changes = %0d wake_errors = %0d",
                 ramp_errors, vector_changes, wake_errors);
        $display("write_timing_errors = %0d timeouts = %0d", write_timing_errors, timeouts);

        // comparator stuck at 1, then at 0
        word = {ROWS{1'b1}};
        stuck = 1;
        convert(word, steps);
        $display("stuck_one_count = %0d stuck_one_over = %0d stuck_one_done = %0d stuck_one_steps = %0d",
                 count, over, done, steps);
        stuck = 0;
        convert(word, steps);
        $display("stuck_zero_count = %0d stuck_zero_over = %0d stuck_zero_done = %0d stuck_zero_steps = %0d",
                 count, over, done, steps);
        $display("timeouts_after_stuck = %0d breaches_after_stuck = %0d", timeouts,
                 wordline_edges + eq_width_errors + early_strobes + strobe_errors + ped_drops
                 + ramp_errors + vector_changes + wake_errors + write_timing_errors);
        $finish(0);
    end

endmodule
