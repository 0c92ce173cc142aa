// =============================================================================
// rmsdet.va -- behavioural model of the rmsdet detector
// =============================================================================

`include "disciplines.vams"

module rmsdet(vdd, vss, inp, inn, en,
              gain3, gain2, gain1, gain0,
              ofs8, ofs7, ofs6, ofs5, ofs4, ofs3, ofs2, ofs1, ofs0,
              vout, vzero);

inout vdd, vss, inp, inn, en;
inout gain3, gain2, gain1, gain0;
inout ofs8, ofs7, ofs6, ofs5, ofs4, ofs3, ofs2, ofs1, ofs0;
inout vout, vzero;
electrical vdd, vss, inp, inn, en;
electrical gain3, gain2, gain1, gain0;
electrical ofs8, ofs7, ofs6, ofs5, ofs4, ofs3, ofs2, ofs1, ofs0;
electrical vout, vzero;
electrical average, reading;

// -----------------------------------------------------------------------------
// Parameters
// -----------------------------------------------------------------------------
// k and zero hold at the reference codes; other codes follow gain_ratio and
// offset_step.
parameter real    k           = 20.0     from (0:inf);     // V/V^2 at gain_ref
parameter integer gain_ref    = 8        from [0:15];
parameter real    gain_ratio  = 1.0302   from (0:inf);     // K ratio a gain code
parameter real    zero        = 0.0;                       // V, zero-input reading at offset_ref
parameter integer offset_ref  = 256      from [0:511];
parameter real    offset_step = 1.75e-3;                   // V a code, signed
parameter real    compression = 0.0;                       // 1/V^2, relative square-law departure
parameter real    pair_offset = 0.0;                       // V, input-referred offset of the signal pair
parameter real    tau         = 0.45e-6  from (0:inf);     // s, averaging pole
parameter real    tau2        = 0.0      from [0:inf);     // s, amplifier pole, 0 leaves it out
parameter real    vzero_ratio = 0.25     from [0:1);       // vzero over vdd
parameter real    rout        = 10.0     from (0:inf);     // Ohm, vout and vzero drive

// -----------------------------------------------------------------------------
// Code decoding
// -----------------------------------------------------------------------------
// A code pin reads 1 above half the supply.
analog function integer bit;
    input level, supply;
    real level, supply;
    bit = (level > 0.5 * supply) ? 1 : 0;
endfunction

real supply, vd, square, gain, offset, enable, target, level;
integer gain_code, offset_code;

analog begin
    supply = V(vdd, vss);
    enable = bit(V(en, vss), supply);

    gain_code = 8 * bit(V(gain3, vss), supply) + 4 * bit(V(gain2, vss), supply)
              + 2 * bit(V(gain1, vss), supply) + bit(V(gain0, vss), supply);
    offset_code = 256 * bit(V(ofs8, vss), supply) + 128 * bit(V(ofs7, vss), supply)
                + 64 * bit(V(ofs6, vss), supply) + 32 * bit(V(ofs5, vss), supply)
                + 16 * bit(V(ofs4, vss), supply) + 8 * bit(V(ofs3, vss), supply)
                + 4 * bit(V(ofs2, vss), supply) + 2 * bit(V(ofs1, vss), supply)
                + bit(V(ofs0, vss), supply);

    // Squarer law
    vd = V(inp, inn);
    square = vd * vd * (1.0 + compression * vd * vd) + 2.0 * pair_offset * vd;

    // Gain and offset trim
    gain = k * pow(gain_ratio, gain_code - gain_ref);
    offset = zero + offset_step * (offset_code - offset_ref);
    target = enable * (gain * square + offset);

    // Averaging and amplifier poles
    I(average) <+ V(average) - target;
    I(average) <+ ddt(tau * V(average));
    if (tau2 > 0.0) begin
        I(reading) <+ V(reading) - V(average);
        I(reading) <+ ddt(tau2 * V(reading));
    end else
        I(reading) <+ V(reading) - V(average);

    // Outputs
    level = enable * vzero_ratio * supply;
    I(vzero, vss) <+ (V(vzero, vss) - level) / rout;
    I(vout, vss) <+ (V(vout, vss) - level - enable * V(reading)) / rout;
end

endmodule
