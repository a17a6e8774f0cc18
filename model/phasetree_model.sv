// Real-number model of the trim DAC, the delay stages, the phase tree and the phase detector.
`timescale 1ns / 1ps

module phasetree_model (
    input  logic       lo,         // reference edge, once per LO period
    input  logic [8:0] code,
    input  logic       half,
    output logic       pd_early,
    output logic       pd_guard
);

    localparam int POINTS_MAX = 64;
    localparam real STEP_NS = 0.02;  // time step of vctrl's settling

    // PARAMETERS
    real dac_top_v;                  // vctrl at code 0
    real dac_lsb_v;                  // fall of vctrl per code
    real dac_half_lsb;               // step of the half-LSB section, in LSB
    real dac_tau_ns;                 // vctrl's settling time constant
    real stage_v [0:POINTS_MAX-1];   // vctrl of each stage point, rising
    real stage_ps [0:POINTS_MAX-1];  // unit step after a lead driver
    real pair_ps [0:POINTS_MAX-1];   // more step after a lag driver
    int  points;
    real pd_offset_ps;               // replica late against the reference
    real pd_noise_ps;                // band about the threshold where a latch is random
    real pd_latency_ns;              // reference edge to settled latches
    real period_ns;
    int  seed;

    real vctrl;
    real slope [0:POINTS_MAX-1];

    // PARAMETER FILE
    // One "name value" pair a line, "stage V STEP PAIR" for each stage point, and # comments.
    task automatic load(input string path);
        int file, found;
        string line;
        logic [8*24-1:0] name;  // Icarus reads %s into a vector, not a string
        real value, step, pair;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        points = 0;
        dac_tau_ns = 1.0;
        pd_noise_ps = 0.0;
        pd_latency_ns = 0.0;
        pd_offset_ps = 0.0;
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            found = $sscanf(line, "%s %f %f %f", name, value, step, pair);
            if (found < 2) $fatal(1, "model: cannot read %s in %s", line, path);
            case (name)
                "dac_top_v":     dac_top_v = value;
                "dac_lsb_v":     dac_lsb_v = value;
                "dac_half_lsb":  dac_half_lsb = value;
                "dac_tau_ns":    dac_tau_ns = value;
                "pd_offset_ps":  pd_offset_ps = value;
                "pd_noise_ps":   pd_noise_ps = value;
                "pd_latency_ns": pd_latency_ns = value;
                "stage": begin
                    if (found != 4 || points == POINTS_MAX) $fatal(1, "model: bad stage point in %s", path);
                    stage_v[points] = value;
                    stage_ps[points] = step;
                    pair_ps[points] = pair;
                    points = points + 1;
                end
                default: $fatal(1, "model: unknown parameter %0s in %s", name, path);
            endcase
        end
        $fclose(file);
        if (points < 2 || dac_lsb_v <= 0.0) $fatal(1, "model: %s sets no stage curve or DAC", path);
        for (int k = 1; k < points; k++)
            if (stage_v[k] <= stage_v[k-1]) $fatal(1, "model: stage points of %s do not rise", path);
        fit_slopes();
        vctrl = target();
    endtask

    // MONOTONE CUBIC THROUGH THE STAGE POINTS
    // Fritsch and Carlson's slopes keep the interpolant as monotone as the points.
    function automatic void fit_slopes();
        real secant [0:POINTS_MAX-1];
        real h0, h1, w0, w1;
        for (int k = 0; k < points - 1; k++)
            secant[k] = (stage_ps[k+1] - stage_ps[k]) / (stage_v[k+1] - stage_v[k]);
        slope[0] = secant[0];
        slope[points-1] = secant[points-2];
        for (int k = 1; k < points - 1; k++) begin
            if (secant[k-1] * secant[k] <= 0.0) begin
                slope[k] = 0.0;
            end else begin
                h0 = stage_v[k] - stage_v[k-1];
                h1 = stage_v[k+1] - stage_v[k];
                w0 = 2.0 * h1 + h0;
                w1 = h1 + 2.0 * h0;
                slope[k] = (w0 + w1) / (w0 / secant[k-1] + w1 / secant[k]);
            end
        end
    endfunction

    function automatic real hermite(input real v, input int k);
        real h, t;
        h = stage_v[k+1] - stage_v[k];
        t = (v - stage_v[k]) / h;
        return (2.0*t*t*t - 3.0*t*t + 1.0) * stage_ps[k] + (t*t*t - 2.0*t*t + t) * h * slope[k]
             + (-2.0*t*t*t + 3.0*t*t) * stage_ps[k+1] + (t*t*t - t*t) * h * slope[k+1];
    endfunction

    // UNIT STEP AGAINST VCTRL
    // Outside the fitted points the end slopes carry on.
    function automatic real delta_ps(input real v);
        if (v <= stage_v[0]) return stage_ps[0] + slope[0] * (v - stage_v[0]);
        if (v >= stage_v[points-1]) return stage_ps[points-1] + slope[points-1] * (v - stage_v[points-1]);
        for (int k = 0; k < points - 1; k++)
            if (v < stage_v[k+1]) return hermite(v, k);
        return stage_ps[points-1];
    endfunction

    function automatic real pair_at(input real v);
        real t;
        if (v <= stage_v[0]) return pair_ps[0];
        if (v >= stage_v[points-1]) return pair_ps[points-1];
        for (int k = 0; k < points - 1; k++)
            if (v < stage_v[k+1]) begin
                t = (v - stage_v[k]) / (stage_v[k+1] - stage_v[k]);
                return pair_ps[k] + t * (pair_ps[k+1] - pair_ps[k]);
            end
        return pair_ps[points-1];
    endfunction

    // TRIM DAC
    // A higher code gives a lower vctrl and a larger step.
    function automatic real level_v(input real trim_code);
        return dac_top_v - dac_lsb_v * trim_code;
    endfunction

    function automatic real target();
        return level_v(code + (half ? dac_half_lsb : 0.0));
    endfunction

    // PHASE TREE
    // Lag-after-lag pairs on the path to leaf k = (b2 b1 b0).
    function automatic int lag_pairs(input int leaf);
        int b2, b1, b0;
        b2 = (leaf >> 2) & 1;
        b1 = (leaf >> 1) & 1;
        b0 = leaf & 1;
        return 3*b2 + b2*b1 + b1 + b1*b0;
    endfunction

    function automatic real leaf_ps(input int leaf, input real v);
        return leaf * delta_ps(v) + lag_pairs(leaf) * pair_at(v);
    endfunction

    // Rising edges of ph_p0..7 then ph_n0..7, relative to ph_p0.
    function automatic real edge_ps(input int index, input real v, input real period_ps);
        if (index < 8) return leaf_ps(index, v);
        return period_ps / 2.0 + leaf_ps(index - 8, v);
    endfunction

    // Step from edge k to edge k+1, the last one wrapping to ph_p0.
    function automatic real step_deg(input int index, input real v, input real period_ps);
        real next;
        next = (index == 15) ? period_ps : edge_ps(index + 1, v, period_ps);
        return 360.0 * (next - edge_ps(index, v, period_ps)) / period_ps;
    endfunction

    // PHASE DETECTOR
    // The replica is leaf 7 and one lag stage (a seventh lag-after-lag pair), the guard is
    // leaf 4 and one lag stage, and the reference is leaf 0's complement through a lead stage.
    function automatic real replica_ps(input real v);
        return 8.0 * delta_ps(v) + (lag_pairs(7) + 1) * pair_at(v) + pd_offset_ps;
    endfunction

    function automatic real guard_ps(input real v);
        return 5.0 * delta_ps(v) + lag_pairs(4) * pair_at(v);
    endfunction

    function automatic real wrap(input real time_ps, input real period_ps);
        real folded;
        folded = time_ps - period_ps * $floor(time_ps / period_ps);
        return folded;
    endfunction

    // Continuous code at which the replica lands on the reference.
    function automatic real ideal_code(input real period_ps);
        real low, high, middle;
        low = 0.0;
        high = 511.5;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (replica_ps(level_v(middle)) < period_ps / 2.0) low = middle;
            else high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // SETTLING OF VCTRL
    initial vctrl = 0.0;
    always #(STEP_NS) vctrl = vctrl + (target() - vctrl) * (1.0 - $exp(-STEP_NS / dac_tau_ns));

    // DECISIONS
    // Within pd_noise_ps of a threshold the latch takes either state.
    function automatic logic decide(input logic clean, input real distance_ps);
        if (distance_ps < pd_noise_ps) return $random(seed) & 1;
        return clean;
    endfunction

    always @(posedge lo) begin : detector
        real period_ps, early_at, guard_at;
        logic early, guard;
        period_ps = 1000.0 * period_ns;
        early_at = wrap(replica_ps(vctrl), period_ps);
        guard_at = wrap(guard_ps(vctrl), period_ps);
        early = decide(early_at < period_ps / 2.0, $abs(early_at - period_ps / 2.0));
        guard = decide(guard_at > period_ps / 2.0, $abs(guard_at - period_ps / 2.0));
        pd_early <= #(pd_latency_ns) early;
        pd_guard <= #(pd_latency_ns) guard;
    end

endmodule
