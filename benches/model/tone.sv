`timescale 1ns / 1ps

// Tone record of the model, sampled as the generator bench samples the transistors:
// OUTP-OUTN 1 ns before CLK rises, at the end of p2, once a clock.
module tone;

    real preset_v1 = 0.0;
    real preset_vo = 0.0;
    integer first = 8;
    integer count = 36;
    integer use_preset = 0;
    string output_path = "samples.txt";

    `include "harness.svh"

    initial begin
        void'($value$plusargs("fclk_mhz=%f", fclk_mhz));
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("out=%s", output_path));
        if ($value$plusargs("preset_v1=%f", preset_v1) && $value$plusargs("preset_vo=%f", preset_vo))
            use_preset = 1;
        if ($value$plusargs("params=%s", params)) dut.load(params);
        period = 1000.0 / fclk_mhz;
        file = $fopen(output_path, "w");
        if (file == 0) $fatal(1, "tone: cannot write %s", output_path);
        $fwrite(file, "# OUTP-OUTN at the end of p2, one sample a clock\n");

        fork
            // CLK is low (p2) for the first half clock and rises at (c + 1/2) T.
            begin
                #(0.5 * period);
                forever begin
                    clk = 1'b1;
                    #(0.5 * period);
                    clk = 1'b0;
                    #(0.5 * period);
                end
            end

            // Reset is low from time zero, which the sequencer sees as a falling edge, and
            // is released at 1 ns. The preset then stands for the bench's initial condition.
            begin
                rst_n = 1'b0;
                #1 rst_n = 1'b1;
                #1 if (use_preset) dut.preset(preset_v1, preset_vo);
            end

            begin
                #((first + 0.5) * period - 1.0);
                repeat (count) begin
                    $fwrite(file, "%.12e\n", outp - outn);
                    #(period);
                end
                $fclose(file);
                $finish;
            end
        join_none
    end

endmodule
