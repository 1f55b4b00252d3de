// HALIS controller testbench
`timescale 1ns / 1ps

module halis_ctrl_tb;

    localparam int  WAIT_CYCLES   = 32;
    localparam int  SYNC_EDGES    = 2;
    localparam int  SWITCH_CYCLES = 3;
    localparam real CLK_PERIOD    = 1000.0;
    localparam real EDGE_TIME     = 2.0;
    localparam int  REPORT_LIMIT  = 200;

    // Stimulus
    logic clk   = 1'b0;
    logic rst_n;
    logic mode  = 1'b0;
    real  vin   = 0.0;
    real  vr    = 0.5;

    always #(CLK_PERIOD / 2) clk = ~clk;

    // Controller and converter
    logic        clka, rst, swap, half, ref_en, sel, pre, smp, done, step, d;
    logic [2:0]  inv;
    logic [7:0]  b;
    logic [12:0] code;

    halis_ctrl dut (
        .clk (clk), .rst_n (rst_n), .mode (mode), .step (step), .d (d),
        .clka (clka), .rst (rst), .inv (inv), .swap (swap), .half (half), .ref_en (ref_en),
        .sel (sel), .pre (pre), .smp (smp), .b (b), .code (code), .done (done)
    );

    // The checks below read only step and d of the model
    halis_model converter (
        .clka (clka), .rst (rst), .inv (inv), .swap (swap), .half (half), .ref_en (ref_en),
        .sel (sel), .pre (pre), .smp (smp), .b (b), .vin (vin), .vr (vr), .step (step), .d (d)
    );

    // Reference sequencer
    typedef enum int {IN_RESET, SYNC, WAITING, CONVERTING} phase_t;
    phase_t      phase = IN_RESET;
    int          sync_edges, wait_left, cycle, conversions;
    logic [1:0]  mode_sync;
    logic        ack;
    logic        following = 1'b1;
    int          sum;
    logic [7:0]  b_expected   = 8'h00;
    logic [7:0]  trial;
    logic [12:0] code_expected = 13'h0000;
    logic        done_expected = 1'b0;

    // CLKA checker state
    logic    slow_expected = 1'b0;
    int      settle_rises  = 0;
    realtime settle_time   = 0.0;
    realtime last_rise     = -1.0;
    realtime last_fall     = -1.0;
    logic    steady_period = 1'b0;
    logic    switching     = 1'b0;
    logic    slow_before   = 1'b0;
    logic    left_old_rate = 1'b0;
    realtime shortest_high[2] = '{1.0e9, 1.0e9};
    realtime shortest_low[2]  = '{1.0e9, 1.0e9};
    int      clka_checked = 0;

    // Failure log
    int failures = 0;
    int steps    = 0;

    function automatic string where_am_i();
        case (phase)
            IN_RESET: return $sformatf("step %0d, in reset", steps);
            SYNC:     return $sformatf("step %0d, reset release sync %0d", steps, sync_edges);
            WAITING:  return $sformatf("step %0d, bias wait %0d/%0d", steps, WAIT_CYCLES - wait_left + 1, WAIT_CYCLES);
            default:  return $sformatf("step %0d, conversion %0d cycle %0d", steps, conversions, cycle);
        endcase
    endfunction

    function automatic void fail(string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %t, %s: %s", $realtime, where_am_i(), what);
    endfunction

    function automatic void expect_bits(string name, logic [15:0] actual, logic [15:0] expected);
        if (actual !== expected)
            fail($sformatf("%s = %0h, expected %0h", name, actual, expected));
    endfunction

    // Coverage
    int codes_checked, high_saturated, low_saturated, inside_range;
    int sum_positive, sum_negative, sum_zero;

    function automatic logic [12:0] code_from(int s, logic [7:0] result);
        int n;
        n = 128 * s - (int'(result) - 128);
        if (n > 4095) begin
            high_saturated++;
            return 13'h0fff;
        end
        if (n < -4096) begin
            low_saturated++;
            return 13'h1000;
        end
        inside_range++;
        return n[12:0];
    endfunction

    // After reset the divider keeps to MODE until the sequencer has taken the same mode
    function automatic void take_mode();
        if (ack !== mode_sync[1]) begin
            ack = mode_sync[1];
            if (!following)
                clock_change(ack, SWITCH_CYCLES, 0.0);
        end
        if (phase != IN_RESET && ack === mode)
            following = 1'b0;
    endfunction

    // Reset
    always @(negedge rst_n) begin
        phase         = IN_RESET;
        b_expected    = 8'h00;
        code_expected = 13'h0000;
        done_expected = 1'b0;
        following     = 1'b1;
        clock_change(mode, 0, 12 * CLK_PERIOD);
    end

    always @(posedge rst_n) begin
        phase      = SYNC;
        sync_edges = 0;
    end

    // MODE in reset moves the divider directly
    always @(mode)
        if (following)
            clock_change(mode, 0, 12 * CLK_PERIOD);

    // Advance on STEP with the decision that the controller counts
    always @(posedge step) begin
        logic decision;
        decision = d;
        steps++;

        case (phase)
            IN_RESET:
                ack = mode_sync[1];

            SYNC: begin
                take_mode();
                sync_edges++;
                if (sync_edges == SYNC_EDGES) begin
                    phase     = WAITING;
                    wait_left = WAIT_CYCLES;
                end
            end

            WAITING:
                if (mode_sync[1] !== ack) begin
                    take_mode();
                    wait_left = WAIT_CYCLES;
                end else begin
                    wait_left--;
                    if (wait_left == 0) begin
                        phase = CONVERTING;
                        cycle = 0;
                    end
                end

            CONVERTING: begin
                // Counter: up in period 1, down in period 3 and the halving cycle
                if (cycle == 0)
                    sum = 0;
                else if (cycle >= 1 && cycle <= 16)
                    sum += decision ? 1 : -1;
                else if (cycle >= 20 && cycle <= 36)
                    sum -= decision ? 1 : -1;

                // SAR register, MSB first
                if (cycle == 36) begin
                    trial      = 8'h80;
                    b_expected = 8'h80;
                end else if (cycle >= 38 && cycle <= 45) begin
                    if (decision)
                        b_expected &= ~trial;
                    trial >>= 1;
                    b_expected |= trial;
                end

                // Code register and DONE
                done_expected = cycle == 45;
                if (cycle == 45) begin
                    code_expected = code_from(sum, b_expected);
                    codes_checked++;
                    $display("conversion %0d: vin %0.3f VR, S %0d, B %0d, code %0d", conversions, vin / vr, sum,
                             b_expected, $signed(code_expected));
                end

                // A new mode is taken only at the end of a conversion
                if (cycle == 46) begin
                    conversions++;
                    if (mode_sync[1] !== ack) begin
                        take_mode();
                        phase     = WAITING;
                        wait_left = WAIT_CYCLES;
                    end else begin
                        cycle = 0;
                    end
                end else begin
                    cycle++;
                end
            end
        endcase

        mode_sync = {mode_sync[0], mode};
    end

    // Check every output in the middle of each cycle
    always @(negedge step) begin
        logic [2:0] inv_expected;
        logic       rst_expected, swap_expected, half_expected, ref_expected, sel_expected, smp_expected;
        logic       converting;
        converting    = phase == CONVERTING;
        rst_expected  = !converting || cycle == 0;
        inv_expected  = converting && cycle >= 17 && cycle <= 19 ? 3'b001 << (cycle - 17) : 3'b000;
        swap_expected = converting && cycle >= 20 && cycle <= 35;
        half_expected = converting && cycle == 36;
        ref_expected  = converting && ((cycle >= 1 && cycle <= 16) || (cycle >= 20 && cycle <= 36));
        smp_expected  = converting && cycle == 37;
        sel_expected  = converting && cycle >= 37 && cycle <= 45;

        expect_bits("rst", rst, rst_expected);
        expect_bits("inv", inv, inv_expected);
        expect_bits("swap", swap, swap_expected);
        expect_bits("half", half, half_expected);
        expect_bits("pre", pre, half_expected);
        expect_bits("ref_en", ref_en, ref_expected);
        expect_bits("smp", smp, smp_expected);
        expect_bits("sel", sel, sel_expected);
        expect_bits("b", b, b_expected);
        expect_bits("code", code, code_expected);
        expect_bits("done", done, done_expected);

        // The counter is internal, so it is read from the controller's own register
        if (converting && cycle >= 1) begin
            if ($signed(dut.counter) !== sum)
                fail($sformatf("counter = %0d, expected %0d", $signed(dut.counter), sum));
            if (sum > 0) sum_positive++;
            if (sum < 0) sum_negative++;
            if (sum == 0) sum_zero++;
        end
    end

    // CLKA: source period after each switch, and no runt pulse
    function automatic void clock_change(logic slow, int rises, realtime delay);
        if (slow !== slow_expected) begin
            slow_before   = slow_expected;
            switching     = 1'b1;
            left_old_rate = 1'b0;
        end
        slow_expected = slow;
        settle_rises  = rises;
        settle_time   = $realtime + delay;
        steady_period = 1'b0;
    endfunction

    function automatic realtime source_period();
        return slow_expected ? 8 * CLK_PERIOD : CLK_PERIOD;
    endfunction

    always @(posedge clka) begin
        realtime low, period, shortest, old_period;
        if (settle_rises > 0)
            settle_rises--;
        if (last_rise >= 0.0 && last_fall > last_rise) begin
            low      = $realtime - last_fall;
            period   = $realtime - last_rise;
            shortest = steady_period ? source_period() / 2 - EDGE_TIME : CLK_PERIOD / 2 - EDGE_TIME;
            if (low < shortest)
                fail($sformatf("CLKA low for %0.1f ns, expected at least %0.1f ns", low, shortest));
            if (steady_period) begin
                clka_checked++;
                if (low < shortest_low[slow_expected])
                    shortest_low[slow_expected] = low;
                if (period < source_period() - EDGE_TIME || period > source_period() + EDGE_TIME)
                    fail($sformatf("CLKA period %0.1f ns, expected %0.1f ns", period, source_period()));
            end

            // A switch leaves the old rate once and never returns to it
            if (!steady_period && switching) begin
                old_period = slow_before ? 8 * CLK_PERIOD : CLK_PERIOD;
                if (period < old_period - EDGE_TIME || period > old_period + EDGE_TIME)
                    left_old_rate = 1'b1;
                else if (left_old_rate)
                    fail($sformatf("CLKA back at its old period of %0.1f ns during a switch", period));
            end
        end
        steady_period = settle_rises == 0 && $realtime >= settle_time;
        if (steady_period)
            switching = 1'b0;
        last_rise = $realtime;
    end

    always @(negedge clka) begin
        realtime high, shortest;
        if (last_rise >= 0.0) begin
            high     = $realtime - last_rise;
            shortest = steady_period ? source_period() / 2 - EDGE_TIME : CLK_PERIOD / 2 - EDGE_TIME;
            if (high < shortest)
                fail($sformatf("CLKA high for %0.1f ns, expected at least %0.1f ns", high, shortest));
            if (steady_period && high < shortest_high[slow_expected])
                shortest_high[slow_expected] = high;
        end
        last_fall = $realtime;
    end

    // Inputs by conversion: both saturation ends, both signs, and residues across the SAR range
    real inputs[$] = '{0.31, -0.47, 1.5, -1.5, 0.0, 0.93, -0.93, 0.5, -0.2, 0.77, -0.66, 0.12, 1.2, -1.2};
    int  next_input = 0;

    always @(negedge step)
        if (phase == CONVERTING && cycle == 0) begin
            vin = inputs[next_input % inputs.size()] * vr;
            next_input++;
        end

    // Stimulus helpers
    task automatic clocks(int count);
        repeat (count) @(posedge clk);
        #(CLK_PERIOD / 4);
    endtask

    task automatic reach_cycle(int target);
        do @(negedge step); while (!(phase == CONVERTING && cycle == target));
        #(CLK_PERIOD / 4);
    endtask

    task automatic finish_conversions(int count);
        repeat (count) @(negedge done);
        #(CLK_PERIOD / 4);
    endtask

    task automatic reach_wait(int left);
        do @(negedge step); while (!(phase == WAITING && wait_left == left));
        #(CLK_PERIOD / 4);
    endtask

    // Stimulus
    initial begin
        $timeformat(-9, 1, " ns", 12);
        #1 rst_n = 1'b0;
        $display("reset with MODE low, then high, then low");
        clocks(10);
        mode = 1'b1;
        clocks(30);
        mode = 1'b0;
        clocks(20);
        rst_n = 1'b1;

        $display("fast conversions");
        finish_conversions(7);

        $display("MODE high in the middle of a conversion");
        reach_cycle(20);
        mode = 1'b1;
        finish_conversions(3);

        $display("MODE low during the bias wait, then high and low again between conversions");
        reach_cycle(40);
        mode = 1'b0;
        reach_wait(20);
        mode = 1'b1;
        reach_wait(25);
        mode = 1'b0;
        finish_conversions(4);

        $display("RST_N in the middle of a fast conversion");
        reach_cycle(27);
        rst_n = 1'b0;
        clocks(3);
        rst_n = 1'b1;
        finish_conversions(5);

        $display("MODE high in the sample cycle, RST_N in the middle of a slow conversion");
        reach_cycle(37);
        mode = 1'b1;
        finish_conversions(2);
        reach_cycle(12);
        rst_n = 1'b0;
        clocks(20);
        rst_n = 1'b1;
        finish_conversions(2);

        $display("MODE low just before the output cycle, too late for this conversion");
        reach_cycle(45);
        mode = 1'b0;
        finish_conversions(4);

        $display("MODE high with a RST_N pulse of one CLK cycle");
        reach_cycle(10);
        mode  = 1'b1;
        rst_n = 1'b0;
        clocks(1);
        rst_n = 1'b1;
        finish_conversions(2);

        // Figures
        $display("conversions %0d, codes %0d (%0d at +4095, %0d at -4096, %0d inside)",
                 conversions, codes_checked, high_saturated, low_saturated, inside_range);
        $display("counter samples: %0d positive, %0d negative, %0d zero", sum_positive, sum_negative, sum_zero);
        $display("CLKA periods checked %0d, shortest high %0.1f/%0.1f ns, low %0.1f/%0.1f ns (fast/slow)",
                 clka_checked, shortest_high[0], shortest_high[1], shortest_low[0], shortest_low[1]);
        if (high_saturated == 0 || low_saturated == 0 || inside_range == 0)
            fail("inputs did not reach both saturation ends and the range between");
        if (sum_positive == 0 || sum_negative == 0 || sum_zero == 0)
            fail("the counter did not take every sign");
        if (shortest_high[1] > 1.0e8 || shortest_low[0] > 1.0e8)
            fail("CLKA was not checked in both modes");
        $display("failures = %0d", failures);
        $finish;
    end

    // Bound the run by a CLK count, which also ends a run whose STEP has stopped
    int clock_count = 0;

    always @(posedge clk) begin
        clock_count++;
        if (clock_count > 20000) begin
            fail("the stimulus did not finish within 20000 CLK cycles");
            $display("failures = %0d", failures);
            $finish;
        end
    end

endmodule
