// Band search against the VCO model at one corner, vctrl held at mid control.
`timescale 1ps / 1fs

module pearl_search_model_tb;

    localparam real REF_PERIOD_PS = 6400.0;    // 156.25 MHz
    localparam real LIMIT_NS = 20000.0;        // en to done

    real        vctrl;
    logic       ref_clk, rst_n, en;
    logic [2:0] band;
    logic       done, clk_out, div_out;

    pearl_vco_model vco (
        .vctrl(vctrl), .en(en), .b0(band[0]), .b1(band[1]), .b2(band[2]),
        .clk_out(clk_out), .div_out(div_out)
    );

    pearl_search search (
        .ref_clk(ref_clk), .rst_n(rst_n), .en(en), .div_out(div_out), .band(band), .done(done)
    );

    initial begin
        ref_clk = 1'b0;
        forever #(REF_PERIOD_PS / 2) ref_clk = ~ref_clk;
    end

    // RESET, THEN ENABLE
    initial begin
        if (!$value$plusargs("vctrl=%f", vctrl))
            $fatal(1, "pearl_search_model_tb: no +vctrl=V");
        rst_n = 1'b0;
        en = 1'b0;
        #(4 * REF_PERIOD_PS + 1100.0) rst_n = 1'b1;
        #(3 * REF_PERIOD_PS) en = 1'b1;
    end

    // TRACE
    always @(band or done)
        $display("trace %.1f %0d %0d", $realtime / 1000.0, band, done);

    always @(posedge done) begin
        $display("trace %.1f %0d %0d", $realtime / 1000.0, band, done);
        for (int code = 0; code < 8; code++)
            if (search.counted[code])
                $display("window %0d %0d", code, search.counts[code]);
        $display("search_band = %0d", band);
        $display("search_done_ns = %.1f", $realtime / 1000.0);
        $finish;
    end

    initial begin
        #(LIMIT_NS * 1000.0);
        $fatal(1, "pearl_search_model_tb: done never rose within %.0f ns of the start", LIMIT_NS);
    end

endmodule
