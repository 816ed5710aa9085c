// Band search of the PEARL VCO: counts divided VCO cycles against the reference and picks the band.
module pearl_search #(
    parameter int START_CYCLES  = 16,   // 102.4 ns before the first window, twice the VCO's start-up limit
    parameter int GAP_CYCLES    = 2,    // 12.8 ns of settling after each band change
    parameter int WINDOW_CYCLES = 128,
    parameter int TARGET        = 256   // div_out cycles in a window at 2.5 GHz
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       div_out,
    output logic [2:0] band,
    output logic       done
);

    localparam int COUNT_BITS  = 10;    // up to 10 GHz at the VCO
    localparam int SYNC_CYCLES = 2;     // age of the sampled count
    localparam int TIMER_BITS  = $clog2(WINDOW_CYCLES + START_CYCLES + GAP_CYCLES + SYNC_CYCLES + 1);

    typedef logic [COUNT_BITS-1:0] count_t;

    // DIV_OUT DOMAIN
    // A free-running Gray count, so that the reference domain can sample it at any time. The upper half
    // steps on a carry registered one cycle ahead, because a 10-bit increment and its Gray code in one
    // cycle miss 1.6 ns at the slow corner. The Gray register follows the binary count by one cycle,
    // which cancels in every window's difference.
    localparam int LOW_BITS = 5;

    logic   div_rst_meta, div_rst_n;
    logic   div_carry;
    count_t div_binary, div_gray;

    always_ff @(posedge div_out or negedge rst_n)
        if (!rst_n)
            {div_rst_n, div_rst_meta} <= 2'b00;
        else
            {div_rst_n, div_rst_meta} <= {div_rst_meta, 1'b1};

    always_ff @(posedge div_out or negedge div_rst_n)
        if (!div_rst_n) begin
            div_binary <= '0;
            div_carry <= 1'b0;
            div_gray <= '0;
        end else begin
            div_binary[LOW_BITS-1:0] <= div_binary[LOW_BITS-1:0] + 1'b1;
            div_carry <= &div_binary[LOW_BITS-1:1] && !div_binary[0];
            if (div_carry)
                div_binary[COUNT_BITS-1:LOW_BITS] <= div_binary[COUNT_BITS-1:LOW_BITS] + 1'b1;
            div_gray <= div_binary ^ (div_binary >> 1);
        end

    // SYNCHRONISERS
    // The bits of div_gray must reach gray_meta within one div_out period of each other, so this crossing
    // takes a maximum-delay constraint rather than a false path (see the flow's SDC). A drop of en shorter
    // than two ref_clk cycles may go unseen and then does not repeat the search.
    logic   ref_rst_meta, ref_rst_n;
    logic   en_meta, en_sync;
    count_t gray_meta, gray_sync;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            {ref_rst_n, ref_rst_meta} <= 2'b00;
        else
            {ref_rst_n, ref_rst_meta} <= {ref_rst_meta, 1'b1};

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            {en_sync, en_meta} <= 2'b00;
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            {en_sync, en_meta} <= {en_meta, en};
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end

    function automatic count_t gray_to_binary(count_t gray);
        count_t binary;
        binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    count_t position;
    assign position = gray_to_binary(gray_sync);

    // SEARCH
    // position is SYNC_CYCLES old, so every settling time is lengthened by as much to keep the band
    // change out of the window.
    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [1:0]            trial;       // bit under trial, 3 for the fourth window
    count_t                start;
    count_t                counts [8];
    logic [7:0]            counted;
    logic [2:0]            final_code;

    function automatic count_t distance(count_t count);
        return (count > count_t'(TARGET)) ? count - count_t'(TARGET) : count_t'(TARGET) - count;
    endfunction

    // a tie goes to the slower band
    function automatic logic [2:0] nearer(logic [2:0] code);
        if (code == 3'd7)
            return code;
        return (distance(counts[code + 3'd1]) <= distance(counts[code])) ? code + 3'd1 : code;
    endfunction

    // more capacitance lowers the frequency, so a bit is kept while the count is high
    logic [2:0] kept;
    assign kept = (counts[band] > count_t'(TARGET)) ? band : band & ~(3'b001 << trial);

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state <= IDLE;
            timer <= '0;
            trial <= 2'd2;
            start <= '0;
            counted <= '0;
            final_code <= 3'b000;
            band <= 3'b000;
            done <= 1'b0;
            for (int i = 0; i < 8; i++)
                counts[i] <= '0;
        end else if (!en_sync) begin
            state <= IDLE;
            done <= 1'b0;
        end else
            case (state)
                IDLE:
                    if (!done) begin
                        state <= SETTLE;
                        timer <= TIMER_BITS'(START_CYCLES + SYNC_CYCLES - 1);
                        trial <= 2'd2;
                        counted <= '0;
                        band <= 3'b100;
                    end

                SETTLE:
                    if (timer != '0)
                        timer <= timer - 1'b1;
                    else begin
                        state <= COUNT;
                        timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
                        start <= position;
                    end

                COUNT:
                    if (timer != '0)
                        timer <= timer - 1'b1;
                    else begin
                        state <= DECIDE;
                        counts[band] <= position - start;
                        counted[band] <= 1'b1;
                    end

                DECIDE: begin
                    state <= SETTLE;
                    timer <= TIMER_BITS'(GAP_CYCLES + SYNC_CYCLES - 1);
                    case (trial)
                        2'd2, 2'd1: begin
                            trial <= trial - 2'd1;
                            band <= kept | (3'b001 << (trial - 2'd1));
                        end
                        2'd0: begin
                            // fourth window on whichever of the final code and the next slower one has no count
                            final_code <= kept;
                            trial <= 2'd3;
                            if (kept != 3'd7 && !counted[kept + 3'd1])
                                band <= kept + 3'd1;
                            else if (!counted[kept])
                                band <= kept;
                            else begin
                                state <= IDLE;
                                band <= nearer(kept);
                                done <= 1'b1;
                            end
                        end
                        default: begin
                            state <= IDLE;
                            band <= nearer(final_code);
                            done <= 1'b1;
                        end
                    endcase
                end
            endcase

endmodule
