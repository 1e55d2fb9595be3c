// ----------------------------------------------------------------------------
// cim_sequencer.v    Word-line sequencer and result counter of the column
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes the nodes of a model in the order of its ports as Verilator
// lists them, grouped by storage width, so the ROWS-wide buses come last.
module cim_sequencer #(
    parameter integer ROWS       = 16,
    parameter integer T_WAKE     = 300,
    parameter integer T_EQ       = 3,
    parameter integer T_S        = 30,
    parameter integer T_CLK      = 7,
    parameter integer T_STEP     = 42,
    parameter integer T_DIN      = 2,
    parameter integer T_WWL      = 5,
    parameter integer T_ROW      = 10,
    parameter integer ROW_BITS   = $clog2(ROWS),
    parameter integer COUNT_BITS = $clog2(ROWS + 1)
) (
    input  wire                  clock,
    input  wire                  reset,
    input  wire                  enable,
    input  wire                  write_start,
    input  wire                  convert_start,
    input  wire                  read_start,
    input  wire [ROW_BITS-1:0]   row,
    input  wire                  DOUT,
    input  wire [ROWS-1:0]       weights,
    input  wire [ROWS-1:0]       vector,
    output wire                  busy,
    output reg                   done,
    output reg  [COUNT_BITS-1:0] count,
    output reg                   over,
    output reg                   stored,
    output reg                   PED,
    output reg                   HALF,
    output reg                   WE,
    output reg                   DIN,
    output reg                   EQ,
    output reg                   CLK,
    output reg  [ROWS-1:0]       RWL,
    output reg  [ROWS-1:0]       RWLR,
    output reg  [ROWS-1:0]       WWL
);

    // ========================================================================
    // State
    // ========================================================================

    localparam [1:0] IDLE  = 2'd0,
                     WRITE = 2'd1,
                     WAIT  = 2'd2,
                     STEP  = 2'd3;

    // timer marks, in cycles from the edge that starts a slot or a step
    localparam integer WAKE_AT   = T_WAKE - 1;
    localparam integer RISE_AT   = T_DIN;
    localparam integer FALL_AT   = T_DIN + T_WWL;
    localparam integer ROW_AT    = T_ROW;
    localparam integer EQ_AT     = T_EQ;
    localparam integer CLK_AT    = T_EQ + T_S;
    localparam integer DECIDE_AT = T_EQ + T_S + T_CLK;
    localparam integer STEP_AT   = T_STEP;
    localparam integer ROW_MAX   = ROWS - 1;

    localparam [15:0] WAKE_END = WAKE_AT[15:0];
    localparam [15:0] WWL_RISE = RISE_AT[15:0];
    localparam [15:0] WWL_FALL = FALL_AT[15:0];
    localparam [15:0] ROW_END  = ROW_AT[15:0];
    localparam [15:0] EQ_FALL  = EQ_AT[15:0];
    localparam [15:0] CLK_RISE = CLK_AT[15:0];
    localparam [15:0] DECIDE   = DECIDE_AT[15:0];
    localparam [15:0] STEP_END = STEP_AT[15:0];

    localparam [ROW_BITS-1:0]   ROW_LAST = ROW_MAX[ROW_BITS-1:0];
    localparam [COUNT_BITS-1:0] K_LAST   = ROWS[COUNT_BITS-1:0];

    reg [1:0]            state;
    reg                  reading;
    reg [15:0]           timer;
    reg [15:0]           wake;
    reg [ROW_BITS-1:0]   slot;
    reg [COUNT_BITS-1:0] k;
    reg [ROWS-1:0]       data;
    reg [ROWS-1:0]       operand;

    wire in_use = enable || state == WAIT || state == STEP;
    wire awake  = PED && wake == WAKE_END;
    wire last   = k == K_LAST;

    // Ending a decision drops every read word line, so the idle column is
    // the state (0,0) that the next conversion starts from.
    wire finish = reading || !DOUT || last;

    assign busy = state != IDLE;

    // ========================================================================
    // Column in use
    // ========================================================================

    // A read or conversion raises PED itself and keeps it up until done, even
    // with enable low, and t_wake counts from the first cycle with PED high.
    always @(posedge clock) begin
        if (reset) begin
            PED  <= 1'b0;
            HALF <= 1'b0;
            wake <= 16'd0;
        end else begin
            PED  <= in_use;
            HALF <= in_use;
            if (!PED)
                wake <= 16'd0;
            else if (!awake)
                wake <= wake + 16'd1;
        end
    end

    // ========================================================================
    // Sequence
    // ========================================================================

    always @(posedge clock) begin
        if (reset) begin
            state   <= IDLE;
            reading <= 1'b0;
            timer   <= 16'd0;
            slot    <= {ROW_BITS{1'b0}};
            k       <= {COUNT_BITS{1'b0}};
            data    <= {ROWS{1'b0}};
            operand <= {ROWS{1'b0}};
            done    <= 1'b0;
            count   <= {COUNT_BITS{1'b0}};
            over    <= 1'b0;
            stored  <= 1'b0;
            RWL     <= {ROWS{1'b0}};
            RWLR    <= {ROWS{1'b0}};
            WWL     <= {ROWS{1'b0}};
            WE      <= 1'b0;
            DIN     <= 1'b0;
            EQ      <= 1'b0;
            CLK     <= 1'b0;
        end else begin
            timer <= timer + 16'd1;

            case (state)

                // requests, write first
                IDLE: begin
                    if (write_start || convert_start || read_start) begin
                        done   <= 1'b0;
                        count  <= {COUNT_BITS{1'b0}};
                        over   <= 1'b0;
                        stored <= 1'b0;
                        slot   <= {ROW_BITS{1'b0}};
                        k      <= {COUNT_BITS{1'b0}};
                    end
                    if (write_start) begin
                        state <= WRITE;
                        data  <= weights;
                        timer <= 16'd1;
                        WE    <= 1'b1;
                        DIN   <= weights[0];
                    end else if (convert_start) begin
                        state   <= WAIT;
                        reading <= 1'b0;
                        operand <= vector;
                    end else if (read_start) begin
                        state   <= WAIT;
                        reading <= 1'b1;
                        operand <= {{(ROWS - 1){1'b0}}, 1'b1} << row;
                    end
                end

                // one slot per data row: DIN, then the WWL pulse
                WRITE: begin
                    if (timer == WWL_RISE)
                        WWL[slot] <= 1'b1;
                    if (timer == WWL_FALL)
                        WWL[slot] <= 1'b0;
                    if (timer == ROW_END) begin
                        timer <= 16'd1;
                        if (slot == ROW_LAST) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            WE    <= 1'b0;
                            DIN   <= 1'b0;
                        end else begin
                            slot <= slot + 1'b1;
                            DIN  <= data[slot + 1'b1];
                        end
                    end
                end

                // first step after t_wake; its EQ edge sets the vector and k = 0
                WAIT: begin
                    if (awake) begin
                        state <= STEP;
                        timer <= 16'd1;
                        EQ    <= 1'b1;
                        RWL   <= operand;
                        RWLR  <= {ROWS{1'b0}};
                    end
                end

                // EQ, strobe, decision, then the next line at the next EQ edge
                STEP: begin
                    if (timer == EQ_FALL)
                        EQ <= 1'b0;
                    if (timer == CLK_RISE)
                        CLK <= 1'b1;
                    if (timer == DECIDE) begin
                        CLK <= 1'b0;
                        if (reading)
                            stored <= DOUT;
                        else if (DOUT && !last)
                            count <= count + 1'b1;
                        else if (DOUT)
                            over <= 1'b1;
                        if (finish) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            RWL   <= {ROWS{1'b0}};
                            RWLR  <= {ROWS{1'b0}};
                        end
                    end
                    if (timer == STEP_END) begin
                        timer <= 16'd1;
                        k     <= k + 1'b1;
                        EQ    <= 1'b1;
                        RWLR  <= {RWLR[ROWS-2:0], 1'b1};
                    end
                end

            endcase
        end
    end

endmodule
