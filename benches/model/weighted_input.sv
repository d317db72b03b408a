`timescale 1ns / 1ps

// Weighted input of the model over one tone period with CANCEL high, then low, for
// each parameter file draws/draw_NNN.txt. One line a draw: 18 values of each.
module weighted_input;

    integer draws = 1;
    string output_path = "weighted_input.txt";

    `include "harness.svh"

    // one period of the input, read just after each p2 starts
    task automatic record_period();
        repeat (18) begin
            @(negedge clk);
            #1 $fwrite(file, " %.12e", dut.vin);
        end
    endtask

    initial begin
        void'($value$plusargs("fclk_mhz=%f", fclk_mhz));
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("draws=%d", draws));
        void'($value$plusargs("out=%s", output_path));
        if ($value$plusargs("params=%s", params)) dut.load(params);
        period = 1000.0 / fclk_mhz;
        fork
            forever #(0.5 * period) clk = ~clk;
        join_none
        file = $fopen(output_path, "w");
        if (file == 0) $fatal(1, "weighted_input: cannot write %s", output_path);
        $fwrite(file, "# weighted input (fF V), 18 steps with CANCEL high, then 18 with CANCEL low\n");
        rst_n = 1'b0;

        for (int draw = 0; draw < draws; draw++) begin
            dut.load($sformatf("draws/draw_%03d.txt", draw));
            rst_n = 1'b0;
            cancel = 1'b1;
            #(period) rst_n = 1'b1;
            repeat (4) @(negedge clk);
            record_period();

            // CANCEL passes two synchronizer stages before it acts
            cancel = 1'b0;
            repeat (4) @(negedge clk);
            record_period();
            $fwrite(file, "\n");
        end
        $fclose(file);
        $finish;
    end

endmodule
