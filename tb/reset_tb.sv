`timescale 1ns / 1ps

// Reset from unknown inputs: every output must be known once RST_N has been low
module reset_tb;

    localparam real PERIOD = 100.0;
    localparam real VREF = 0.25;
    localparam int CLOCKS_AFTER_RELEASE = 60;

    real vdd = 1.2;
    real vss = 0.0;
    logic clk;
    logic rst_n;
    logic cancel;
    real outp;
    real outn;

    real vrefp = 0.6 + 0.5 * VREF;
    real vrefn = 0.6 - 0.5 * VREF;

    cobwave dut (.*);

    // Unknown outputs, 15 drive bits then OUTP and OUTN, each counted once
    logic [16:0] unknown_seen = '0;
    int checks = 0;
    logic checking = 1'b0;

    // A real is taken as unknown when it is NaN or infinite, so x - x is not zero.
    function automatic logic real_unknown(input real value);
        return !(value - value == 0.0);
    endfunction

    task automatic check_outputs(input string when);
        logic [16:0] unknown;
        for (int b = 0; b < 15; b++) unknown[b] = $isunknown(dut.drive[b]);
        unknown[15] = real_unknown(outp);
        unknown[16] = real_unknown(outn);
        checks++;
        for (int b = 0; b < 15; b++)
            if (unknown[b] && !unknown_seen[b])
                $display("UNKNOWN at %.1f ns (%s): drive[%0d] is %b", $realtime, when, b, dut.drive[b]);
        if (unknown[15] && !unknown_seen[15])
            $display("UNKNOWN at %.1f ns (%s): OUTP is %f", $realtime, when, outp);
        if (unknown[16] && !unknown_seen[16])
            $display("UNKNOWN at %.1f ns (%s): OUTN is %f", $realtime, when, outn);
        unknown_seen |= unknown;
    endtask

    // After every sequencer edge and at the end of every p2
    always @(posedge clk) begin
        #5;
        if (checking && clk === 1'b1 && rst_n !== 1'bx) check_outputs("after the sequencer edge");
    end

    always @(negedge clk) begin
        #(0.5 * PERIOD - 1.0);
        if (checking && clk === 1'b0 && rst_n !== 1'bx) check_outputs("end of p2");
    end

    // Watchdog
    initial begin
        #(200 * PERIOD);
        $display("UNKNOWN: the stimulus did not finish in 200 clocks");
        $display("unknown_outputs = %0d", 17);
        $finish;
    end

    // Inputs start unknown. CLK starts at 250 ns, RST_N falls at 320 ns in p1, CANCEL
    // becomes known at 470 ns while RST_N is low, and RST_N rises at 620 ns in p1.
    initial begin
        #(2.5 * PERIOD) clk = 1'b0;
        forever begin
            #(0.5 * PERIOD) clk = 1'b1;
            #(0.5 * PERIOD) clk = 1'b0;
        end
    end

    initial begin
        #(3.2 * PERIOD) rst_n = 1'b0;
        checking = 1'b1;
        #(1.5 * PERIOD) cancel = 1'b1;
        #(1.5 * PERIOD) rst_n = 1'b1;
        repeat (CLOCKS_AFTER_RELEASE) @(posedge clk);
        #(0.5 * PERIOD);
        $display("%0d checks from RST_N low to %0d clocks after its release, drive %b, OUTP-OUTN %.6f V",
                 checks, CLOCKS_AFTER_RELEASE, dut.drive, outp - outn);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
