// kulamp wake-up sequencer

`timescale 1ns / 1ps

module kulamp_seq #(
    parameter int WAKE_CYCLES = 24
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(WAKE_CYCLES);

    // Either input low clears everything at once; only the release is synchronised
    logic clear_n;
    assign clear_n = rst_n & en;

    logic sync_first;
    logic sync_second;
    logic [COUNT_WIDTH-1:0] count;

    // Synchronise the release of en
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // Count to the wake-up edge
    // sync_first rises on edge 0 and sync_second on edge 1, so the count
    // reaches WAKE_CYCLES - 2 as edge WAKE_CYCLES arrives.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (sync_second && !ready) begin
            count <= count + 1'b1;
            if (count == COUNT_WIDTH'(WAKE_CYCLES - 2)) begin
                ready <= 1'b1;
            end
        end
    end

endmodule
