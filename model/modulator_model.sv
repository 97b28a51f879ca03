// Real-number model of the second-order loop, one update per clock.
// Signals are fractions of full scale (VDD differential). The defaults are the
// ideal loop; load() replaces them with figures from the block simulations.
// With chop set, OTA1's noise and offset take the sign of the chopper state,
// which alternates every period from CHOP_FIRST in the first counted cycle.

`timescale 1ns/1ps

module modulator_model #(
    // chopper state of the first counted cycle: +1 straight, -1 swapped
    parameter int CHOP_FIRST = 1
) (
    input  logic clk,
    input  logic rst,
    input  logic chop,
    input  real  u,
    input  real  ota1_noise,
    input  real  ktc_noise,
    output logic bit_out
);

    // charge per period of the first integrator, against the input and the bit
    real t0 = 0.0, t1 = 0.15, d0 = 0.15, b3 = 0.0;

    // OTA1 offset term of each chopper state, chopped mode only
    real offset_straight = 0.0, offset_swapped = 0.0;

    // second integrator
    real c2 = 0.15, d2 = 0.045, offset2 = 0.0;

    // Step against the integrator's own state, per period, from the charge
    // run: leakage of the operating sequence and switched parasitics.
    real state1 = 0.0, state2 = 0.0;

    // Summing-node error against output, from the OTA DC sweeps. Each
    // capacitor that switches onto a summing node takes its error along.
    localparam int POINTS = 64;
    real outputs [0:2*POINTS-1];
    real errors  [0:2*POINTS-1];
    int  counts  [0:1] = '{0, 0};

    real y1 = 0.0, y2 = 0.0, v = -1.0;

    // chopper state of the next update
    real chop_sign = 1.0;

    initial
        if (CHOP_FIRST != 1 && CHOP_FIRST != -1)
            $fatal(1, "modulator_model: CHOP_FIRST must be 1 or -1, not %0d", CHOP_FIRST);

    // table 0 is OTA1, table 1 OTA2; linear between rows, held beyond the ends
    function automatic real summing_error(input int which, input real x);
        int i, low_row, high_row;
        low_row = which*POINTS;
        high_row = low_row + counts[which] - 1;
        if (counts[which] < 2) return 0.0;
        if (x <= outputs[low_row]) return errors[low_row];
        if (x >= outputs[high_row]) return errors[high_row];
        for (i = low_row + 1; i <= high_row; i++)
            if (x <= outputs[i])
                return errors[i-1] + (errors[i] - errors[i-1]) * (x - outputs[i-1])
                       / (outputs[i] - outputs[i-1]);
        return errors[high_row];
    endfunction

    // settling bends the charge against the DAC step x - v
    function automatic real transfer(input real x, input real bit_sign);
        return t1*x - d0*bit_sign + b3*(x - bit_sign)**3;
    endfunction

    // OTA1 offset term of the period
    function automatic real offset1(input real sign);
        if (!chop) return t0;
        return sign * ((sign > 0.0) ? offset_straight : offset_swapped);
    endfunction

    // One "name value" pair a line; table rows are "gain1 output error".
    task automatic load(input string path);
        int file, fields, which;
        // Icarus reads text into packed vectors only, right-aligned as literals
        logic [8*128-1:0] line;
        logic [8*24-1:0] name;
        real value, other;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            fields = $sscanf(line, "%s %f %f", name, value, other);
            if (fields <= 0) continue;
            case (name)
                "t0": t0 = value;
                "t1": t1 = value;
                "d0": d0 = value;
                "b3": b3 = value;
                "offset_straight": offset_straight = value;
                "offset_swapped": offset_swapped = value;
                "c2": c2 = value;
                "d2": d2 = value;
                "offset2": offset2 = value;
                "state1": state1 = value;
                "state2": state2 = value;
                "gain1", "gain2": begin
                    which = (name == "gain1") ? 0 : 1;
                    if (fields != 3)
                        $fatal(1, "model parameters: short table row in %s", path);
                    if (counts[which] >= POINTS)
                        $fatal(1, "model parameters: %0s table too long", name);
                    outputs[which*POINTS + counts[which]] = value;
                    errors[which*POINTS + counts[which]] = other;
                    counts[which]++;
                end
                default: $fatal(1, "model parameters: unknown name %0s in %s", name, path);
            endcase
            if (name != "gain1" && name != "gain2" && fields != 2)
                $fatal(1, "model parameters: unreadable line for %0s in %s", name, path);
        end
        $fclose(file);
    endtask

    // Each rising edge ends a phase 2, which integrated with the bit decided
    // at the edge before, then the comparator decides on the new y2 and the
    // chopper takes its next state. During rst the states are cleared and the
    // bit held at 0, as in the circuit. The update that follows rst is the
    // reset's own phase 2, so it takes the state before CHOP_FIRST.
    always @(posedge clk) begin
        real y1_next, y2_next;
        if (rst) begin
            y1 = 0.0;
            y2 = 0.0;
            v  = -1.0;
            chop_sign = chop ? -CHOP_FIRST : 1.0;
        end else begin
            y1_next = y1 + offset1(chop_sign) + transfer(u + chop_sign*ota1_noise + ktc_noise, v)
                      + d0*summing_error(0, y1) + state1*y1;
            y2_next = y2 + offset2 + c2*y1 - d2*v + (c2 + d2)*summing_error(1, y2) + state2*y2;
            y1 = y1_next;
            y2 = y2_next;
            v  = (y2 >= 0.0) ? 1.0 : -1.0;
            chop_sign = chop ? -chop_sign : 1.0;
        end
        bit_out <= (v > 0.0);
    end

endmodule
