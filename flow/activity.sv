// Switching activity of the routed search
`timescale 1ns / 1ps

module cal_activity;

    localparam int unsigned TARGET = 13;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       cmp;
    logic [4:0] trim;
    logic       cal_done;

    cal dut (.clk(clk), .rst(rst), .cmp(cmp), .trim(trim), .cal_done(cal_done));

    // Clock at 10 MHz
    always #50 clk = ~clk;

    // Model the trimmed comparator, high while the trim word is at or below its target
    always @(trim) cmp <= #20 (trim <= TARGET);

    // Record the search from the reset's release to cal_done
    // The dump starts at time zero and the reset falls soon after, because the power
    // analysis averages the toggles over the whole length of the dump.
    initial begin
        $dumpfile(`VCD_FILE);
        $dumpvars(0, dut);
        #13 rst = 1'b0;
        fork
            wait (cal_done === 1'b1);
            #30000 $display("activity: cal_done did not rise within 30 us");
        join_any
        if (cal_done !== 1'b1 || trim !== 5'(TARGET)) begin
            $display("activity: search ended at trim %b, cal_done %b", trim, cal_done);
            $fatal(1);
        end
        #100 $display("activity: trim %0d after %0.1f us", trim, ($realtime - 13) / 1000.0);
        $finish;
    end

endmodule
