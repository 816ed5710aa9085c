// Frequency of the VCO model's clk_out at one band and control voltage.
`timescale 1ps / 1fs

module pearl_vco_model_tb;

    localparam int CYCLES = 64;         // averaged clk_out cycles
    localparam real LIMIT_NS = 2000.0;  // en to the last counted edge

    real        vctrl;
    logic       en;
    logic [2:0] band;
    logic       clk_out, div_out;
    int         edges;
    realtime    first, last;

    pearl_vco_model dut (
        .vctrl(vctrl), .en(en), .b0(band[0]), .b1(band[1]), .b2(band[2]),
        .clk_out(clk_out), .div_out(div_out)
    );

    // SETTINGS
    initial begin
        int code;
        if (!$value$plusargs("vctrl=%f", vctrl))
            $fatal(1, "pearl_vco_model_tb: no +vctrl=V");
        if (!$value$plusargs("band=%d", code) || code < 0 || code > 7)
            $fatal(1, "pearl_vco_model_tb: no +band=0..7");
        band = code[2:0];
        en = 1'b0;
        edges = 0;
        #1000 en = 1'b1;
    end

    // The first edge after start-up is skipped, so every counted period is a whole one.
    always @(posedge clk_out) begin
        edges += 1;
        if (edges == 2)
            first = $realtime;
        if (edges == CYCLES + 2) begin
            last = $realtime;
            $display("f_ghz = %.9f", 1000.0 * CYCLES / (last - first));
            $finish;
        end
    end

    initial begin
        #(LIMIT_NS * 1000.0);
        $fatal(1, "pearl_vco_model_tb: %0d clk_out edges in %.0f ns", edges, LIMIT_NS);
    end

endmodule
