`timescale 1ns/1ps
// Column linearity of the model over the weight and drop plane, one CSV line a point.

module linearity_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real WINDOW = 1e-6;
    localparam int  TIMEOUT_CYCLES = 400;
    localparam real SUPPLY = 1.2;

    // plane of the pixel bench: 1 to 6 uS and 0 to 0.25 V, 11 points each
    localparam int  WEIGHTS = 11;
    localparam int  DROPS = 11;
    localparam real WEIGHT_STEP = 0.5e-6;
    localparam real DROP_STEP = 0.025;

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

    initial begin
        string path;
        int file, cycles;
        real g, drop, result;

        if (!$value$plusargs("out=%s", path))
            path = "linearity.csv";
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "linearity_tb: cannot write %s", path);
        $fdisplay(file, "weight_s,drop_v,result_v,code,cal_err");

        darken();
        reset_column();
        for (int i = 0; i < WEIGHTS; i++) begin
            g = 1e-6 + WEIGHT_STEP * i;
            for (int k = 0; k < 4; k++)
                weight[k] = g;
            darken();
            calibrate(cycles);
            for (int j = 0; j < DROPS; j++) begin
                drop = DROP_STEP * j;
                for (int k = 0; k < 4; k++)
                    pd[k] = vrst - drop;
                read_frame(result);
                darken();
                $fdisplay(file, "%.6e,%.6e,%.9e,%0d,%0d", g, drop, result, trim, cal_err);
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
