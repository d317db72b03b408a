`timescale 1ns / 1ps

// Self-checking bench of the sequencer and the ideal charge equations in the generator model
module logic_tb;

    localparam real PERIOD = 100.0;
    localparam real VREF = 0.25;
    localparam real PI = 3.141592653589793;

    // Biquad capacitors in units, from the datasheet's table
    localparam real CAP_A = 117.0;
    localparam real CAP_B = 83.0;
    localparam real CAP_C = 27.0;
    localparam real CAP_D = 305.0;
    localparam real CAP_F = 6.0;
    localparam real UNIT_FF = 13.98;

    // Output limits
    localparam real TOLERANCE = 1e-9;
    localparam real SIGN_FLOOR = 1e-3;
    localparam real PEAK = 0.5018 / 2.0;
    localparam real PEAK_SHARE = 0.01;
    localparam int SETTLE_CLOCKS = 300;
    localparam int WINDOW_CLOCKS = 5 * 18;

    real vdd = 1.2;
    real vss = 0.0;
    logic clk = 1'b0;
    logic rst_n;
    logic cancel = 1'b1;
    real outp;
    real outn;

    real vrefp = 0.6 + 0.5 * VREF;
    real vrefn = 0.6 - 0.5 * VREF;

    cobwave dut (.*);

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %.1f ns: %s", $realtime, message);
    endtask

    // Step table from the sine
    // Each step takes the weight whose units (3, 6, 8, 9) come nearest to 9 |sin(q 20 deg)|,
    // none below 1.5 units, and the sign of the sine.
    real weight_units [1:4] = '{3.0, 6.0, 8.0, 9.0};
    logic [4:0] step_table [0:17];

    initial begin
        real sine;
        real target;
        int best;
        for (int q = 0; q < 18; q++) begin
            sine = $sin(q * 20.0 * PI / 180.0);
            target = 9.0 * ((sine < 0.0) ? -sine : sine);
            best = 0;
            for (int w = 1; w <= 4; w++)
                if (target >= 1.5 && (best == 0 || distance(weight_units[w], target)
                                                   < distance(weight_units[best], target)))
                    best = w;
            step_table[q] = (best == 0) ? 5'b00000 : {sine < -1e-6, 4'(1 << (best - 1))};
        end
    end

    function automatic real distance(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic logic [4:0] set_state(input int q, input logic enable);
        return enable ? step_table[q % 18] : 5'b00000;
    endfunction

    function automatic real signed_units(input logic [14:0] state);
        real total;
        total = 0.0;
        for (int s = 0; s < 3; s++)
            for (int w = 1; w <= 4; w++)
                if (state[5 * s + w - 1]) total += (state[5 * s + 4] ? -1.0 : 1.0) * weight_units[w];
        return total;
    endfunction

    function automatic string set_text(input logic [4:0] set);
        if (set === 5'b00000) return "none";
        if ($countones(set[3:0]) != 1 || $isunknown(set)) return $sformatf("%b", set);
        for (int w = 1; w <= 4; w++)
            if (set[w - 1]) return $sformatf("%sw%0d", set[4] ? "-" : "+", w);
        return "?";
    endfunction

    function automatic string drive_text(input logic [14:0] state);
        return $sformatf("C %s, A %s, B %s", set_text(state[4:0]), set_text(state[9:5]),
                         set_text(state[14:10]));
    endfunction

    // Reference state
    // The run and CANCEL histories stand for the two synchronizer stages: a step is
    // played on the third edge after RST_N rises, and A and B follow CANCEL as it was
    // two edges earlier.
    int edges = 0;
    int run_history = 0;
    logic [1:0] cancel_history = 2'b00;
    int step = 0;
    int played = 0;
    int clocks_since_release = 0;
    logic [14:0] drive_expected = '0;
    real ref_v1 = 0.0;
    real ref_vo = 0.0;
    realtime last_rise = 0;

    always @(negedge rst_n) begin
        run_history = 0;
        cancel_history = 2'b00;
        step = 0;
        played = 0;
        drive_expected = '0;
        ref_v1 = 0.0;
        ref_vo = 0.0;
    end

    always @(posedge rst_n) clocks_since_release = 0;

    // End of p2: sequencer edge, then integrator 2 in p1
    always @(posedge clk) begin
        last_rise = $realtime;
        edges++;
        if (rst_n === 1'b1) begin
            clocks_since_release++;
            if (run_history < 2) begin
                run_history++;
            end else begin
                step = (step + 1) % 18;
                played++;
                drive_expected = {set_state(step + 16, cancel_history[1]),
                                  set_state(step + 2, cancel_history[1]),
                                  set_state(step, 1'b1)};
            end
            cancel_history = {cancel_history[0], cancel};
            ref_vo = (CAP_B * ref_vo + CAP_C * ref_v1) / (CAP_B + CAP_F);
        end
    end

    // End of p1: integrator 1 in p2
    always @(negedge clk) begin
        if (rst_n === 1'b1)
            ref_v1 = ref_v1 + (-CAP_A * ref_vo + signed_units(drive_expected) * VREF) / CAP_D;
    end

    // Selects and signs 5 ns after each sequencer edge
    logic [14:0] drive_before = '0;
    int drive_checks = 0;

    always @(posedge clk) begin
        #5;
        drive_checks++;
        if (dut.drive !== drive_expected)
            fail($sformatf("edge %0d, step %0d: drive %s, expected %s", edges, step,
                           drive_text(dut.drive), drive_text(drive_expected)));
        for (int s = 0; s < 3; s++)
            if (|drive_before[5 * s +: 4] && |dut.drive[5 * s +: 4]
                && drive_before[5 * s + 4] !== dut.drive[5 * s + 4])
                fail($sformatf("edge %0d: sign of set %s changed while selected (%s to %s)", edges,
                               (s == 0) ? "C" : (s == 1) ? "A" : "B",
                               set_text(drive_before[5 * s +: 5]), set_text(dut.drive[5 * s +: 5])));
        drive_before = dut.drive;
    end

    // Glitches
    // Every output is a flip-flop on the sequencer edge, so a change at any other time
    // is an error, except the clear when RST_N falls.
    always @(dut.drive) begin
        if ($realtime != last_rise && !(rst_n === 1'b0 && dut.drive === '0))
            fail($sformatf("drive changed to %s between sequencer edges (edge %0d)",
                           drive_text(dut.drive), edges));
    end

    // Weighted input of each p2
    always @(negedge clk) begin
        real expected;
        #1;
        expected = signed_units(drive_expected) * UNIT_FF * VREF;
        if (rst_n === 1'b1 && distance(dut.vin, expected) > TOLERANCE)
            fail($sformatf("edge %0d: input charge %.6f fF V, expected %.6f", edges, dut.vin, expected));
    end

    // Output 1 ns before CLK rises
    logic measuring = 1'b0;
    int output_checks = 0;
    real peak = 0.0;
    int window_samples = 0;

    always @(negedge clk) begin
        real difference;
        #(0.5 * PERIOD - 1.0);
        difference = outp - outn;
        if (rst_n === 1'b1) begin
            output_checks++;
            if (difference != difference || distance(difference, ref_vo) > TOLERANCE)
                fail($sformatf("clock %0d after release: OUTP-OUTN %.12f V, reference %.12f V",
                               clocks_since_release, difference, ref_vo));
            if ((ref_vo > SIGN_FLOOR && !(difference > 0.0))
                || (ref_vo < -SIGN_FLOOR && !(difference < 0.0)))
                fail($sformatf("clock %0d after release: OUTP-OUTN %.6f V has the wrong sign",
                               clocks_since_release, difference));
            if (measuring && clocks_since_release > SETTLE_CLOCKS) begin
                peak = (distance(difference, 0.0) > peak) ? distance(difference, 0.0) : peak;
                window_samples++;
            end
        end
    end

    // Stimulus helpers
    task automatic wait_step(input int q);
        do begin
            @(posedge clk);
            #1;
        end while (step != q || played == 0);
    endtask

    // CANCEL changes into_clock ns after the edge that plays before_step. Sets A and B
    // must show the new state on the third edge and not before.
    task automatic change_cancel(input logic value, input int before_step, input real into_clock);
        int latency;
        wait_step(before_step);
        #(into_clock - 1.0);
        cancel = value;
        latency = 0;
        do begin
            @(posedge clk);
            #5;
            latency++;
        end while ((|dut.drive[14:5]) !== value && latency < 8);
        if (latency != 3)
            fail($sformatf("CANCEL %s after step %0d showed on edge %0d after the change, expected 3",
                           value ? "rise" : "fall", before_step, latency));
        else
            $display("CANCEL %s after step %0d shows on edge 3", value ? "rise" : "fall", before_step);
    endtask

    // RST_N goes low into_clock ns after the edge that plays at_step, for width ns.
    // The outputs must clear at once and step 1 must come on the third edge.
    task automatic reset_pulse(input int at_step, input real into_clock, input real width);
        int latency;
        wait_step(at_step);
        #(into_clock - 1.0);
        rst_n = 1'b0;
        #1;
        if (dut.drive !== '0)
            fail($sformatf("drive %s with RST_N low", drive_text(dut.drive)));
        if (outp - outn != 0.0 || dut.v1 != 0.0 || dut.vo != 0.0)
            fail($sformatf("integrators not cleared with RST_N low (V1 %.6f V, Vo %.6f V, OUTP-OUTN %.6f V)",
                           dut.v1, dut.vo, outp - outn));
        #(width - 1.0);
        rst_n = 1'b1;
        latency = 0;
        do begin
            @(posedge clk);
            #5;
            latency++;
        end while (dut.drive[4:0] === 5'b00000 && latency < 8);
        if (latency != 3 || dut.drive[4:0] !== step_table[1])
            fail($sformatf("after a reset at step %0d, set C plays %s on edge %0d, expected %s on edge 3",
                           at_step, set_text(dut.drive[4:0]), latency, set_text(step_table[1])));
        else
            $display("reset at step %0d: step 1 on edge 3 after release", at_step);
    endtask

    // Clock: CLK low (p2) first, rising at (c + 1/2) T
    initial begin
        #(0.5 * PERIOD);
        forever begin
            clk = 1'b1;
            #(0.5 * PERIOD);
            clk = 1'b0;
            #(0.5 * PERIOD);
        end
    end

    // Watchdog
    initial begin
        #(3000 * PERIOD);
        fail("the stimulus did not finish in 3000 clocks");
        $display("failures = %0d", failures);
        $finish;
    end

    // Stimulus
    // RST_N goes from unknown to low at 1 ns, after every process waits on it, and rises
    // in p2 of the second clock.
    initial begin
        #1 rst_n = 1'b0;
        #(1.2 * PERIOD - 1.0) rst_n = 1'b1;

        // settled tone with CANCEL high
        measuring = 1'b1;
        repeat (SETTLE_CLOCKS + WINDOW_CLOCKS + 2) @(posedge clk);
        measuring = 1'b0;
        if (window_samples < WINDOW_CLOCKS || distance(peak, PEAK) > PEAK_SHARE * PEAK)
            fail($sformatf("settled peak of OUTP-OUTN %.6f V over %0d clocks, expected %.6f V within 1 percent",
                           peak, window_samples, PEAK));
        else
            $display("settled peak of OUTP-OUTN %.6f V over %0d clocks (%.6f Vpp), ideal %.4f Vpp",
                     peak, window_samples, 2.0 * peak, 2.0 * PEAK);

        // CANCEL in mid-tone, in p1 and in p2, with negative and positive signs selected
        change_cancel(1'b0, 11, 20.0);
        repeat (20) @(posedge clk);
        change_cancel(1'b1, 5, 70.0);
        repeat (20) @(posedge clk);
        change_cancel(1'b0, 16, 80.0);
        repeat (20) @(posedge clk);
        change_cancel(1'b1, 10, 30.0);
        repeat (20) @(posedge clk);

        // RST_N in mid-tone, across the end of p1 and across a sequencer edge
        reset_pulse(7, 20.0, 40.0);
        repeat (60) @(posedge clk);
        reset_pulse(13, 80.0, 40.0);
        repeat (60) @(posedge clk);

        #(0.5 * PERIOD);
        $display("%0d sequencer edges and %0d output samples checked", drive_checks, output_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
