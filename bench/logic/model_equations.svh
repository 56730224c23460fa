// Model equations for the testbenches; the includer declares dut, vdd, vrst and WINDOW.

function automatic real vsg(input real current);
    return dut.PIXEL_VSG + dut.PIXEL_SLOPE * $ln(current / 1e-6) + dut.PIXEL_RES * current;
endfunction

// Newton's method from below the root: the residual is convex and falling in the
// current, so every step stays below the root and none reaches the log of a negative.
function automatic real pixel_current(input real g, input real vpd);
    real current, residual, slope;
    if (g <= 0.0 || vdd - vpd <= 0.0)
        return 0.0;
    current = 1e-15;
    for (int step = 0; step < 200; step++) begin
        residual = g * (vdd - vpd - vsg(current)) - current;
        slope = -g * (dut.PIXEL_SLOPE / current + dut.PIXEL_RES) - 1.0;
        current = current - residual / slope;
    end
    return current;
endfunction

// Equal weights that give a dark current in the search frames, each pixel a quarter of it.
// Those frames release PRST two cycles after the previous frame's integration, so the
// photodiodes start from VRST plus both release terms.
function automatic real weight_for(input real dark);
    real share;
    if (dark <= 0.0)
        return 0.0;
    share = dark / 4.0;
    return share / (vdd - vrst - dut.PIXEL_RELEASE - dut.PIXEL_RELEASE_BACK - vsg(share));
endfunction

function automatic real dac(input int code, input bit sink, input real zero);
    return zero + (code[0] ? dut.DAC_BIT0 : 0.0) + (code[1] ? dut.DAC_BIT1 : 0.0)
         + (code[2] ? dut.DAC_BIT2 : 0.0) + (code[3] ? dut.DAC_BIT3 : 0.0)
         + (code[4] ? dut.DAC_BIT4 : 0.0) + (code[5] ? dut.DAC_BIT5 : 0.0)
         + (sink ? dut.DAC_HALF : 0.0);
endfunction

// Net column current at which the comparator turns over, from the integrator's offset,
// the sampler's pedestal and the comparator's offset. Zero with the design values.
function automatic real threshold();
    return (dut.INTEG_OFFSET + (dut.PEDESTAL - dut.COMP_OFFSET) / (1.0 + dut.PEDESTAL_SLOPE))
           * dut.CF / (dut.INTEG_GAIN * WINDOW);
endfunction

// a result VREF - VHOLD as the net current it stands for, against the comparator's zero
function automatic real read_current(input real result);
    return (dut.COMP_OFFSET + result) / (1.0 + dut.PEDESTAL_SLOPE)
           * dut.CF / (dut.INTEG_GAIN * WINDOW);
endfunction

// the code that a correct search finds for a dark current, against the given DAC zero
function automatic int search_code(input real dark, input real zero);
    int code;
    code = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--)
        if (dark - dac(code | (1 << bit_index), 1'b0, zero) >= threshold())
            code = code | (1 << bit_index);
    return code;
endfunction

// dark current that puts the offset a share of one step above a code
function automatic real dark_above(input int code, input real share, input real zero);
    real step;
    step = code < 63 ? dac(code + 1, 1'b0, zero) - dac(code, 1'b0, zero) : dut.DAC_BIT0;
    return threshold() + dac(code, 1'b0, zero) + share * step;
endfunction

// Largest residual that a correct trim leaves at a code: the offset lies within one step
// above the code, and the half-LSB sink is taken off it.
function automatic real residual_bound(input int code);
    real step;
    step = code < 63 ? dac(code + 1, 1'b0, 0.0) - dac(code, 1'b0, 0.0) : dut.DAC_HALF;
    return dut.DAC_HALF > step - dut.DAC_HALF ? dut.DAC_HALF : step - dut.DAC_HALF;
endfunction
