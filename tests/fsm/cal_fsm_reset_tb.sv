// Reset of cal_fsm with every other input unknown.
`timescale 1ns / 1ps

module cal_fsm_reset_tb;

    localparam real PERIOD_NS = 8.33;        // cal_clk at 960 MHz / 8
    localparam int  RESET_PERIODS = 3;

    logic       cal_clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       pd_early = 1'bx;
    logic       pd_guard = 1'bx;
    logic [8:0] code;
    logic       half, cal_done;

    cal_fsm dut (.cal_clk, .rst_n, .pd_early, .pd_guard, .code, .half, .cal_done);

    int unknowns = 0;
    int samples = 0;

    task automatic count_unknowns();
        logic [10:0] outputs;
        outputs = {code, half, cal_done};
        samples++;
        foreach (outputs[k])
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknowns++;
    endtask

    initial begin
        #5 rst_n = 1'b0;
        #1 count_unknowns();

        // Clock unknown, then edges out of x
        repeat (RESET_PERIODS) begin
            #(PERIOD_NS / 2.0) cal_clk = 1'b1;
            #1 count_unknowns();
            #(PERIOD_NS / 2.0 - 1.0) cal_clk = 1'bx;
            #1 count_unknowns();
            #(PERIOD_NS / 2.0 - 1.0) cal_clk = 1'b0;
            #1 count_unknowns();
            #(PERIOD_NS / 2.0 - 1.0) cal_clk = 1'bx;
            #1 count_unknowns();
        end

        // Clock running on unknown data
        cal_clk = 1'b0;
        repeat (2 * RESET_PERIODS) begin
            #(PERIOD_NS / 2.0) cal_clk = ~cal_clk;
            #1 count_unknowns();
        end

        // Unknown rst_n returning low
        rst_n = 1'bx;
        #(PERIOD_NS / 2.0) cal_clk = ~cal_clk;
        #1 rst_n = 1'b0;
        #1 count_unknowns();

        if (samples == 0) $fatal(1, "reset test took no samples");
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
