// Trim search reset test
`timescale 1ns / 1ps

module cal_reset_tb;

    localparam int PERIOD_NS = 100;
    localparam int SETTLE_CYCLES = 40;
    localparam int REPORT_LIMIT = 20;

    // Leave every input unknown until the first reset
    logic       clk;
    logic       rst;
    logic       cmp;
    logic       clock_on = 1'b0;
    logic [4:0] trim;
    logic       cal_done;

    cal dut (
        .clk      (clk),
        .rst      (rst),
        .cmp      (cmp),
        .trim     (trim),
        .cal_done (cal_done)
    );

    int done_cycles;
    int samples = 0;
    int unknowns = 0;
    int finished = 0;
    logic watching = 1'b0;

    // Run the clock only while the bench asks for it
    always begin
        wait (clock_on);
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
    end

    // Sample the outputs every nanosecond, half-way between the stimulus steps
    // Each output gets its own $isunknown, because Icarus 13 reports any concatenation as unknown.
    initial begin
        #0.5;
        forever begin
            if (watching) begin
                samples++;
                if ($isunknown(trim) || $isunknown(cal_done)) begin
                    unknowns++;
                    if (unknowns <= REPORT_LIMIT)
                        $display("cal_reset_tb: at %0d ns trim %b cal_done %b with rst %b", $time, trim,
                                 cal_done, rst);
                end
            end
            #1;
        end
    end

    // Answer like a comparator that trips between codes 10 and 11
    task automatic follow_model(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            cmp = trim <= 5'd10;
        end
    endtask

    // Wait for cal_done within a bounded count of cycles
    task automatic run_search(input string name);
        int cycles;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < done_cycles + 20) begin
            @(negedge clk);
            cmp = trim <= 5'd10;
            cycles++;
        end
        if (cal_done === 1'b1) finished++;
        $display("cal_reset_tb: %s, trim %b cal_done %b after %0d cycles", name, trim, cal_done, cycles);
        follow_model(SETTLE_CYCLES);
    endtask

    initial begin
        done_cycles = dut.WAIT_CYCLES + $bits(trim) * dut.STEP_CYCLES;

        // Power up with the clock and comparator unknown
        #20 rst = 1'b1;
        watching = 1'b1;
        #280 clk = 1'b0;
        clock_on = 1'b1;
        repeat (5) @(negedge clk);

        // Release with the comparator still unknown for a few cycles
        rst = 1'b0;
        repeat (5) @(negedge clk);
        run_search("power-up");

        // Reset during the wait, comparator floating while rst is high
        @(negedge clk) rst = 1'b1;
        cmp = 1'bz;
        repeat (3) @(negedge clk);
        rst = 1'b0;
        follow_model(10);
        @(negedge clk) rst = 1'b1;
        repeat (3) @(negedge clk);
        rst = 1'b0;
        run_search("reset during the wait");

        // Reset rising and falling on clock edges in the middle of the search
        @(negedge clk) rst = 1'b1;
        repeat (2) @(negedge clk);
        rst = 1'b0;
        follow_model(done_cycles / 2);
        @(posedge clk) rst = 1'b1;
        repeat (4) @(posedge clk);
        rst = 1'b0;
        run_search("reset on clock edges");

        // Short reset pulse inside one clock cycle
        @(negedge clk) rst = 1'b1;
        repeat (2) @(negedge clk);
        rst = 1'b0;
        follow_model(done_cycles - 30);
        #10 rst = 1'b1;
        #5 rst = 1'b0;
        run_search("5 ns reset pulse");

        // Reset after cal_done with the clock stopped, comparator unknown
        clock_on = 1'b0;
        #(3 * PERIOD_NS) rst = 1'b1;
        cmp = 1'bx;
        #(3 * PERIOD_NS) rst = 1'b0;
        #(3 * PERIOD_NS) clock_on = 1'b1;
        run_search("reset with the clock stopped");

        $display("cal_reset_tb: %0d searches finished, %0d samples, %0d unknowns", finished, samples, unknowns);
        $finish;
    end

    // Stop a hung run without its summary line
    initial begin
        #(64'(PERIOD_NS) * 5000);
        $display("cal_reset_tb: timed out");
        $fatal(1);
    end

endmodule
