// HALIS conversion control
`timescale 1ns / 1ps

module halis_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,
    input  logic        step,
    input  logic        d,
    output logic        clka,
    output logic        rst,
    output logic [2:0]  inv,
    output logic        swap,
    output logic        half,
    output logic        ref_en,
    output logic        sel,
    output logic        pre,
    output logic        smp,
    output logic [7:0]  b,
    output logic [12:0] code,
    output logic        done
);

    // Conversion cycles, numbered from the reset cycle
    localparam logic [5:0] RESET_CYCLE   = 0;
    localparam logic [5:0] PERIOD1_FIRST = 1;
    localparam logic [5:0] PERIOD1_LAST  = 16;
    localparam logic [5:0] INVERT_FIRST  = 17;
    localparam logic [5:0] PERIOD3_FIRST = 20;
    localparam logic [5:0] PERIOD3_LAST  = 35;
    localparam logic [5:0] HALVE_CYCLE   = 36;
    localparam logic [5:0] SAMPLE_CYCLE  = 37;
    localparam logic [5:0] SAR_FIRST     = 38;
    localparam logic [5:0] SAR_LAST      = 45;
    localparam logic [5:0] OUTPUT_CYCLE  = 46;
    localparam logic [4:0] WAIT_LAST    = 5'd31;

    // Divide by eight; the default branch also clears an unknown start
    logic [2:0] count;
    logic       clk8;

    always_ff @(posedge clk)
        case (count)
            3'd0, 3'd1, 3'd2, 3'd3, 3'd4, 3'd5, 3'd6: count <= count + 3'd1;
            default:                                   count <= 3'd0;
        endcase

    assign clk8 = count[2];

    // Gate the CLK of the synchronisers and the fast enable
    // While the slow source is selected they are clocked only as count leaves 4, one CLK cycle after CLKA rises, so the
    // acknowledge has a whole cycle to arrive. The gate stays open while the divider follows MODE, so that reset and
    // its release keep their 1 MHz timing.
    logic follow_mode;
    logic slow_on;
    logic clk_sync;
    wire  sync_enable = !slow_on || follow_mode || count == 3'd4;

    halis_clock_gate gate_sync (.clk(clk), .enable(sync_enable), .gated(clk_sync));

    // Synchronise reset and MODE into the CLK domain
    logic [1:0] reset_clk;
    logic [1:0] mode_clk;
    logic [1:0] ack_clk;
    logic       mode_ack;

    always_ff @(posedge clk_sync or negedge rst_n)
        if (!rst_n) reset_clk <= 2'b00;
        else        reset_clk <= {reset_clk[0], 1'b1};

    always_ff @(posedge clk_sync) begin
        mode_clk <= {mode_clk[0], mode};
        ack_clk  <= {ack_clk[0], mode_ack};
    end

    // Follow MODE in reset, else the sequencer's acknowledged mode
    // The handover waits until the acknowledge agrees with MODE. A reset shorter than three STEP cycles leaves the
    // acknowledge stale, which would send CLKA back to the old rate for a few cycles, or unknown at power-up, which
    // stops CLKA in simulation.
    logic want_slow;

    always_ff @(posedge clk_sync or negedge rst_n)
        if (!rst_n)                                          follow_mode <= 1'b1;
        else if (reset_clk[1] && ack_clk[1] == mode_clk[1]) follow_mode <= 1'b0;

    assign want_slow = follow_mode ? mode_clk[1] : ack_clk[1];

    // Glitch-free clock switch
    // Each enable changes on its own clock's falling edge, and only after the other one is off.
    logic fast_on;

    always_ff @(negedge clk_sync)
        case ({want_slow, slow_on})
            2'b00:   fast_on <= 1'b1;
            default: fast_on <= 1'b0;
        endcase

    // Copy the request for the slow enable half a CLK cycle later
    // The request can change on the CLK edge where the divided clock falls and the slow enable samples it. The copy
    // gives the slow enable the old request on that edge in every simulator and in the netlist.
    logic want_slow_held;

    always_ff @(negedge clk_sync)
        want_slow_held <= want_slow;

    always_ff @(negedge clk8)
        case ({want_slow_held, fast_on})
            2'b10:   slow_on <= 1'b1;
            default: slow_on <= 1'b0;
        endcase

    assign clka = (clk & fast_on) | (clk8 & slow_on);

    // Synchronise reset and MODE into the STEP domain
    logic [1:0] reset_step;
    logic [1:0] mode_step;

    always_ff @(posedge step or negedge rst_n)
        if (!rst_n) reset_step <= 2'b00;
        else        reset_step <= {reset_step[0], 1'b1};

    always_ff @(posedge step)
        mode_step <= {mode_step[0], mode};

    // Sequencer state
    logic       waiting;
    logic [4:0] wait_count;
    logic [5:0] cycle;
    logic [6:0] counter;
    logic [7:0] trial;

    wire running = reset_step[1];
    wire mode_change = mode_step[1] != mode_ack;

    // Take a new mode in reset, or between conversions
    // Reloading an unchanged mode does nothing, so the load is not gated by mode_change, which an unknown
    // acknowledge would leave unknown for good.
    always_ff @(posedge step)
        if (!running || waiting || cycle == OUTPUT_CYCLE)
            mode_ack <= mode_step[1];

    wire [6:0] decision = d ? 7'd1 : 7'h7f;
    wire integrating_up   = cycle >= PERIOD1_FIRST && cycle <= PERIOD1_LAST;
    wire integrating_down = cycle >= PERIOD3_FIRST && cycle <= HALVE_CYCLE;
    wire sar_cycle        = cycle >= SAR_FIRST && cycle <= SAR_LAST;

    // Assemble the code: N = 128 S - R, R = B - 128
    logic [7:0] result;
    logic signed [15:0] assembled;

    always_comb begin
        result = d ? b & ~trial : b;
        assembled = 16'sd128 * $signed({{9{counter[6]}}, counter}) - $signed({8'd0, result}) + 16'sd128;
    end

    // Gate the STEP clock of the registers that load rarely
    // The SAR registers load in 9 of the 47 cycles, the code in one and the wait count only in the wait, so each group
    // gets its own clock gate, whose latch holds the enable while STEP is high.
    wire converting  = running && !waiting;
    wire load_sar    = converting && (cycle == HALVE_CYCLE || sar_cycle);
    wire load_code   = converting && cycle == SAR_LAST;
    wire load_wait   = !running || waiting || cycle == OUTPUT_CYCLE;
    logic step_sar, step_code, step_wait;

    halis_clock_gate gate_sar  (.clk(step), .enable(load_sar),  .gated(step_sar));
    halis_clock_gate gate_code (.clk(step), .enable(load_code), .gated(step_code));
    halis_clock_gate gate_wait (.clk(step), .enable(load_wait), .gated(step_wait));

    // Step through the conversion
    always_ff @(posedge step or negedge rst_n)
        if (!rst_n) begin
            waiting <= 1'b1;
            cycle   <= '0;
            counter <= '0;
            done    <= 1'b0;
        end else if (!running) begin
            waiting <= 1'b1;
            cycle   <= '0;
        end else if (waiting) begin
            if (wait_count == WAIT_LAST && !mode_change) begin
                waiting <= 1'b0;
                cycle   <= RESET_CYCLE;
            end
        end else begin
            // Count the decision of the cycle just ended
            if (integrating_up)
                counter <= counter + decision;
            else if (integrating_down)
                counter <= counter - decision;
            else if (cycle == RESET_CYCLE)
                counter <= '0;

            done <= cycle == SAR_LAST;

            // Wait for the bias after a mode change
            if (cycle == OUTPUT_CYCLE) begin
                cycle <= RESET_CYCLE;
                if (mode_change)
                    waiting <= 1'b1;
            end else begin
                cycle <= cycle + 6'd1;
            end
        end

    // Count the wait
    always_ff @(posedge step_wait or negedge rst_n)
        if (!rst_n)
            wait_count <= '0;
        else if (!running || mode_change)
            wait_count <= '0;
        else if (waiting)
            wait_count <= wait_count + 5'd1;

    // Load the MSB trial, then resolve one bit a cycle
    always_ff @(posedge step_sar or negedge rst_n)
        if (!rst_n) begin
            trial <= '0;
            b     <= '0;
        end else if (cycle == HALVE_CYCLE) begin
            trial <= 8'h80;
            b     <= 8'h80;
        end else begin
            trial <= trial >> 1;
            b     <= result | (trial >> 1);
        end

    // Register the code
    always_ff @(posedge step_code or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else
            code <= assembled > 16'sd4095 ? 13'h0fff : assembled < -16'sd4096 ? 13'h1000 : assembled[12:0];

    // Decode the cycle
    always_comb begin
        rst    = waiting || cycle == RESET_CYCLE;
        inv    = 3'b000;
        swap   = 1'b0;
        half   = 1'b0;
        ref_en = 1'b0;
        sel    = 1'b0;
        pre    = 1'b0;
        smp    = 1'b0;
        if (!waiting) begin
            ref_en = integrating_up || integrating_down;
            swap   = cycle >= PERIOD3_FIRST && cycle <= PERIOD3_LAST;
            half   = cycle == HALVE_CYCLE;
            pre    = cycle == HALVE_CYCLE;
            smp    = cycle == SAMPLE_CYCLE;
            sel    = cycle >= SAMPLE_CYCLE && cycle <= SAR_LAST;
            if (cycle >= INVERT_FIRST && cycle < PERIOD3_FIRST)
                inv = 3'b001 << (cycle[1:0] - INVERT_FIRST[1:0]);
        end
    end

endmodule
