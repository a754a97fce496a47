`timescale 1ns / 1ps

module digbiquad #(
    parameter real CA = 24.0,
    parameter real CB = 9.0,
    parameter real C1 = 10.0,
    parameter real C2 = 13.0,
    parameter real C3 = 10.0,
    parameter real C4 = 13.0,
    parameter real VSG = 0.70,
    parameter real GBW_HZ = 100e6,
    parameter real SLEW_V_PER_S = 50e6,
    parameter real SETTLE_S = 48e-9,
    parameter int LEVELS = 9
) (
    input logic p1,
    input logic p2,
    input real vin,
    output real v1,
    output real vout
);

    // v1 and vout are deviations from vsg, the virtual grounds vg1 and vg2 from vcm
    real ca, cb, c1, c2, c3, c4;
    real vsg, gbw, slew, settle;

    // open-loop gain (V/V) against output level (V), ascending levels
    real level [LEVELS];
    real gain [LEVELS];

    real vg1, vg2, vout_sampled;

    initial begin
        ca = CA;
        cb = CB;
        c1 = C1;
        c2 = C2;
        c3 = C3;
        c4 = C4;
        vsg = VSG;
        gbw = GBW_HZ;
        slew = SLEW_V_PER_S;
        settle = SETTLE_S;
        v1 = 0.0;
        vout = 0.0;
        vg1 = 0.0;
        vg2 = 0.0;
        vout_sampled = 0.0;
        for (int i = 0; i < LEVELS; i++) begin
            level[i] = 0.3 + 0.8 * i / (LEVELS - 1);
            gain[i] = 1e4;
        end
    end

    function automatic real gain_at(real output_level);
        if (output_level <= level[0]) return gain[0];
        if (output_level >= level[LEVELS-1]) return gain[LEVELS-1];
        for (int i = 1; i < LEVELS; i++) begin
            if (output_level <= level[i])
                return gain[i-1] + (gain[i] - gain[i-1]) * (output_level - level[i-1]) / (level[i] - level[i-1]);
        end
        return gain[LEVELS-1];
    endfunction

    // input error that holds the output at vsg + y: the integral of 1/A from vsg, with A the
    // incremental gain; A is linear between table levels, so each interval integrates exactly
    function automatic real input_error(real y);
        real from, to, sum, a, b, lo, hi, sign;
        sign = y < 0.0 ? -1.0 : 1.0;
        from = vsg < vsg + y ? vsg : vsg + y;
        to = vsg < vsg + y ? vsg + y : vsg;
        sum = 0.0;
        if (from < level[0]) begin
            sum += ((to < level[0] ? to : level[0]) - from) / gain[0];
            from = level[0];
        end
        if (to > level[LEVELS-1]) begin
            sum += (to - (from > level[LEVELS-1] ? from : level[LEVELS-1])) / gain[LEVELS-1];
            to = level[LEVELS-1];
        end
        for (int i = 1; i < LEVELS; i++) begin
            lo = from > level[i-1] ? from : level[i-1];
            hi = to < level[i] ? to : level[i];
            if (hi > lo) begin
                a = gain_at(lo);
                b = gain_at(hi);
                if (a == b)
                    sum += (hi - lo) / a;
                else
                    sum += (hi - lo) * $ln(b / a) / (b - a);
            end
        end
        return -sign * sum;
    endfunction

    // linear settling after slewing, from start toward target within the phase
    function automatic real settled(real start, real target, real feedback);
        real tau, error, linear_range, slewing;
        tau = 1.0 / (2.0 * 3.141592653589793 * gbw * feedback);
        error = target - start;
        linear_range = slew * tau;
        if (error < 0.0 ? -error <= linear_range : error <= linear_range)
            return target - error * $exp(-settle / tau);
        slewing = ((error < 0.0 ? -error : error) - linear_range) / slew;
        if (slewing >= settle)
            return start + (error < 0.0 ? -slew : slew) * settle;
        return target - (error < 0.0 ? -linear_range : linear_range) * $exp(-(settle - slewing) / tau);
    endfunction

    // int2 in p1: CB and C4 in feedback, C2 brings v1
    //   cb (e - y - e0 + y0) + c2 (e - v1) + c4 (e - y) = 0,  e = input_error(y)
    always @(negedge p1) begin
        real target, held_error, next;
        held_error = cb * (vg2 - vout) + c2 * v1;
        target = vout;
        for (int k = 0; k < 4; k++)
            target = ((cb + c2 + c4) * input_error(target) - held_error) / (cb + c4);
        next = settled(vout, target, (cb + c4) / (cb + c2 + c4));
        vout <= next;
        vg2 <= input_error(next);
        vout_sampled <= next;
    end

    // int1 in p2: CA in feedback, C1 brings vin, C3 the output sampled at the end of p1
    //   ca (e - u - e0 + u0) + c1 (e - vin) + c3 (e + y) = 0,  e = input_error(u)
    always @(negedge p2) begin
        real target, held_error, next;
        held_error = ca * (vg1 - v1) + c1 * vin - c3 * vout_sampled;
        target = v1;
        for (int k = 0; k < 4; k++)
            target = ((ca + c1 + c3) * input_error(target) - held_error) / ca;
        next = settled(v1, target, ca / (ca + c1 + c3));
        v1 <= next;
        vg1 <= input_error(next);
    end

endmodule
