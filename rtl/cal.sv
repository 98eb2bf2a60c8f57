// Start-up trim search
`timescale 1ns / 1ps

module cal #(
    parameter int unsigned WAIT_CYCLES = 20,
    parameter int unsigned STEP_CYCLES = 25,
    parameter bit KEEP_WHEN_HIGH = 1'b1
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cal_done
);

    logic [1:0] sync;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic       waiting;

    // Synchronise the comparator
    always_ff @(posedge clk or posedge rst) begin
        if (rst) sync <= 2'b00;
        else     sync <= {sync[0], cmp};
    end

    // Search one bit per step, most significant first
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            trim      <= 5'b10000;
            cal_done  <= 1'b0;
            count     <= '0;
            bit_index <= 3'd4;
            waiting   <= 1'b1;
        end else if (!cal_done) begin
            if (waiting) begin
                if (count == 5'(WAIT_CYCLES - 1)) begin
                    count   <= '0;
                    waiting <= 1'b0;
                end else begin
                    count <= count + 5'd1;
                end
            end else if (count == 5'(STEP_CYCLES - 1)) begin
                count <= '0;
                if (sync[1] != KEEP_WHEN_HIGH) trim[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                    cal_done <= 1'b1;
                end else begin
                    trim[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
            end else begin
                count <= count + 5'd1;
            end
        end
    end

endmodule
