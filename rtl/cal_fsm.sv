// Successive-approximation search of the trim code against the phase detector.
`timescale 1ns / 1ps

module cal_fsm (
    input  logic       cal_clk,
    input  logic       rst_n,
    input  logic       pd_early,
    input  logic       pd_guard,
    output logic [8:0] code,
    output logic       half,
    output logic       cal_done
);

    logic [1:0] sync;
    logic [8:0] trial;   // one-hot bit under test
    logic [1:0] wait_count;
    logic       keep;

    // RESET SYNCHRONISER
    always_ff @(posedge cal_clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    // A guard hit means too large, whatever pd_early reads, because the detector wraps at 1.5 periods.
    assign keep = pd_early & ~pd_guard;

    // SEARCH
    // Bits 7 and 6 wait three periods, not two, so the settling residue of their large steps cannot reject a good trial.
    always_ff @(posedge cal_clk or negedge rst_n)
        if (!rst_n) begin
            code       <= 9'h100;
            trial      <= 9'h100;
            wait_count <= 2'd2;
            half       <= 1'b0;
            cal_done   <= 1'b0;
        end else if (sync[1] && !cal_done) begin
            if (wait_count != 2'd0) begin
                wait_count <= wait_count - 2'd1;
            end else begin
                code       <= (keep ? code : code & ~trial) | (trial >> 1);
                trial      <= trial >> 1;
                wait_count <= (trial[8] || trial[7]) ? 2'd2 : 2'd1;
                if (trial[0]) begin
                    half     <= 1'b1;
                    cal_done <= 1'b1;
                end
            end
        end

endmodule
