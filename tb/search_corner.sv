// Search against the real-number model at one corner, checked against a full sweep of the bands.
`timescale 1ps / 1fs

module search_corner #(
    parameter CORNER     = "tt",
    parameter PARAMS_DIR = "model/params",
    parameter real VTUNE_BOTTOM = 0.0,
    parameter real VTUNE_TOP = 0.0
) (
    input logic ref_clk
);

    import search_reference::*;

    localparam     PARAMS         = {PARAMS_DIR, "/", CORNER, ".txt"};
    localparam int POINTS         = 7;          // from the bottom to the top of the fine-control window
    localparam int TIMEOUT_CYCLES = 1600;
    localparam int START_CYCLES   = 25;         // 160 ns, past the VCO's start-up
    localparam int SETTLE_CYCLES  = 4;
    localparam int RESOLUTION     = 2;          // counts

    real        vctrl = 0.0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       div_out;
    logic [2:0] band;
    logic       done;

    logic       sweep_en = 1'b0;
    logic [2:0] sweep_band = 3'b000;
    logic       sweep_div_out;
    int         sweep_edges = 0;

    int   failures = 0;
    int   checks = 0;
    int   near = 0;
    bit   finished = 0;

    pearl_vco_model #(.PARAMS(PARAMS)) vco (
        .vctrl, .en, .b0(band[0]), .b1(band[1]), .b2(band[2]), .clk_out(), .div_out
    );

    pearl_vco_model #(.PARAMS(PARAMS)) sweep_vco (
        .vctrl, .en(sweep_en), .b0(sweep_band[0]), .b1(sweep_band[1]), .b2(sweep_band[2]), .clk_out(),
        .div_out(sweep_div_out)
    );

    pearl_search dut (.ref_clk, .rst_n, .en, .div_out, .band, .done);

    unknown_monitor #(.NAME(CORNER)) monitor (.ref_clk, .rst_n, .band, .done);

    always @(posedge sweep_div_out)
        sweep_edges += 1;

    task automatic check(input bit condition, input string message);
        checks += 1;
        if (!condition) begin
            failures += 1;
            $display("FAIL %s: %s", CORNER, message);
        end
    endtask

    // FULL SWEEP
    task automatic sweep(output band_counts_t counts);
        int first;
        sweep_en = 1'b1;
        repeat (START_CYCLES) @(posedge ref_clk);
        for (int code = 0; code < 8; code++) begin
            sweep_band = 3'(code);
            repeat (SETTLE_CYCLES) @(posedge ref_clk);
            first = sweep_edges;
            repeat (WINDOW_CYCLES) @(posedge ref_clk);
            counts[code] = 16'(sweep_edges - first);
        end
        sweep_en = 1'b0;
    endtask

    task automatic search_done();
        int waited;
        en = 1'b1;
        waited = 0;
        while (done !== 1'b1 && waited < TIMEOUT_CYCLES) begin
            @(posedge ref_clk);
            waited += 1;
        end
    endtask

    // POINTS ACROSS THE WINDOW
    initial begin
        band_counts_t counts;
        logic [2:0]   expected;
        logic [7:0]   chosen;
        real          vtune;
        string        text, note;
        bit           agree, close;

        chosen = '0;

        #1ns;
        check(vco.t_start < 0.5 * START_CYCLES * REF_PERIOD_PS / 1000.0,
              $sformatf("t_start of %0.1f ns leaves the sweep too little start-up time", vco.t_start));
        rst_n = 1'b0;
        #30ns rst_n = 1'b1;

        for (int point = 0; point < POINTS; point++) begin
            vtune = VTUNE_BOTTOM + (VTUNE_TOP - VTUNE_BOTTOM) * point / (POINTS - 1);
            vctrl = vco.vdd - vtune;
            #100ns;
            check(done === 1'b0, $sformatf("vtune %0.2f: done is %b after 100 ns with en low", vtune, done));

            fork
                search_done();
                sweep(counts);
            join
            expected = nearest(counts);

            text = "";
            for (int code = 0; code < 8; code++)
                text = {text, $sformatf(" %0d", counts[code])};

            // The search and the sweep may each read a band one count apart, so a different choice passes
            // when it is next to the sweep's and no more than two counts farther from 256.
            agree = done === 1'b1 && band === expected;
            close = done === 1'b1 && !$isunknown(band) && (band > expected ? band - expected : expected - band) == 3'd1
                    && distance(counts[band]) - distance(counts[expected]) <= RESOLUTION;
            check(agree || close, $sformatf("vtune %0.2f: band %b done %b, sweep %0d, counts%s", vtune, band, done,
                                            expected, text));
            note = "";
            if (close && !agree) begin
                near += 1;
                note = " within the resolution";
            end
            $display("%s vtune %0.2f: band %0d, sweep %0d%s, counts%s", CORNER, vtune, band, expected, note, text);

            if (!$isunknown(band))
                chosen[band] = 1'b1;
            en = 1'b0;
        end

        $display("%s: %0d points, codes chosen %b", CORNER, POINTS, chosen);
        finished = 1;
    end

endmodule
