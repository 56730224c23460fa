// Supplies, references, requests, clock and the model under test of the logic testbenches;
// the includer sets SUPPLY and CLOCK_PERIOD.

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
