// Real-number model of the PEARL VCO with its buffer and divide-by-8.
`timescale 1ps / 1fs

module pearl_vco_model #(
    parameter PARAMS = ""               // parameter file of one corner; +params=FILE when empty
) (
    input  real  vctrl,
    input  logic en,
    input  logic b0,
    input  logic b1,
    input  logic b2,
    output logic clk_out,
    output logic div_out
);

    localparam int POINTS = 5;

    // PARAMETERS OF THE CORNER
    real vdd;                           // V
    real vtune_point [POINTS];          // V, vdd - vctrl
    real f_ref_point [POINTS];          // GHz, band 3
    real c0_point    [POINTS];          // fF, node capacitance in band 0
    real c_bit       [3];               // fF, bank bits 0 to 2
    real t_start;                       // ns, en to the first full-swing edge

    initial read_parameters();

    task automatic read_parameters();
        string file, line, key;
        int fd, count, point;
        real a, b, c;

        file = PARAMS;
        if (file == "" && !$value$plusargs("params=%s", file))
            $fatal(1, "pearl_vco_model: no parameter file");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "pearl_vco_model: cannot open %s", file);

        point = 0;
        count = 0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            if ($sscanf(line, "%s", key) != 1)
                continue;
            if (key == "vdd")
                count += $sscanf(line, "vdd %f", vdd);
            else if (key == "t_start")
                count += $sscanf(line, "t_start %f", t_start);
            else if (key == "c_bit") begin
                if ($sscanf(line, "c_bit %f %f %f", a, b, c) != 3)
                    $fatal(1, "pearl_vco_model: bad line in %s: %s", file, line);
                c_bit[0] = a;
                c_bit[1] = b;
                c_bit[2] = c;
                count += 1;
            end
            else if (key == "point") begin
                if (point >= POINTS || $sscanf(line, "point %f %f %f", a, b, c) != 3)
                    $fatal(1, "pearl_vco_model: bad line in %s: %s", file, line);
                vtune_point[point] = a;
                f_ref_point[point] = b;
                c0_point[point] = c;
                point += 1;
            end
            else
                $fatal(1, "pearl_vco_model: unknown key in %s: %s", file, line);
        end
        $fclose(fd);

        if (count != 3 || point != POINTS)
            $fatal(1, "pearl_vco_model: %s is incomplete", file);
    endtask

    // Piecewise-linear in vtune, extended along the end segments.
    function automatic real interpolate(logic capacitance, real vtune);
        int i;
        real low, high;
        i = 0;
        while (i < POINTS - 2 && vtune > vtune_point[i + 1])
            i += 1;
        low = capacitance ? c0_point[i] : f_ref_point[i];
        high = capacitance ? c0_point[i + 1] : f_ref_point[i + 1];
        return low + (high - low) * (vtune - vtune_point[i]) / (vtune_point[i + 1] - vtune_point[i]);
    endfunction

    // TUNING LAW
    // f(b, v) = f_ref(v) * (C0(v) + C_ref) / (C0(v) + sum of b_i * C_i), band 3 being the reference
    function automatic real frequency_ghz(real control, logic [2:0] band);
        real vtune, c0, c_ref, c_band;
        vtune = vdd - control;
        c0 = interpolate(1'b1, vtune);
        c_ref = c_bit[0] + c_bit[1];
        c_band = (band[0] ? c_bit[0] : 0.0) + (band[1] ? c_bit[1] : 0.0) + (band[2] ? c_bit[2] : 0.0);
        return interpolate(1'b0, vtune) * (c0 + c_ref) / (c0 + c_band);
    endfunction

    // RING AND BUFFER
    // Each half period is taken from the control and band at its start.
    logic running;
    real  half_period_ps;
    int   enables, woken;

    initial begin
        clk_out = 1'b0;
        running = 1'b0;
        enables = 0;
        woken = 0;
    end

    // Every rise of en schedules its own start, so a short low on en restarts the delay.
    always @(posedge en) begin
        enables += 1;
        woken <= #(t_start * 1000.0) enables;
    end

    always @(woken)
        if (en && woken == enables)
            running = 1'b1;

    always @(negedge en) begin
        running = 1'b0;
        clk_out = 1'b0;
    end

    // first rising edge at t_start
    always @(posedge running) begin
        clk_out = 1'b1;
        while (running) begin
            half_period_ps = 500.0 / frequency_ghz(vctrl, {b2, b1, b0});
            #(half_period_ps);
            if (running)
                clk_out = ~clk_out;
        end
    end

    // DIVIDE BY 8
    logic [1:0] edges;

    initial begin
        div_out = 1'b0;
        edges = 2'd0;
    end

    always @(posedge clk_out) begin
        edges <= edges + 2'd1;
        if (edges == 2'd3)
            div_out <= ~div_out;
    end

endmodule
