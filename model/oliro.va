`include "constants.vams"
`include "disciplines.vams"

module oliro(VDDA, VSS, EN, RANGE, VTUNE, VREF, IBIAS, CLK_OUT);
inout VDDA, VSS;
input EN, RANGE, VTUNE, VREF, IBIAS;
output CLK_OUT;
electrical VDDA, VSS, EN, RANGE, VTUNE, VREF, IBIAS, CLK_OUT;

// phase in cycles, and the two states of the rejection response
electrical phase, state, slope;

// corner supply
parameter real vnom = 1.8 from (0:inf);

// low range: VTUNE points and ln f (Hz), all given by the card
parameter real v0_0 = 0 from (0:inf);
parameter real v0_1 = 0 from (v0_0:inf);
parameter real v0_2 = 0 from (v0_1:inf);
parameter real v0_3 = 0 from (v0_2:inf);
parameter real v0_4 = 0 from (v0_3:inf);
parameter real v0_5 = 0 from (v0_4:inf);
parameter real v0_6 = 0 from (v0_5:inf);
parameter real v0_7 = 0 from (v0_6:inf);
parameter real lf0_0 = 0 from (0:inf);
parameter real lf0_1 = 0 from (0:inf);
parameter real lf0_2 = 0 from (0:inf);
parameter real lf0_3 = 0 from (0:inf);
parameter real lf0_4 = 0 from (0:inf);
parameter real lf0_5 = 0 from (0:inf);
parameter real lf0_6 = 0 from (0:inf);
parameter real lf0_7 = 0 from (0:inf);

// high range
parameter real v1_0 = 0 from (0:inf);
parameter real v1_1 = 0 from (v1_0:inf);
parameter real v1_2 = 0 from (v1_1:inf);
parameter real v1_3 = 0 from (v1_2:inf);
parameter real v1_4 = 0 from (v1_3:inf);
parameter real v1_5 = 0 from (v1_4:inf);
parameter real v1_6 = 0 from (v1_5:inf);
parameter real v1_7 = 0 from (v1_6:inf);
parameter real lf1_0 = 0 from (0:inf);
parameter real lf1_1 = 0 from (0:inf);
parameter real lf1_2 = 0 from (0:inf);
parameter real lf1_3 = 0 from (0:inf);
parameter real lf1_4 = 0 from (0:inf);
parameter real lf1_5 = 0 from (0:inf);
parameter real lf1_6 = 0 from (0:inf);
parameter real lf1_7 = 0 from (0:inf);

// pushing, (1/f) df/dVRING at each end of each range (1/V)
parameter real kr0_lo = 0;
parameter real kr0_hi = 0;
parameter real kr1_lo = 0;
parameter real kr1_hi = 0;

// VRING/VDDA = (ra0 + ra1 s + ra2 s^2) / (1 + rb1 s + rb2 s^2), s in rad/us
parameter real ra0 = 0;
parameter real ra1 = 0;
parameter real ra2 = 0;
parameter real rb1 = 1 from (0:inf);
parameter real rb2 = 0 from [0:inf);

// logic thresholds are soft, over this width (V)
parameter real vsoft = 0.02 from (0:inf);
// CLK_OUT edge sharpness, tanh gain on sin(2 pi phase)
parameter real sharp = 6 from (0:inf);
// phase relaxes to zero within a few ns while EN is low
parameter real grelax = 1e9 from (0:inf);

// pchip knot slope between secants d0 (over h0) and d1 (over h1)
analog function real knot;
    input h0, h1, d0, d1;
    real h0, h1, d0, d1;
    begin
        if (d0 * d1 <= 0)
            knot = 0;
        else
            knot = 3 * (h0 + h1) / ((2 * h1 + h0) / d0 + (h1 + 2 * h0) / d1);
    end
endfunction

// pchip end slope, from the two end intervals
analog function real endslope;
    input h0, h1, d0, d1;
    real h0, h1, d0, d1;
    real m;
    begin
        m = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
        if (m * d0 <= 0)
            m = 0;
        else if (d0 * d1 <= 0 && abs(m) > abs(3 * d0))
            m = 3 * d0;
        endslope = m;
    end
endfunction

// cubic Hermite on one interval
analog function real hermite;
    input x, x0, x1, y0, y1, m0, m1;
    real x, x0, x1, y0, y1, m0, m1;
    real h, t;
    begin
        h = x1 - x0;
        t = (x - x0) / h;
        hermite = (2 * t * t * t - 3 * t * t + 1) * y0 + (t * t * t - 2 * t * t + t) * h * m0
            + (-2 * t * t * t + 3 * t * t) * y1 + (t * t * t - t * t) * h * m1;
    end
endfunction

