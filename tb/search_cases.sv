// Directed cases of pearl_search, run against a bench clock source with set counts in every band.
`timescale 1ps / 1fs

module search_cases (
    input logic ref_clk
);

    import search_reference::*;

    localparam real WINDOW_PS      = REF_PERIOD_PS * WINDOW_CYCLES;
    localparam real START_PS       = 50000.0;   // start-up of the stand-in VCO, at its limit
    localparam int  TIMEOUT_CYCLES = 1600;      // 10.24 us, about three searches
    localparam int  HOLD_CYCLES    = 50;

    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       div_out = 1'b0;
    logic [2:0] band;
    logic       done;

    int  failures = 0;
    int  checks = 0;
    int  cases = 0;
    bit  finished = 0;
    real longest_ns = 0.0;

    pearl_search dut (.ref_clk, .rst_n, .en, .div_out, .band, .done);

    unknown_monitor #(.NAME("cases")) monitor (.ref_clk, .rst_n, .band, .done);

    // BENCH CLOCK SOURCE
    // Stands in for the VCO with exact counts per window. While dead it never starts and div_out keeps its level.
    band_counts_t table_counts;
    bit           dead = 0;
    bit           running = 0;

    always @(posedge en) begin
        #(START_PS);
        if (en && !dead)
            running = 1;
    end

    always @(negedge en)
        running = 0;

    always @(posedge running)
        while (running) begin
            #(WINDOW_PS / real'(table_counts[band]) / 2.0);
            if (running)
                div_out = ~div_out;
        end

    // BAND SEQUENCE AND DONE
    logic [15:0][2:0] seen;
    int               seen_number = 0;
    bit               recording = 0;
    realtime          done_fall = 0;

    always @(band)
        if (recording && seen_number < 16) begin
            seen[seen_number] = band;
            seen_number += 1;
        end

    always @(negedge done)
        done_fall = $realtime;

    // WINDOW OPENING
    // Every window must open OPEN_CYCLES or more after the band changed, two for the VCO to settle and two for
    // the age of the synchronised count that marks the start. No port shows when a window opens, so the state
    // is read inside the search (COUNT is state 2).
    localparam int OPEN_CYCLES = 4;

    realtime band_change = 0;
    bit      counting = 0;

    always @(band)
        band_change = $realtime;

    always @(posedge ref_clk) begin
        #1;
        if (dut.state == 2'd2 && !counting)
            check($realtime - band_change >= OPEN_CYCLES * REF_PERIOD_PS - 2.0,
                  $sformatf("a window opened %0.1f ns after the band changed", ($realtime - band_change) / 1000.0));
        counting = dut.state == 2'd2;
    end

    // TABLES
    // count(b) = at_count + step * (at_code - b), higher codes being slower
    function automatic band_counts_t ramp(int at_code, int at_count, int step);
        band_counts_t counts;
        for (int code = 0; code < 8; code++)
            counts[code] = 16'(at_count + step * (at_code - code));
        return counts;
    endfunction

    // code and code + 1 set apart from 256, a ramp of 12 beyond them
    function automatic band_counts_t pair(int code, int count, int slower_count);
        band_counts_t counts;
        for (int other = 0; other < 8; other++)
            counts[other] = 16'(other <= code ? count + 12 * (code - other) : slower_count - 12 * (other - code - 1));
        return counts;
    endfunction

    function automatic string codes_text(logic [15:0][2:0] codes, int number);
        string text;
        text = "";
        for (int i = 0; i < number; i++)
            text = {text, (i == 0) ? "" : " ", $sformatf("%b", codes[i])};
        return text;
    endfunction

    // CHECKS
    task automatic check(input bit condition, input string message);
        checks += 1;
        if (!condition) begin
            failures += 1;
            $display("FAIL cases: %s", message);
        end
    endtask

    task automatic cycles(input int number);
        repeat (number) @(posedge ref_clk);
    endtask

    // Follow a search that is about to start, from its first window to done, and compare the band
    // sequence and the choice with the reference.
    task automatic follow(input string name);
        windows_t         windows;
        int               number, waited, expected_number, settled_number;
        logic [2:0]       expected, code;
        logic [15:0][2:0] expected_seen;
        realtime          start, took;
        bit               sequence_ok;

        cases += 1;
        search(dead ? band_counts_t'(0) : table_counts, windows, number, expected);
        check(done === 1'b0, $sformatf("%s: done is %b as the search starts", name, done));

        seen[0] = band;
        seen_number = 1;
        recording = 1;
        start = $realtime;

        waited = 0;
        while (done !== 1'b1 && waited < TIMEOUT_CYCLES) begin
            @(posedge ref_clk);
            waited += 1;
        end
        #1;
        took = $realtime - start;
        check(done === 1'b1, $sformatf("%s: no done within %0d reference cycles", name, TIMEOUT_CYCLES));
        if (took / 1000.0 > longest_ns)
            longest_ns = took / 1000.0;

        // expected sequence: the band before, then the windows and the choice, without repeats
        expected_seen[0] = seen[0];
        expected_number = 1;
        for (int i = 0; i <= number; i++) begin
            code = (i < number) ? windows[i] : expected;
            if (code !== expected_seen[expected_number - 1]) begin
                expected_seen[expected_number] = code;
                expected_number += 1;
            end
        end

        sequence_ok = (seen_number == expected_number);
        for (int i = 0; i < expected_number && sequence_ok; i++)
            sequence_ok = (seen[i] === expected_seen[i]);

        check(band === expected, $sformatf("%s: band %b, expected %b", name, band, expected));
        check(sequence_ok, $sformatf("%s: bands %s, expected %s", name, codes_text(seen, seen_number),
                                     codes_text(expected_seen, expected_number)));

        // the result holds while en stays high
        settled_number = seen_number;
        cycles(HOLD_CYCLES);
        check(done === 1'b1 && seen_number == settled_number, $sformatf("%s: band or done moved after done", name));
        recording = 0;

        $display("case %-34s band %b, expected %b, bands %s, done after %0.1f ns", name, band, expected,
                 codes_text(seen, seen_number), took / 1000.0);
    endtask

    // en low for a while, then a search with a new table
    task automatic research(input string name, input band_counts_t counts, input realtime low = 100ns);
        realtime fall;
        en = 1'b0;
        fall = $realtime;
        #(low);
        check(done === 1'b0 && done_fall > fall,
              $sformatf("%s: done did not fall while en was low for %0.1f ns", name, low / 1000.0));
        table_counts = counts;
        en = 1'b1;
        follow(name);
    endtask

    // SEQUENCES
    initial begin
        realtime fall;

        table_counts = ramp(3, 259, 12);

        // reset released, then en
        #1ns rst_n = 1'b0;
        #30ns rst_n = 1'b1;
        #100ns en = 1'b1;
        follow("reset released, then en");

        // en low for 20 ns, as after a short disable of the VCO
        research("re-enable after 20 ns low", ramp(5, 253, 12), 20ns);

        // en falls in the second window and stays low for 2 us
        en = 1'b0;
        #100ns;
        table_counts = ramp(6, 259, 12);
        en = 1'b1;
        #1500ns;
        en = 1'b0;
        fall = $realtime;
        cycles(4);
        seen[0] = band;
        seen_number = 1;
        recording = 1;
        #2us;
        recording = 0;
        check(done === 1'b0 && seen_number == 1, "en low in a search: done rose or band moved");
        en = 1'b1;
        follow("en falls in a search, then rises");

        // reset in a search with en high, then released under en
        en = 1'b0;
        #100ns;
        table_counts = ramp(2, 253, 12);
        en = 1'b1;
        #2us;
        rst_n = 1'b0;
        #1;
        check(band === 3'b000 && done === 1'b0, $sformatf("reset in a search: band %b done %b", band, done));
        #50ns rst_n = 1'b1;
        follow("reset released under en");

        // en rises while reset is asserted
        en = 1'b0;
        rst_n = 1'b0;
        table_counts = ramp(4, 259, 12);
        #50ns en = 1'b1;
        #50ns rst_n = 1'b1;
        follow("en rises in reset");

        // en falls while reset is asserted, and the search stays idle
        rst_n = 1'b0;
        #50ns en = 1'b0;
        #50ns rst_n = 1'b1;
        #1us;
        check(band === 3'b000 && done === 1'b0, $sformatf("en falls in reset: band %b done %b while idle", band, done));
        table_counts = ramp(1, 253, 12);
        en = 1'b1;
        follow("en falls in reset, rises later");

        // en rises with the release of reset
        rst_n = 1'b0;
        en = 1'b0;
        table_counts = ramp(6, 253, 12);
        #50ns;
        rst_n = 1'b1;
        en = 1'b1;
        follow("en rises with reset release");

        // every final code, chosen above and below 256
        for (int code = 0; code < 8; code++) begin
            research($sformatf("final code %0d from above", code), ramp(code, 259, 10));
            research($sformatf("final code %0d from below", code), ramp(code, 253, 10));
        end

        // a count of exactly 256 is not above it
        research("256 in the first window", ramp(4, 256, 12));
        research("256 in the third window", ramp(1, 256, 12));
        research("257 in the third window", pair(3, 257, 245));

        // ties go to the slower band
        research("tie between codes 0 and 1", pair(0, 262, 250));
        research("tie between codes 3 and 4", pair(3, 262, 250));
        research("tie between codes 6 and 7", pair(6, 262, 250));
        research("near tie toward code 2", pair(2, 261, 250));
        research("near tie toward code 5", pair(5, 261, 250));

        // ends of the range
        research("every band slow", ramp(0, 200, 10));
        research("every band fast", ramp(7, 400, 10));

        // a VCO that never starts, div_out low and then high
        dead = 1;
        research("div_out stopped low", table_counts);
        en = 1'b0;
        #100ns;
        div_out = 1'b1;
        en = 1'b1;
        follow("div_out stopped high");
        en = 1'b0;
        #100ns;
        div_out = 1'b0;
        dead = 0;
        table_counts = ramp(3, 253, 12);
        en = 1'b1;
        follow("VCO running again");

        finished = 1;
    end

endmodule
