// Gonlock timed model

`timescale 1fs/1fs

module gonlock #(
    // Free-running output frequency a code, GHz
    parameter real F0_CODE0_GHZ = 34.3,
    parameter real F0_CODE1_GHZ = 33.2,
    parameter real F0_CODE2_GHZ = 32.1,
    parameter real F0_CODE3_GHZ = 31.0,
    parameter real F0_CODE4_GHZ = 30.0,
    parameter real F0_CODE5_GHZ = 29.1,
    parameter real F0_CODE6_GHZ = 28.2,
    parameter real F0_CODE7_GHZ = 27.4,
    // Loaded tank Q
    parameter real Q = 3.5,
    // Iinj/Iosc at 0 dBm
    parameter real ETA = 0.75,
    // Differential tank swing in lock at 0 dBm, V peak
    parameter real SWING_V = 0.8,
    // Relative shift of the window's centre under drive
    parameter real SHIFT = 0.0,
    // Each code's own loaded tank Q, Iinj/Iosc and swing, the shared ones unless set
    parameter real Q_CODE0 = Q,
    parameter real Q_CODE1 = Q,
    parameter real Q_CODE2 = Q,
    parameter real Q_CODE3 = Q,
    parameter real Q_CODE4 = Q,
    parameter real Q_CODE5 = Q,
    parameter real Q_CODE6 = Q,
    parameter real Q_CODE7 = Q,
    parameter real ETA_CODE0 = ETA,
    parameter real ETA_CODE1 = ETA,
    parameter real ETA_CODE2 = ETA,
    parameter real ETA_CODE3 = ETA,
    parameter real ETA_CODE4 = ETA,
    parameter real ETA_CODE5 = ETA,
    parameter real ETA_CODE6 = ETA,
    parameter real ETA_CODE7 = ETA,
    parameter real SWING_V_CODE0 = SWING_V,
    parameter real SWING_V_CODE1 = SWING_V,
    parameter real SWING_V_CODE2 = SWING_V,
    parameter real SWING_V_CODE3 = SWING_V,
    parameter real SWING_V_CODE4 = SWING_V,
    parameter real SWING_V_CODE5 = SWING_V,
    parameter real SWING_V_CODE6 = SWING_V,
    parameter real SWING_V_CODE7 = SWING_V
) (
    input  logic       rfin,
    input  logic       en,
    input  logic [2:0] code,
    input  logic       quad,
    output logic       outp,
    output logic       outn,
    output logic       outi,
    output logic       outq
);

    // Constants
    localparam real PI = 3.14159265358979323846;
    localparam real FS_PER_NS = 1.0e6;

    // Free-running frequency f0 of a code
    // An unknown code runs at the middle code.
    function automatic real f0_ghz(input logic [2:0] c);
        case (c)
            3'd0: return F0_CODE0_GHZ;
            3'd1: return F0_CODE1_GHZ;
            3'd2: return F0_CODE2_GHZ;
            3'd3: return F0_CODE3_GHZ;
            3'd4: return F0_CODE4_GHZ;
            3'd5: return F0_CODE5_GHZ;
            3'd6: return F0_CODE6_GHZ;
            3'd7: return F0_CODE7_GHZ;
            default: return F0_CODE3_GHZ;
        endcase
    endfunction

    // Loaded tank Q of a code
    function automatic real q_of(input logic [2:0] c);
        case (c)
            3'd0: return Q_CODE0;
            3'd1: return Q_CODE1;
            3'd2: return Q_CODE2;
            3'd3: return Q_CODE3;
            3'd4: return Q_CODE4;
            3'd5: return Q_CODE5;
            3'd6: return Q_CODE6;
            3'd7: return Q_CODE7;
            default: return Q_CODE3;
        endcase
    endfunction

    // Iinj/Iosc of a code
    function automatic real eta_of(input logic [2:0] c);
        case (c)
            3'd0: return ETA_CODE0;
            3'd1: return ETA_CODE1;
            3'd2: return ETA_CODE2;
            3'd3: return ETA_CODE3;
            3'd4: return ETA_CODE4;
            3'd5: return ETA_CODE5;
            3'd6: return ETA_CODE6;
            3'd7: return ETA_CODE7;
            default: return ETA_CODE3;
        endcase
    endfunction

    // Tank swing of a code in lock, V peak
    function automatic real swing_v_of(input logic [2:0] c);
        case (c)
            3'd0: return SWING_V_CODE0;
            3'd1: return SWING_V_CODE1;
            3'd2: return SWING_V_CODE2;
            3'd3: return SWING_V_CODE3;
            3'd4: return SWING_V_CODE4;
            3'd5: return SWING_V_CODE5;
            3'd6: return SWING_V_CODE6;
            3'd7: return SWING_V_CODE7;
            default: return SWING_V_CODE3;
        endcase
    endfunction

    // Centre fc = f0 (1 + SHIFT)
    function automatic real centre_ghz(input real f0);
        return f0 * (1.0 + SHIFT);
    endfunction

    // Conversion against the tank swing, k = 0.23 + 0.73 swing / 1 V
    // The transistors lock over less than (2/pi) ETA/Q, and less still at a small tank
    // swing. The line is fitted to the extracted core's edges at code 3 at the four
    // sign-off corners (swing 0.58 to 0.86 V, k 0.63 to 0.84), to within 0.04.
    function automatic real conversion(input real swing_v);
        return 0.23 + 0.73 * swing_v;
    endfunction

    // Relative input lock width of a code, w = k (2/pi) ETA / Q with the code's own figures
    function automatic real lock_width(input logic [2:0] c);
        return conversion(swing_v_of(c)) * (2.0 / PI) * eta_of(c) / q_of(c);
    endfunction

    // One-sided output lock range dL = fc w / 2
    function automatic real lock_range_ghz(input real fc, input logic [2:0] c);
        return fc * lock_width(c) / 2.0;
    endfunction

    // Detuning d = fc - fin/2
    function automatic real detuning_ghz(input real fc, input real fin);
        return fc - fin / 2.0;
    endfunction

    // Lock test |d| <= dL
    function automatic logic locks(input real d, input real dl);
        return (d < 0.0 ? -d : d) <= dl;
    endfunction

    // Pulled frequency fin/2 + sign(d) sqrt(d^2 - dL^2)
    function automatic real pulled_ghz(input real fin, input real d, input real dl);
        return fin / 2.0 + (d < 0.0 ? -1.0 : 1.0) * $sqrt(d * d - dl * dl);
    endfunction

    // Half period at a frequency, fs
    function automatic real half_fs(input real f);
        return FS_PER_NS / (2.0 * f);
    endfunction

    // Judge an input period at a code: lock, and the half period to run at
    task automatic judge(input real period, input logic [2:0] c, output logic lock, output real half);
        real fin, fc, dl, d;
        fin = FS_PER_NS / period;
        fc = centre_ghz(f0_ghz(c));
        dl = lock_range_ghz(fc, c);
        d = detuning_ghz(fc, fin);
        lock = locks(d, dl);
        half = lock ? half_fs(fin / 2.0) : half_fs(pulled_ghz(fin, d, dl));
    endtask

    // Input side state
    // Times are in fs, held as reals so that they never overflow.
    real  t_last = 0.0;         // last rfin rise
    real  t_in = -1.0;          // last input period, -1 before two rises
    int   n_edges = 0;          // rises counted, up to 2
    logic [2:0] code_in = 3'd0; // code of the last judgement
    logic locked = 1'b0;        // fin inside the window
    real  half_pull = 0.0;      // half period outside the window
    int   judged = 0;           // judgements made
    logic lock_q = 1'b0;        // phase toggled by rfin
    real  t_lock_toggle = 0.0;

    // Free-running side state
    logic free_q = 1'b0;        // phase toggled by the oscillator
    real  t_free_toggle = 0.0;
    logic free_run = 1'b0;      // the oscillator toggles the phase, not the input
    real  quarter = 0.0;        // quarter of the output period, pulled, at f0 or at fin/2, fs

    // Enable state
    logic start_q = 1'b0;       // phase taken as en rises, so that outp starts low
    logic en_q = 1'b0;          // en high and known
    logic quad_q = 1'b0;        // en and quad high and known

    // Quadrature side state
    // Each holds outi's level under a count of its changes, which tells whether two copies
    // hold the same change. The count wraps harmlessly, as only equality is asked of it.
    logic [32:0] i_now = '0;    // outi now
    logic [32:0] i_fall = '0;   // outi as rfin last fell
    logic [32:0] i_late = '0;   // outi a quarter period ago
    logic use_late = 1'b0;      // outq shows the late copy, else the one from the fall

    // Outputs
    // Each phase has one writer, and any one of them toggles the output.
    wire phase = lock_q ^ free_q ^ start_q;
    assign outp = en_q && phase;
    assign outn = en_q && !phase;

    // Quadrature outputs
    // outi follows outp. outq copies outi on rfin's falls while the input toggles the
    // phase, and a quarter period late while the oscillator does. It copies outi rather
    // than the phase, so that it starts low after en rises and first rises after outi.
    assign outi = quad_q && phase;
    assign outq = quad_q && (use_late ? i_late[0] : i_fall[0]);

    // Check the parameters
    initial begin
        for (int c = 0; c < 8; c++) begin
            if (!(f0_ghz(c[2:0]) > 0.0)) $fatal(1, "gonlock: F0_CODE%0d_GHZ must be positive", c);
        end
        if (!(Q > 0.0)) $fatal(1, "gonlock: Q must be positive");
        if (!(ETA >= 0.0)) $fatal(1, "gonlock: ETA must not be negative");
        if (!(SWING_V > 0.0)) $fatal(1, "gonlock: SWING_V must be positive");
        for (int c = 0; c < 8; c++) begin
            if (!(q_of(c[2:0]) > 0.0)) $fatal(1, "gonlock: Q_CODE%0d must be positive", c);
            if (!(eta_of(c[2:0]) >= 0.0)) $fatal(1, "gonlock: ETA_CODE%0d must not be negative", c);
            if (!(swing_v_of(c[2:0]) > 0.0)) $fatal(1, "gonlock: SWING_V_CODE%0d must be positive", c);
        end
        if (!(SHIFT > -1.0)) $fatal(1, "gonlock: SHIFT must be above -1");
    end

    // Start from outp low as en rises
    // The outputs open after the phase has settled, in the same time step. quad is a
    // strap that changes only while en is low, so it is taken with en.
    always begin
        if (en === 1'b1) start_q = lock_q ^ free_q;
        en_q <= en === 1'b1;
        quad_q <= en === 1'b1 && quad === 1'b1;
        @(en);
    end

    // Input side
    // A steady input only compares its period and code, so that a long sweep stays cheap.
    real  t_edge = 0.0;         // time of the rise in hand
    always @(posedge rfin) begin
        t_edge = $realtime;
        if (t_edge - t_last == t_in && code === code_in) begin
            // Keep the judgement of a steady input
            t_last = t_edge;

            // Toggle on the input edge in lock
            if (locked) begin
                lock_q <= !lock_q;
                t_lock_toggle = t_edge;
            end
        end else if (rfin === 1'b1) begin
            // Judge only a rise to 1, not one into X or Z
            if (n_edges == 2 && t_edge - t_last <= 2.0 * t_in) begin
                // Judge a new period or code
                t_in = t_edge - t_last;
                code_in = code;
                judge(t_in, code_in, locked, half_pull);
            end else if (n_edges == 1) begin
                // Judge the first period
                t_in = t_edge - t_last;
                code_in = code;
                judge(t_in, code_in, locked, half_pull);
                n_edges = 2;
            end else begin
                // Count again from this rise, the first or one after two missing periods
                t_in = -1.0;
                n_edges = 1;
                locked = 1'b0;
            end
            t_last = t_edge;
            judged = judged + 1;

            // Toggle on the input edge in lock
            if (locked) begin
                lock_q <= !lock_q;
                t_lock_toggle = t_edge;
            end
        end
    end

    // Free-running side
    // It runs outside the window and without input, and leaves the lock to the input side.
    initial begin : free_side
        real now, half, target, limit;
        int seen;
        logic [2:0] code_seen;
        logic live;
        forever begin
            now = $realtime;
            live = n_edges == 2 && now - t_last <= 2.0 * t_in;

            if (live && locked) begin
                // Look again once the input would count as stopped
                quarter = half_pull / 2.0;
                free_run = 1'b0;
                #(t_last + 2.0 * t_in + 1.0 - now);
            end else begin
                // Take the pulled frequency while the input is live, f0 otherwise
                half = live ? half_pull : half_fs(f0_ghz(code));
                limit = 2.0 * t_in;
                quarter = half / 2.0;
                free_run = 1'b1;
                seen = judged;
                code_seen = code;

                // Start from the last toggle, at once when late
                target = (t_lock_toggle > t_free_toggle ? t_lock_toggle : t_free_toggle) + half;
                if (target - now < 0.5) begin
                    free_q = !free_q;
                    target = (target < now ? now : target) + half;
                end

                // Toggle each half period until the input stops or changes, or the code changes
                forever begin
                    #(target - $realtime);
                    if (judged != seen || (live ? target - t_last > limit : code !== code_seen)) break;
                    free_q = !free_q;
                    target = target + half;
                end
                t_free_toggle = target - half;
            end
        end
    end

    // Quadrature side
    // In lock outi toggles on rfin's rises, so its copy on the falls lags it by half an
    // input period, a quarter of the output's. The late copy lags it by a quarter of the
    // output period, pulled or free-running, and follows outi in lock too.
    // Each late copy waits in its own process, so that every change of outi arrives even
    // when outi changes again within the wait. An intra-assignment delay would not do it
    // in Verilator, which dropped changes that came within the wait. A wait that rounds to
    // no time is skipped, as Verilator refuses #0 under --no-sched-zero-delay.
    task automatic copy_late(input logic [32:0] seen, input real wait_fs);
        if (wait_fs >= 0.5) #(wait_fs);
        i_late = seen;
    endtask

    always @(outi) begin
        i_now = {i_now[32:1] + 32'd1, outi};
        fork
            copy_late(i_now, quarter);
        join_none
    end
    always @(negedge rfin) begin
        if (rfin === 1'b0) i_fall <= i_now;
    end

    // Pass from one copy to the other only when both hold the same change of outi, so
    // that outq neither skips nor repeats one. Where rfin is high for more than half its
    // period, the late copy can hold the locking rise's change before the fall's copy does.
    always_latch begin
        if (i_fall == i_late) use_late = free_run;
    end

endmodule
