`timescale 1ns/1ps
// Frame timing of the column model for the datasheet, dumped to the VCD named by +vcd=PATH.

module frame_timing_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real WINDOW = 1e-6;
    localparam int  TIMEOUT_CYCLES = 400;
    localparam real SUPPLY = 1.2;

`include "column_instance.svh"

`include "model_equations.svh"

`include "column_drive.svh"

    // pattern 1
    real pattern_weight [4] = '{4.40e-6, 1.05e-6, 3.88e-6, 5.52e-6};
    real pattern_drop [4] = '{0.100, 0.200, 0.250, 0.125};

    // the datasheet's signal names
    wire       CLK = clk, CAL = cal, EXP = exposure, RD = rd, CAL_DONE = cal_done;
    wire       SEL = dut.sel, PRST_N = dut.prst_n, PRE = dut.pre, RST = dut.rst;
    wire       FLIP = dut.flip, TRACK = dut.track, LATCH = dut.latch, HALF = dut.half;
    wire [5:0] TRIM = trim;

    initial begin
        string path;
        int cycles;
        real result;

        if (!$value$plusargs("vcd=%s", path))
            path = "frame_timing.vcd";
        $dumpfile(path);
        $dumpvars(0, CLK, CAL, EXP, RD, SEL, PRST_N, PRE, RST, FLIP, TRACK, LATCH, HALF, TRIM, CAL_DONE);

        for (int k = 0; k < 4; k++)
            weight[k] = pattern_weight[k];
        darken();
        reset_column();
        calibrate(cycles);
        for (int k = 0; k < 4; k++)
            pd[k] = vrst - pattern_drop[k];
        read_frame(result);
        clocks(3);
        $display("frame timing: code %0d, read %.4f V", trim, result);
        $finish;
    end

endmodule
