`timescale 1ns / 1ps

// Real-number model of the generator, with the ports of the transistor top level. The
// RTL sequencer picks the weights, and every clock applies the biquad's charge
// equations: integrator 1 takes the weights' and A's charge in p2, integrator 2 takes
// C's charge in p1. Each OTA leaves its input at G(vout) = offset + vout/A0 + k2 vout^2
// + k3 vout^3 instead of zero, and settles as its step responses in its own load did,
// so C samples integrator 1 short of its final value when p2 is short.
module cobwave (
    input  real  vdd,
    input  real  vss,
    input  logic clk,
    input  logic rst_n,
    input  logic cancel,
    input  real  vrefp,
    input  real  vrefn,
    output real  outp,
    output real  outn
);

    localparam real UNIT_FF = 13.98;

    // Weight pairs, index 4*set + weight - 1 with sets C, A, B, as charge per volt of
    // reference step into each virtual ground (fF)
    // Defaults are declaration initializers, so that a parameter file loaded at time zero
    // is never overwritten by them, whatever order the simulator runs initial blocks in.
    real weight_p [0:11] = '{3 * UNIT_FF, 6 * UNIT_FF, 8 * UNIT_FF, 9 * UNIT_FF,
                             3 * UNIT_FF, 6 * UNIT_FF, 8 * UNIT_FF, 9 * UNIT_FF,
                             3 * UNIT_FF, 6 * UNIT_FF, 8 * UNIT_FF, 9 * UNIT_FF};
    real weight_n [0:11] = '{3 * UNIT_FF, 6 * UNIT_FF, 8 * UNIT_FF, 9 * UNIT_FF,
                             3 * UNIT_FF, 6 * UNIT_FF, 8 * UNIT_FF, 9 * UNIT_FF,
                             3 * UNIT_FF, 6 * UNIT_FF, 8 * UNIT_FF, 9 * UNIT_FF};

    // Biquad capacitors (fF)
    real cap_a = 117 * UNIT_FF;
    real cap_b = 83 * UNIT_FF;
    real cap_c = 27 * UNIT_FF;
    real cap_d = 305 * UNIT_FF;
    real cap_f = 6 * UNIT_FF;

    // OTA input against output (V), the same amplifier in both integrators
    real ota_offset = 0.0;
    real ota_inverse_gain = 0.0;
    real ota_k2 = 0.0;
    real ota_k3 = 0.0;

    // Settling of each integrator in its own load, from two step responses: the missing
    // part of a step decays as kick exp(-t / tau) after the step's own slewing and
    // overshoot, with kick and tau taken between the small and the large step by the
    // step's size. The transfer lasts the phase's half clock less its loss (ns), which
    // comes from the clock generator's delays.
    real tau1_small_ns = 0.0;
    real kick1_small = 0.0;
    real step1_small = 0.0;
    real tau1_large_ns = 0.0;
    real kick1_large = 0.0;
    real step1_large = 0.0;
    real loss1_ns = 0.0;
    real tau2_small_ns = 0.0;
    real kick2_small = 0.0;
    real step2_small = 0.0;
    real tau2_large_ns = 0.0;
    real kick2_large = 0.0;
    real step2_large = 0.0;
    real loss2_ns = 0.0;

    // Parameter file: one "name value" a line
    task automatic load(input string path);
        integer file;
        integer count;
        string name;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cobwave: cannot open %s", path);
        forever begin
            count = $fscanf(file, "%s %f", name, value);
            if (count != 2) break;
            set_parameter(name, value, path);
        end
        if (!$feof(file)) $fatal(1, "cobwave: unreadable line in %s after %s", path, name);
        $fclose(file);
    endtask

    task automatic set_parameter(input string name, input real value, input string path);
        string sets;
        sets = "cab";
        for (int i = 0; i < 12; i++) begin
            if (name == $sformatf("weight_%s%0d_p", sets.substr(i / 4, i / 4), i % 4 + 1)) begin
                weight_p[i] = value;
                return;
            end
            if (name == $sformatf("weight_%s%0d_n", sets.substr(i / 4, i / 4), i % 4 + 1)) begin
                weight_n[i] = value;
                return;
            end
        end
        // Icarus mishandles a string case in an automatic task, so this is an if chain.
        if (name == "cap_a") cap_a = value;
        else if (name == "cap_b") cap_b = value;
        else if (name == "cap_c") cap_c = value;
        else if (name == "cap_d") cap_d = value;
        else if (name == "cap_f") cap_f = value;
        else if (name == "ota_offset") ota_offset = value;
        else if (name == "ota_inverse_gain") ota_inverse_gain = value;
        else if (name == "ota_k2") ota_k2 = value;
        else if (name == "ota_k3") ota_k3 = value;
        else if (name == "tau1_small_ns") tau1_small_ns = value;
        else if (name == "kick1_small") kick1_small = value;
        else if (name == "step1_small") step1_small = value;
        else if (name == "tau1_large_ns") tau1_large_ns = value;
        else if (name == "kick1_large") kick1_large = value;
        else if (name == "step1_large") step1_large = value;
        else if (name == "loss1_ns") loss1_ns = value;
        else if (name == "tau2_small_ns") tau2_small_ns = value;
        else if (name == "kick2_small") kick2_small = value;
        else if (name == "step2_small") step2_small = value;
        else if (name == "tau2_large_ns") tau2_large_ns = value;
        else if (name == "kick2_large") kick2_large = value;
        else if (name == "step2_large") step2_large = value;
        else if (name == "loss2_ns") loss2_ns = value;
        else $fatal(1, "cobwave: unknown parameter %s in %s", name, path);
    endtask

    // Sequencer on p2, which is low while CLK is high
    logic [14:0] drive;

    sequencer sequencer (
        .clk   (~clk),
        .rst_n (rst_n),
        .cancel(cancel),
        .drive (drive)
    );

    // A pair's top plates are shorted in p2, so each side takes the series charge
    // 2 Cp Cn / (Cp + Cn) times half the reference step.
    function automatic real pair_charge(input int index, input real vref);
        return 2.0 * weight_p[index] * weight_n[index] / (weight_p[index] + weight_n[index]) * vref;
    endfunction

    function automatic real weighted_input(input logic [14:0] state, input real vref);
        real charge;
        logic [4:0] set;
        charge = 0.0;
        for (int s = 0; s < 3; s++) begin
            set = state[5 * s +: 5];
            for (int w = 0; w < 4; w++)
                if (set[w]) charge += (set[4] ? -1.0 : 1.0) * pair_charge(4 * s + w, vref);
        end
        return charge;
    endfunction

    function automatic real switched_weights();
        real total;
        total = 0.0;
        for (int i = 0; i < 12; i++) total += 0.5 * (weight_p[i] + weight_n[i]);
        return total;
    endfunction

    function automatic real input_error(input real vout);
        return ota_offset + ota_inverse_gain * vout + ota_k2 * vout * vout + ota_k3 * vout * vout * vout;
    endfunction

    // Fraction of an output step still missing at the end of a transfer of span ns
    function automatic real settling_error(input real step, input real span,
                                           input real tau_small, input real kick_small,
                                           input real step_small, input real tau_large,
                                           input real kick_large, input real step_large);
        real size;
        real share;
        real tau;
        size = (step < 0.0) ? -step : step;
        if (tau_small <= 0.0 || size == 0.0) return 0.0;
        if (span <= 0.0) return 1.0;
        share = (step_large > step_small) ? (size - step_small) / (step_large - step_small) : 0.0;
        share = (share < 0.0) ? 0.0 : (share > 1.0) ? 1.0 : share;
        tau = tau_small + share * (tau_large - tau_small);
        return (kick_small + share * (kick_large - kick_small)) * $exp(-span / tau);
    endfunction

    // Integrator 1 in p2: D (V1 - V1old) = Q - (D + A + W) E(V1) + D E(V1old). The model's
    // V1 is the circuit's v1n - v1p, so the OTA's input error is E(v) = -G(-v), which
    // differs from G only in its even terms.
    function automatic real first_error(input real v1_value);
        return -input_error(-v1_value);
    endfunction

    function automatic real integrate_first(input real v1_old, input real charge);
        real total;
        real v1;
        total = cap_d + cap_a + switched_weights();
        v1 = v1_old + charge / cap_d;
        repeat (6)
            v1 = v1_old + (charge - total * first_error(v1) + cap_d * first_error(v1_old)) / cap_d;
        return v1;
    endfunction

    // Integrator 2 in p1: B (Vo - Vo_old) = C V1s - F Vo - (B + C + F) G(Vo) + B G(Vo_old)
    function automatic real integrate_second(input real vo_old, input real v1_sampled);
        real total;
        real vo;
        total = cap_b + cap_c + cap_f;
        vo = (cap_b * vo_old + cap_c * v1_sampled) / (cap_b + cap_f);
        repeat (6)
            vo = (cap_b * vo_old + cap_c * v1_sampled - total * input_error(vo)
                  + cap_b * input_error(vo_old)) / (cap_b + cap_f);
        return vo;
    endfunction

    // State
    real v1 = 0.0;
    real v1_start = 0.0;
    real v1_sampled = 0.0;
    real vo = 0.0;
    real vo_start = 0.0;
    real vo_shown = 0.0;
    real vin = 0.0;
    realtime fall_time = 0.0;
    realtime rise_time = 0.0;

    // Integrator states at the end of a phase, as the bench's preset sets them
    task automatic preset(input real v1_value, input real vo_value);
        v1 = v1_value;
        v1_start = v1_value;
        v1_sampled = v1_value;
        vo = vo_value;
        vo_start = vo_value;
        vo_shown = vo_value;
    endtask

    // The reset switches clear both integrators.
    always @(negedge rst_n) preset(0.0, 0.0);

    // End of p2: C samples integrator 1, then integrator 2 takes C's charge in p1
    always @(posedge clk) begin
        rise_time = $realtime;
        if (rst_n) begin
            v1_sampled = v1 + (v1_start - v1) * settling_error(v1 - v1_start,
                rise_time - fall_time - loss1_ns, tau1_small_ns, kick1_small, step1_small,
                tau1_large_ns, kick1_large, step1_large);
            vo_start = vo;
            vo = integrate_second(vo, v1_sampled);
        end
    end

    // End of p1: the output still misses its settling error, and has settled by five
    // time constants into p2. Then integrator 1 takes the weights' and A's charge in p2.
    always @(negedge clk) begin
        fall_time = $realtime;
        if (rst_n) begin
            vo_shown = vo + (vo_start - vo) * settling_error(vo - vo_start,
                fall_time - rise_time - loss2_ns, tau2_small_ns, kick2_small, step2_small,
                tau2_large_ns, kick2_large, step2_large);
            vo_shown <= #(5.0 * tau2_small_ns) vo;
            vin = weighted_input(drive, vrefp - vrefn);
            v1_start = v1;
            v1 = integrate_first(v1, vin - cap_a * vo);
        end
    end

    always @(vo_shown or vdd or vss) begin
        outp = 0.5 * (vdd + vss) + 0.5 * vo_shown;
        outn = 0.5 * (vdd + vss) - 0.5 * vo_shown;
    end

endmodule
