// Trim search testbench
`timescale 1ns / 1ps

module cal_tb;

    localparam int PERIOD_NS = 100;
    localparam int COMPARATOR_DELAY_NS = 40;
    localparam int MID_CODE = 16;
    localparam int CODES = 32;
    localparam int FROZEN_CYCLES = 60;
    localparam int RANDOM_CASES = 240;
    localparam int RESTART_EVERY = 3;
    localparam int PROGRESS_EVERY = 64;
    localparam int LSB_MIN_UV = 1300;
    localparam int LSB_MAX_UV = 1700;
    localparam int OFFSET_SPAN_UV = 40000;
    localparam int unsigned SEED = 32'd20_260_101;

    logic       clk;
    logic       rst;
    logic       cmp;
    logic [4:0] trim;
    logic       cal_done;

    cal dut (
        .clk      (clk),
        .rst      (rst),
        .cmp      (cmp),
        .trim     (trim),
        .cal_done (cal_done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Comparator and trim DAC model
    int   offset_uv = 0;
    int   lsb_uv = 1500;
    logic disturb = 1'b0;
    logic disturb_level = 1'b0;
    logic model_out;

    // Return the trip point in half microvolts, rising with the code, with the half-LSB cell of cal_done
    function automatic int trip_half_uv(logic [4:0] code, logic done, int offset, int lsb);
        return 2 * offset + 2 * (int'(code) - MID_CODE) * lsb + (done ? lsb : 0);
    endfunction

    // Drive flag high while the baseline, at zero, lies above the trip point
    always_comb begin
        if (disturb) model_out = disturb_level;
        else         model_out = trip_half_uv(trim, cal_done, offset_uv, lsb_uv) < 0;
    end

    assign #(COMPARATOR_DELAY_NS) cmp = model_out;

    // Score every code after the search and keep the closest
    function automatic int residual_half_uv(logic [4:0] code, int offset, int lsb);
        int value;
        value = trip_half_uv(code, 1'b1, offset, lsb);
        return value < 0 ? -value : value;
    endfunction

    function automatic int best_code(int offset, int lsb);
        int best;
        best = 0;
        for (int code = 1; code < CODES; code++)
            if (residual_half_uv(5'(code), offset, lsb) < residual_half_uv(5'(best), offset, lsb)) best = code;
        return best;
    endfunction

    // Draw seeded numbers from a xorshift generator, so both simulators see the same cases
    int unsigned state = SEED;

    function automatic int draw(int low, int high);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return low + int'(state % 32'(high - low + 1));
    endfunction

    // Count checks and failures
    int cases = 0;
    int checks = 0;
    int failures = 0;
    int done_cycles;
    int unsigned digest = 0;

    // Fold each case into a digest, so the script can tell that both simulators ran the same cases
    function automatic void fold(int value);
        digest = digest * 32'd16_777_619 ^ 32'(value);
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("cal_tb: case %0d (offset %0d uV, LSB %0d uV) failed: %s", cases, offset_uv, lsb_uv, what);
    endtask

    task automatic check_reset_state(input string when);
        checks++;
        if (trim !== 5'b10000 || cal_done !== 1'b0)
            fail($sformatf("trim %05b, cal_done %b %s, expected 10000 and 0", trim, cal_done, when));
    endtask

    // Hold rst for a number of cycles, changing the comparator in the middle
    task automatic hold_reset(input int cycles, input int offset, input int lsb);
        #(PERIOD_NS / 4) rst = 1'b1;
        #1 check_reset_state("as rst rises");
        offset_uv = offset;
        lsb_uv = lsb;
        repeat (cycles) @(negedge clk);
        check_reset_state("while rst is high");
        rst = 1'b0;
    endtask

    // Count the cycles from the release to cal_done
    task automatic wait_done(output int cycles);
        cycles = 0;
        while (cal_done !== 1'b1 && cycles <= done_cycles + 10) begin
            @(posedge clk);
            #1 cycles++;
        end
    endtask

    // Run one search, optionally restarted by a second reset, and check what it leaves
    task automatic run_case(input int offset, input int lsb, input int restart_cycle,
                            input int restart_width, input int restart_offset);
        int         cycles;
        logic [4:0] expected;
        logic [4:0] word;

        cases++;
        fold(offset);
        fold(lsb);
        fold(restart_cycle);
        fold(restart_width);
        fold(restart_offset);
        disturb = 1'b0;
        @(negedge clk);
        hold_reset(3, offset, lsb);

        if (restart_cycle > 0) begin
            repeat (restart_cycle) @(posedge clk);
            hold_reset(restart_width, restart_offset, lsb);
        end

        // Check the word and the time of cal_done
        wait_done(cycles);
        expected = 5'(best_code(offset_uv, lsb_uv));
        checks += 2;
        if (cycles != done_cycles)
            fail($sformatf("cal_done after %0d cycles, expected %0d", cycles, done_cycles));
        if ($isunknown(trim)
            || residual_half_uv(trim, offset_uv, lsb_uv) != residual_half_uv(expected, offset_uv, lsb_uv))
            fail($sformatf("trim %05b, best code %05b", trim, expected));

        // Toggle the comparator on and off the clock edges, the word must stay
        word = trim;
        disturb = 1'b1;
        for (int cycle = 0; cycle < FROZEN_CYCLES; cycle++) begin
            disturb_level = ~disturb_level;
            if (cycle % 3 == 0) #(PERIOD_NS / 2 - 1) disturb_level = ~disturb_level;
            @(posedge clk);
            #1 checks++;
            if (trim !== word || cal_done !== 1'b1) begin
                fail($sformatf("trim moved from %05b to %05b, cal_done %b, %0d cycles after cal_done",
                               word, trim, cal_done, cycle + 1));
                break;
            end
        end
        disturb = 1'b0;

        if (cases % PROGRESS_EVERY == 0)
            $display("cal_tb: %0d cases, %0d failures so far", cases, failures);
    endtask

    initial begin
        int lsb;
        int offset;
        int restart_cycle;
        int restart_width;
        int restart_offset;

        clk = 1'b0;
        rst = 1'b1;
        done_cycles = dut.WAIT_CYCLES + $bits(trim) * dut.STEP_CYCLES;
        $display("cal_tb: expecting cal_done %0d cycles after the release", done_cycles);

        // Centre of every code
        for (int code = 0; code < CODES; code++)
            run_case(-(code - MID_CODE) * 1500 - 750, 1500, 0, 0, 0);

        // Either side of every boundary between two codes
        for (int code = 1; code < CODES; code++) begin
            run_case(-(code - MID_CODE) * 1500 + 1, 1500, 0, 0, 0);
            run_case(-(code - MID_CODE) * 1500 - 1, 1500, 0, 0, 0);
        end

        // Just inside and outside both ends of the range, and far beyond
        run_case(16 * 1500 - 1, 1500, 0, 0, 0);
        run_case(16 * 1500 + 1, 1500, 0, 0, 0);
        run_case(-16 * 1500 + 1, 1500, 0, 0, 0);
        run_case(-16 * 1500 - 1, 1500, 0, 0, 0);
        run_case(100000, 1500, 0, 0, 0);
        run_case(-100000, 1500, 0, 0, 0);

        // Seeded offsets and LSBs, some searches restarted by a reset
        // Each draw is a statement of its own, because the simulators evaluate arguments in different orders.
        for (int index = 0; index < RANDOM_CASES; index++) begin
            lsb = draw(LSB_MIN_UV, LSB_MAX_UV);
            offset = draw(-OFFSET_SPAN_UV, OFFSET_SPAN_UV);
            if (index % RESTART_EVERY == 0) begin
                restart_cycle = draw(1, done_cycles - 1);
                restart_width = draw(1, 40);
                restart_offset = draw(-OFFSET_SPAN_UV, OFFSET_SPAN_UV);
                run_case(offset, lsb, restart_cycle, restart_width, restart_offset);
            end else begin
                run_case(offset, lsb, 0, 0, 0);
            end
        end

        $display("cal_tb: %0d cases, %0d checks, %0d failures, digest %08h", cases, checks, failures, digest);
        $finish;
    end

    // Stop a hung run without its summary line
    initial begin
        #(64'(PERIOD_NS) * 400 * 400);
        $display("cal_tb: timed out");
        $fatal(1);
    end

endmodule
