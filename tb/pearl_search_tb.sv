// Testbench of pearl_search: model corners, directed cases and the reset test.
`timescale 1ps / 1fs

module pearl_search_tb;

    import search_reference::*;

    parameter PARAMS_DIR = "model/params";
    parameter real VTUNE_BOTTOM = -1.0;         // V, ends of the fine-control window, set by benches/logic.sh
    parameter real VTUNE_TOP = -1.0;

    localparam real WATCHDOG_PS = 2.0e9;        // 2 ms

    logic ref_clk = 1'b0;

    always #(REF_PERIOD_PS / 2.0) ref_clk = ~ref_clk;

    search_corner #(.CORNER("tt"),      .PARAMS_DIR(PARAMS_DIR), .VTUNE_BOTTOM(VTUNE_BOTTOM), .VTUNE_TOP(VTUNE_TOP))
        tt (.ref_clk);
    search_corner #(.CORNER("ss_cold"), .PARAMS_DIR(PARAMS_DIR), .VTUNE_BOTTOM(VTUNE_BOTTOM), .VTUNE_TOP(VTUNE_TOP))
        ss_cold (.ref_clk);
    search_corner #(.CORNER("ss_hot"),  .PARAMS_DIR(PARAMS_DIR), .VTUNE_BOTTOM(VTUNE_BOTTOM), .VTUNE_TOP(VTUNE_TOP))
        ss_hot (.ref_clk);
    search_corner #(.CORNER("ff_cold"), .PARAMS_DIR(PARAMS_DIR), .VTUNE_BOTTOM(VTUNE_BOTTOM), .VTUNE_TOP(VTUNE_TOP))
        ff_cold (.ref_clk);
    search_corner #(.CORNER("ff_hot"),  .PARAMS_DIR(PARAMS_DIR), .VTUNE_BOTTOM(VTUNE_BOTTOM), .VTUNE_TOP(VTUNE_TOP))
        ff_hot (.ref_clk);

    search_cases cases (.ref_clk);

    // RESULTS
    initial begin
        int failures, checks, unknowns, samples;

        wait (tt.finished && ss_cold.finished && ss_hot.finished && ff_cold.finished && ff_hot.finished
              && cases.finished);

        failures = tt.failures + ss_cold.failures + ss_hot.failures + ff_cold.failures + ff_hot.failures
                 + cases.failures;
        checks = tt.checks + ss_cold.checks + ss_hot.checks + ff_cold.checks + ff_hot.checks + cases.checks;
        unknowns = tt.monitor.unknowns + ss_cold.monitor.unknowns + ss_hot.monitor.unknowns
                 + ff_cold.monitor.unknowns + ff_hot.monitor.unknowns + cases.monitor.unknowns;
        samples = tt.monitor.samples + ss_cold.monitor.samples + ss_hot.monitor.samples
                + ff_cold.monitor.samples + ff_hot.monitor.samples + cases.monitor.samples;

        // A monitor that never armed has measured nothing.
        if (tt.monitor.samples == 0 || ss_cold.monitor.samples == 0 || ss_hot.monitor.samples == 0
            || ff_cold.monitor.samples == 0 || ff_hot.monitor.samples == 0 || cases.monitor.samples == 0)
            $fatal(1, "pearl_search_tb: a reset monitor took no samples");

        $display("cases: %0d directed searches, longest %0.1f ns to done", cases.cases, cases.longest_ns);
        $display("model points within the count resolution: %0d",
                 tt.near + ss_cold.near + ss_hot.near + ff_cold.near + ff_hot.near);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

    initial
        if (!(VTUNE_BOTTOM > 0.0 && VTUNE_TOP > VTUNE_BOTTOM))
            $fatal(1, "pearl_search_tb: no fine-control window, VTUNE_BOTTOM %0.3f and VTUNE_TOP %0.3f", VTUNE_BOTTOM,
                   VTUNE_TOP);

    initial begin
        #(WATCHDOG_PS);
        $fatal(1, "pearl_search_tb: time-out at %0.1f us", $realtime / 1.0e6);
    end

endmodule
