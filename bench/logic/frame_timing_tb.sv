`timescale 1ns/1ps
// Frame timing of the column model for the datasheet, dumped to the VCD named by +vcd=PATH.

module frame_timing_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real WINDOW = 1e-6;
    localparam int  TIMEOUT_CYCLES = 400;
    localparam real SUPPLY = 1.2;

    real vdd = SUPPLY, vddd = SUPPLY, vss = 0.0, ibias = 1e-6;
    real vcol = 0.35, vcolp = 0.35, vtop = 0.8, vrst = SUPPLY - 0.5;

    logic clk = 1'b0, rst_n = 1'b0, cal = 1'b0, exposure = 1'b0, rd = 1'b0;
    real  pd [4];
    real  weight [4];

    always #(CLOCK_PERIOD / 2) clk = !clk;

    real        vhold, vref;
    logic [5:0] trim;
    logic       cal_done, cal_err;

    column_model #(
`include "column_model_params.svh"
    ) dut (
        .VDD(vdd), .VSS(vss), .VDDD(vddd), .IBIAS(ibias), .VCOL(vcol), .VCOLP(vcolp),
        .VTOP(vtop), .VRST(vrst), .CLK(clk), .RST_N(rst_n), .CAL(cal), .EXP(exposure),
        .RD(rd), .VHOLD(vhold), .VREF(vref), .TRIM(trim), .CAL_DONE(cal_done),
        .CAL_ERR(cal_err), .PD1(pd[0]), .PD2(pd[1]), .PD3(pd[2]), .PD4(pd[3]),
        .G1(weight[0]), .G2(weight[1]), .G3(weight[2]), .G4(weight[3])
    );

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
