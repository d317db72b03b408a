`timescale 1ns / 1ps

// The sequencer steps through the 18 points of a tone period and picks, for each
// of the three weight sets, the capacitor pair that plays and its sign. A mod-18
// counter advances on every falling edge of p2. Set C plays the counter's step, set
// A the step two ahead and set B the step two behind, and CANCEL turns A and B on
// or off. Every output is a flip-flop, and a sign is only reloaded on an edge where
// its set has nothing selected before or after the edge.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cancel,
    output logic [14:0] drive
);

    localparam int unsigned STEPS = 18;

    // Selects and sign for one step, as {sign, w4, w3, w2, w1}
    function automatic logic [4:0] decode(input logic [4:0] step);
        logic [4:0] half;
        logic [3:0] select;
        half = (step >= 5'd9) ? step - 5'd9 : step;
        case (half)
            5'd1, 5'd8: select = 4'b0001;
            5'd2, 5'd7: select = 4'b0010;
            5'd3, 5'd6: select = 4'b0100;
            5'd4, 5'd5: select = 4'b1000;
            default:    select = 4'b0000;
        endcase
        return {step >= 5'd10, select};
    endfunction

    function automatic logic [4:0] wrap(input logic [5:0] value);
        return (value >= STEPS) ? 5'(value - STEPS) : value[4:0];
    endfunction

    // Next state of one set, whose sign only follows the step next to a zero step
    function automatic logic [4:0] next_set(input logic [4:0] step, input logic enable,
                                            input logic [4:0] current);
        logic [4:0] target;
        logic       sign;
        target = enable ? decode(step) : 5'b00000;
        sign = (target[3:0] == 4'b0000 || current[3:0] == 4'b0000) ? target[4] : current[4];
        return {sign, target[3:0]};
    endfunction

    // Reset release and CANCEL synchronizers
    // Both pins are asynchronous to p2, so each passes two flip-flops before use.
    logic [1:0] run_sync;
    logic [1:0] cancel_sync;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_sync    <= 2'b00;
            cancel_sync <= 2'b00;
        end else begin
            run_sync    <= {run_sync[0], 1'b1};
            cancel_sync <= {cancel_sync[0], cancel};
        end
    end

    // Step counter and output registers
    logic [4:0] step;
    logic [4:0] step_next;
    logic [4:0] set_c, set_a, set_b;

    assign step_next = wrap({1'b0, step} + 6'd1);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step  <= 5'd0;
            set_c <= 5'b00000;
            set_a <= 5'b00000;
            set_b <= 5'b00000;
        end else if (run_sync[1]) begin
            step  <= step_next;
            set_c <= next_set(step_next, 1'b1, set_c);
            set_a <= next_set(wrap({1'b0, step_next} + 6'd2), cancel_sync[1], set_a);
            set_b <= next_set(wrap({1'b0, step_next} + 6'd16), cancel_sync[1], set_b);
        end
    end

    assign drive = {set_b, set_a, set_c};

endmodule
