// Reference band search and sweep choice for the pearl_search testbenches.
`timescale 1ps / 1fs

package search_reference;

    localparam int TARGET = 256;
    localparam real REF_PERIOD_PS = 6400.0;
    localparam int WINDOW_CYCLES = 128;
    localparam int MAX_WINDOWS = 4;

    typedef logic [7:0][15:0] band_counts_t;            // div_out cycles per window, by band code
    typedef logic [MAX_WINDOWS-1:0][2:0] windows_t;

    function automatic int distance(int count);
        return (count > TARGET) ? count - TARGET : TARGET - count;
    endfunction

    // full sweep: nearest to 256, a tie to the slower band
    function automatic logic [2:0] nearest(band_counts_t counts);
        logic [2:0] best;
        best = 3'd0;
        for (int code = 1; code < 8; code++)
            if (distance(counts[code]) <= distance(counts[best]))
                best = 3'(code);
        return best;
    endfunction

    // expected windows and choice, written apart from the RTL
    task automatic search(input band_counts_t counts, output windows_t windows, output int number,
                          output logic [2:0] chosen);
        logic [2:0] code;
        logic [7:0] counted;

        code = 3'b000;
        counted = '0;
        number = 0;
        windows = '0;

        // successive approximation
        for (int bit_index = 2; bit_index >= 0; bit_index--) begin
            code[bit_index] = 1'b1;
            windows[number] = code;
            number += 1;
            counted[code] = 1'b1;
            if (!(counts[code] > TARGET))
                code[bit_index] = 1'b0;
        end

        // fourth window
        if (code != 3'd7 && !counted[code + 3'd1]) begin
            windows[number] = code + 3'd1;
            number += 1;
        end else if (!counted[code]) begin
            windows[number] = code;
            number += 1;
        end

        if (code == 3'd7)
            chosen = code;
        else if (distance(counts[code + 3'd1]) <= distance(counts[code]))
            chosen = code + 3'd1;
        else
            chosen = code;
    endtask

endpackage