// monotone cubic through eight points, held flat outside them
analog function real pchip;
    input x, x0, x1, x2, x3, x4, x5, x6, x7, y0, y1, y2, y3, y4, y5, y6, y7;
    real x, x0, x1, x2, x3, x4, x5, x6, x7, y0, y1, y2, y3, y4, y5, y6, y7;
    real d0, d1, d2, d3, d4, d5, d6;
    real m0, m1, m2, m3, m4, m5, m6, m7;
    begin
        d0 = (y1 - y0) / (x1 - x0);
        d1 = (y2 - y1) / (x2 - x1);
        d2 = (y3 - y2) / (x3 - x2);
        d3 = (y4 - y3) / (x4 - x3);
        d4 = (y5 - y4) / (x5 - x4);
        d5 = (y6 - y5) / (x6 - x5);
        d6 = (y7 - y6) / (x7 - x6);

        m0 = endslope(x1 - x0, x2 - x1, d0, d1);
        m1 = knot(x1 - x0, x2 - x1, d0, d1);
        m2 = knot(x2 - x1, x3 - x2, d1, d2);
        m3 = knot(x3 - x2, x4 - x3, d2, d3);
        m4 = knot(x4 - x3, x5 - x4, d3, d4);
        m5 = knot(x5 - x4, x6 - x5, d4, d5);
        m6 = knot(x6 - x5, x7 - x6, d5, d6);
        m7 = endslope(x7 - x6, x6 - x5, d6, d5);

        if (x <= x0)
            pchip = y0;
        else if (x < x1)
            pchip = hermite(x, x0, x1, y0, y1, m0, m1);
        else if (x < x2)
            pchip = hermite(x, x1, x2, y1, y2, m1, m2);
        else if (x < x3)
            pchip = hermite(x, x2, x3, y2, y3, m2, m3);
        else if (x < x4)
            pchip = hermite(x, x3, x4, y3, y4, m3, m4);
        else if (x < x5)
            pchip = hermite(x, x4, x5, y4, y5, m4, m5);
        else if (x < x6)
            pchip = hermite(x, x5, x6, y5, y6, m5, m6);
        else if (x < x7)
            pchip = hermite(x, x6, x7, y6, y7, m6, m7);
        else
            pchip = y7;
    end
endfunction

real vdd, enable, high, vt, lf_low, lf_high, kr_low, kr_high, supply, rail, freq;

analog begin
    vdd = V(VDDA, VSS);
    enable = 0.5 * (1 + tanh((V(EN, VSS) - vdd / 2) / vsoft));
    high = 0.5 * (1 + tanh((V(RANGE, VSS) - vdd / 2) / vsoft));
    vt = V(VTUNE, VSS);

    // tuning tables
    lf_low = pchip(vt, v0_0, v0_1, v0_2, v0_3, v0_4, v0_5, v0_6, v0_7,
        lf0_0, lf0_1, lf0_2, lf0_3, lf0_4, lf0_5, lf0_6, lf0_7);
    lf_high = pchip(vt, v1_0, v1_1, v1_2, v1_3, v1_4, v1_5, v1_6, v1_7,
        lf1_0, lf1_1, lf1_2, lf1_3, lf1_4, lf1_5, lf1_6, lf1_7);
    kr_low = kr0_lo + (kr0_hi - kr0_lo) * (min(max(vt, v0_0), v0_7) - v0_0) / (v0_7 - v0_0);
    kr_high = kr1_lo + (kr1_hi - kr1_lo) * (min(max(vt, v1_0), v1_7) - v1_0) / (v1_7 - v1_0);

    // rail deviation through the LDO's rejection. state follows
    // (1 + rb1 s + rb2 s^2) state = supply, slope = s state, both in
    // microsecond time so the node values stay near the supply's
    supply = vdd - vnom;
    I(state) <+ rb2 * 1e-6 * ddt(V(slope)) + rb1 * V(slope) + V(state) - supply;
    I(slope) <+ V(slope) - 1e-6 * ddt(V(state));
    if (rb2 > 0)
        rail = ra0 * V(state) + ra1 * V(slope) + ra2 / rb2 * (supply - V(state) - rb1 * V(slope));
    else
        rail = ra0 * V(state) + ra1 * V(slope);

    freq = exp((1 - high) * lf_low + high * lf_high)
        * (1 + ((1 - high) * kr_low + high * kr_high) * rail);

    // phase in cycles; it relaxes to zero while EN is low
    I(phase) <+ ddt(V(phase)) - enable * freq + (1 - enable) * grelax * V(phase);
    $bound_step(0.02 / freq);

    V(CLK_OUT, VSS) <+ vdd * enable * 0.5 * (1 + tanh(sharp * sin(2 * `M_PI * V(phase))));
end

endmodule
