// Unit step of the model at every trim code.
`timescale 1ns / 1ps

module step_table;

    logic lo = 1'b0;
    logic [8:0] code = 9'd256;
    logic half = 1'b0;
    logic pd_early, pd_guard;
    string path;

    phasetree_model model (.lo(lo), .code(code), .half(half), .pd_early(pd_early), .pd_guard(pd_guard));

    initial begin
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "step_table: no +parameters=FILE");
        model.load(path);
        for (int index = 0; index < 512; index++)
            $display("step %0d %.6f", index, model.delta_ps(model.level_v(index)));
        $finish;
    end

endmodule
