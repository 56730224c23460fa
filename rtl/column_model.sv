`timescale 1ns/1ps
// Real-number model of the column, for the chip team's simulations.
// Each pixel sources G*(VDD - VPD - Vsg(I)), the trim DAC sinks its bit currents, and the
// integrator output falls from VTOP by the net charge over Cf while FLIP is high. The sampler
// freezes it at the fall of TRACK, the comparator decides VHOLD against VREF, and the real
// trim_sar runs the frames and the calibration, so the model trims itself as the column does.
// The parameters below are design values; the model bench replaces them with figures fitted
// from block simulations at each corner. The result is VREF - VHOLD.

module column_model #(
    // pixel multiplier: Vsg(I) = PIXEL_VSG + PIXEL_SLOPE*ln(I/1uA) + PIXEL_RES*I
    parameter real PIXEL_VSG    = 0.40,
    parameter real PIXEL_SLOPE  = 0.035,
    parameter real PIXEL_RES    = 0.0,

    // photodiode step at the release of PRST (V), and the further shift of a frame that
    // follows another, released while COL recovers from the Cf short
    parameter real PIXEL_RELEASE      = 0.0,
    parameter real PIXEL_RELEASE_BACK = 0.0,

    // trim DAC sink currents (A)
    parameter real DAC_BIT0     = 55e-9,
    parameter real DAC_BIT1     = 110e-9,
    parameter real DAC_BIT2     = 220e-9,
    parameter real DAC_BIT3     = 440e-9,
    parameter real DAC_BIT4     = 880e-9,
    parameter real DAC_BIT5     = 1760e-9,
    parameter real DAC_HALF     = 27.5e-9,
    parameter real DAC_ZERO     = 0.0,

    // integrator: VINT = VTOP + INTEG_OFFSET - INTEG_GAIN*Q/CF, inside its swing
    parameter real CF           = 10.56e-12,
    parameter real INTEG_GAIN   = 1.0,
    parameter real INTEG_OFFSET = 0.0,
    parameter real VINT_MIN     = 0.25,
    parameter real VINT_MAX     = 0.90,

    // sampler: VHOLD - VREF = VINT - VTOP + PEDESTAL + PEDESTAL_SLOPE*(VINT - VTOP), then
    // DROOP (V/s) while held
    parameter real PEDESTAL       = 0.0,
    parameter real PEDESTAL_SLOPE = 0.0,
    parameter real DROOP          = 0.0,

    // comparator: OVER when VHOLD - VREF exceeds COMP_OFFSET, COMP_DELAY (ns) after LATCH
    parameter real COMP_OFFSET  = 0.0,
    parameter real COMP_DELAY   = 5.0
) (
    input  real        VDD,
    input  real        VSS,
    input  real        VDDD,
    input  real        IBIAS,
    input  real        VCOL,
    input  real        VCOLP,
    input  real        VTOP,
    input  real        VRST,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL,
    input  logic       EXP,
    input  logic       RD,
    output real        VHOLD,
    output real        VREF,
    output logic [5:0] TRIM,
    output logic       CAL_DONE,
    output logic       CAL_ERR,

    // photodiode voltages, and the weight conductances (S) at S1 to S4
    input  real        PD1,
    input  real        PD2,
    input  real        PD3,
    input  real        PD4,
    input  real        G1,
    input  real        G2,
    input  real        G3,
    input  real        G4
);

    localparam real I_REF = 1e-6;
    localparam int  SOLVE_STEPS = 60;

    // trim search and frame phases
    logic sel, prst_n, pre, rst, flip, track, latch, half, over;

    trim_sar logic_core (
        .clk      (CLK),
        .rst_n    (RST_N),
        .cal      (CAL),
        .exp      (EXP),
        .rd       (RD),
        .over     (over),
        .sel      (sel),
        .prst_n   (prst_n),
        .pre      (pre),
        .rst      (rst),
        .flip     (flip),
        .track    (track),
        .latch    (latch),
        .half     (half),
        .trim     (TRIM),
        .cal_done (CAL_DONE),
        .cal_err  (CAL_ERR)
    );

    // pixel current, solved by bisection: the source node drops I/G below VDD
    function automatic real vsg(input real current);
        return PIXEL_VSG + PIXEL_SLOPE * $ln(current / I_REF) + PIXEL_RES * current;
    endfunction

    function automatic real pixel_current(input real g, input real vdd, input real vpd);
        real low, high, middle;
        low = 0.0;
        high = g * (vdd - vpd);
        if (high <= 0.0)
            return 0.0;
        for (int step = 0; step < SOLVE_STEPS; step++) begin
            middle = 0.5 * (low + high);
            if (g * (vdd - vpd - vsg(middle)) > middle)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // trim DAC
    function automatic real dac_current(input logic [5:0] code, input logic sink);
        return DAC_ZERO + (code[0] ? DAC_BIT0 : 0.0) + (code[1] ? DAC_BIT1 : 0.0)
             + (code[2] ? DAC_BIT2 : 0.0) + (code[3] ? DAC_BIT3 : 0.0)
             + (code[4] ? DAC_BIT4 : 0.0) + (code[5] ? DAC_BIT5 : 0.0)
             + (sink ? DAC_HALF : 0.0);
    endfunction

    // photodiodes sit at VRST while PRST holds them, and step by release_step when it lets go
    real release_step, clock_period, last_clock, integration_end;

    initial begin
        release_step = 0.0;
        clock_period = 100.0;
        last_clock = 0.0;
        integration_end = -1e9;
    end

    always @(posedge CLK) begin
        if (last_clock > 0.0)
            clock_period = $realtime - last_clock;
        last_clock = $realtime;
    end

    always @(negedge flip)
        integration_end = $realtime;

    // Calibration frames release PRST CYCLE_RELEASE cycles after the previous frame's
    // integration ends. Any other release comes at least one cycle later than that.
    always @(posedge prst_n)
        release_step = PIXEL_RELEASE
                     + ($realtime - integration_end < (logic_core.CYCLE_RELEASE + 0.5) * clock_period
                        ? PIXEL_RELEASE_BACK : 0.0);

    function automatic real photodiode(input real pd);
        return prst_n ? pd + release_step : VRST;
    endfunction

    real column_current;

    always @(sel or prst_n or release_step or TRIM or half or VDD or VRST
             or PD1 or PD2 or PD3 or PD4 or G1 or G2 or G3 or G4) begin
        column_current = 0.0;
        if (sel)
            column_current = pixel_current(G1, VDD, photodiode(PD1))
                           + pixel_current(G2, VDD, photodiode(PD2))
                           + pixel_current(G3, VDD, photodiode(PD3))
                           + pixel_current(G4, VDD, photodiode(PD4));
        column_current = column_current - dac_current(TRIM, half);
    end

    // integrated charge, with the current held constant between events
    real charge, present_current, last_time, vint;
    logic integrating;

    function automatic real clamp(input real value);
        if (value < VINT_MIN)
            return VINT_MIN;
        if (value > VINT_MAX)
            return VINT_MAX;
        return value;
    endfunction

    task automatic advance;
        if (integrating)
            charge = charge + present_current * ($realtime - last_time) * 1e-9;
        else
            charge = 0.0;
        last_time = $realtime;
        present_current = column_current;
        integrating = flip && !rst;
        vint = clamp(VTOP + INTEG_OFFSET - INTEG_GAIN * charge / CF);
    endtask

    initial begin
        charge = 0.0;
        present_current = 0.0;
        last_time = 0.0;
        integrating = 1'b0;
        vint = 0.8;
    end

    always @(column_current or flip or rst or VTOP)
        advance();

    // track and hold, with the held difference drifting by DROOP
    real held, hold_time;

    function automatic real sampled(input real value);
        return value - VTOP + PEDESTAL + PEDESTAL_SLOPE * (value - VTOP);
    endfunction

    initial begin
        held = 0.0;
        hold_time = 0.0;
    end

    always @(negedge track) begin
        advance();
        held = sampled(vint);
        hold_time = $realtime;
        VHOLD = VTOP + held;
    end

    always @(track or vint or VTOP) begin
        VREF = VTOP;
        if (track)
            VHOLD = VTOP + sampled(vint);
    end

    // Droop is applied every 10 ns of hold, which is finer than any read of the output.
    always #10 if (!track)
        VHOLD = VTOP + held + DROOP * ($realtime - hold_time) * 1e-9;

    // comparator, clocked in the calibration frames only
    // LATCH rises on the clock edge at which TRACK falls, so the decision waits for the hold.
    always @(posedge latch) begin
        #(COMP_DELAY);
        over = (VHOLD - VREF) > COMP_OFFSET;
    end

    initial over = 1'b0;

endmodule
