// Counts X and Z on the outputs of pearl_search from the first reset on.
`timescale 1ps / 1fs

module unknown_monitor #(
    parameter NAME = ""
) (
    input logic       ref_clk,
    input logic       rst_n,
    input logic [2:0] band,
    input logic       done
);

    bit armed = 0;
    int samples = 0;
    int unknowns = 0;

    initial begin
        wait (rst_n === 1'b0);
        #1 armed = 1;
    end

    // Sample 1 ps after both clock edges, so that the flops of that edge have settled.
    always @(ref_clk) begin
        #1;
        if (armed) begin
            samples += 1;
            if ($isunknown(band) || $isunknown(done)) begin
                if (unknowns == 0)
                    $display("FAIL %s: band %b done %b unknown at %0.1f ns", NAME, band, done,
                             $realtime / 1000.0);
                unknowns += 1;
            end
        end
    end

endmodule
