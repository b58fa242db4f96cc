// Gonlock lock edge finder

`timescale 1fs/1fs

module gonlock_edges;

    // Model figures
    parameter real F0_GHZ = 31.0;
    parameter real Q = 3.5;
    parameter real ETA = 0.75;
    parameter real SWING_V = 0.8;
    parameter real SHIFT = 0.0;

    // Sweep of the input frequency
    parameter real LOW_GHZ = 54.0;
    parameter real HIGH_GHZ = 70.0;
    parameter real STEP_GHZ = 0.01;

    // Input periods a point, and those skipped before measuring
    localparam int PERIODS = 200;
    localparam int SKIP = 50;

    // Lock tolerance on fin/2
    localparam real TOL = 1.0e-6;

    // Most points a sweep may hold
    localparam int N_MAX = 100000;

    logic rfin = 1'b0;
    logic en = 1'b0;
    logic [2:0] code = 3'd3;
    wire outp, outn;

    gonlock #(
        .F0_CODE3_GHZ(F0_GHZ), .Q(Q), .ETA(ETA), .SWING_V(SWING_V), .SHIFT(SHIFT)
    ) dut (
        .rfin(rfin), .en(en), .code(code), .outp(outp), .outn(outn)
    );

    // Count outp's rising edges, and time the last one
    int  n_rise = 0;
    real t_rise = 0.0;
    always @(posedge outp) begin
        n_rise = n_rise + 1;
        t_rise = $realtime;
    end

    // Sweep
    initial begin : sweep
        int n, n_locked, first, last, i0;
        int n_a;
        time p, high, low;
        real t_a, fin, f_out, centre;
        real fins[];
        bit locks[];

        // Check the sweep
        if (!(STEP_GHZ > 0.0) || !(HIGH_GHZ > LOW_GHZ) || !(LOW_GHZ > 0.0))
            $fatal(1, "gonlock_edges: need 0 < LOW_GHZ < HIGH_GHZ and STEP_GHZ > 0");
        n = int'($floor((HIGH_GHZ - LOW_GHZ) / STEP_GHZ + 1.0e-6)) + 1;
        if (n > N_MAX) $fatal(1, "gonlock_edges: %0d points, more than %0d", n, N_MAX);
        fins = new[n];
        locks = new[n];
        centre = 2.0 * F0_GHZ * (1.0 + SHIFT);
        en = 1'b1;

        n_locked = 0;
        for (int i = 0; i < n; i++) begin
            // Take a whole fs period, 50 % high
            p = time'(1.0e6 / (LOW_GHZ + i * STEP_GHZ));
            high = p / 2;
            low = p - high;
            fin = 1.0e6 / real'(p);
            fins[i] = fin;

            // Drive the skipped periods
            repeat (SKIP) begin
                rfin = 1'b1;
                #(high);
                rfin = 1'b0;
                #(low);
            end

            // Drive the rest, counting output rises from the last one before it
            n_a = n_rise;
            t_a = t_rise;
            repeat (PERIODS - SKIP) begin
                rfin = 1'b1;
                #(high);
                rfin = 1'b0;
                #(low);
            end

            // Take the mean output frequency and judge lock against fin/2
            f_out = (n_rise - n_a > 0) ? 1.0e6 * real'(n_rise - n_a) / (t_rise - t_a) : 0.0;
            locks[i] = (f_out - fin / 2.0 <= TOL * fin / 2.0) && (fin / 2.0 - f_out <= TOL * fin / 2.0);
            if (locks[i]) n_locked = n_locked + 1;
            $display("fin_ghz %.6f out_ghz %.6f locked %0d", fin, f_out, locks[i]);
        end
        if (n_locked == 0) $fatal(1, "gonlock_edges: no fin locks");

        // Find the locked run that holds 2 fc, within half a step
        first = -1;
        last = -1;
        i0 = -1;
        for (int i = 0; i < n; i++) begin
            if (locks[i] && i0 < 0) i0 = i;
            if (locks[i] && (i == n - 1 || !locks[i + 1])) begin
                if (fins[i0] - STEP_GHZ / 2.0 <= centre && centre <= fins[i] + STEP_GHZ / 2.0) begin
                    first = i0;
                    last = i;
                end
                i0 = -1;
            end
        end
        if (first < 0)
            $fatal(1, "gonlock_edges: no locked run holds 2 fc = %.6f GHz, swept from %.6f to %.6f GHz",
                   centre, fins[0], fins[n - 1]);

        // Report the edges, which must lie inside the sweep
        $display("lower_ghz = %.6f", fins[first]);
        $display("upper_ghz = %.6f", fins[last]);
        if (first == 0)
            $fatal(1, "gonlock_edges: the locked run reaches LOW_GHZ, so the lower edge is outside the sweep");
        if (last == n - 1)
            $fatal(1, "gonlock_edges: the locked run reaches HIGH_GHZ, so the upper edge is outside the sweep");
        $finish;
    end

endmodule
