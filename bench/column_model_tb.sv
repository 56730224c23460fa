`timescale 1ns/1ps
// Real-number model through the sequence of the transistor run in bench/model_column.sp

module column_model_tb;

    localparam int PATTERNS = 4;
    localparam int PIXELS = 4;

    // sequence of the transistor run, times in ns, weights in S, drops in V
    real supply, logic_supply, cal_at;
    real expose_at [1:PATTERNS];
    real read_at [1:PATTERNS];
    real weight_at [1:PATTERNS];
    real weight [1:PATTERNS][1:PIXELS];
    real drop [1:PATTERNS][1:PIXELS];

    initial begin
        `include "model_sequence.svh"
    end

    // supplies and references as bench/models/references.spice sets them
    real vdd, vddd, vrst;
    real vss = 0.0, ibias = 1e-6, vcol = 0.35, vcolp = 0.35, vtop = 0.8;
    real pd [1:PIXELS];
    real g [1:PIXELS];

    logic clk = 1'b0, rst_n = 1'b0, cal = 1'b0, expose = 1'b0, rd = 1'b0;
    real vhold, vref;
    logic [5:0] trim;
    logic cal_done, cal_err;

    column_model #(
        `include "column_model_params.svh"
    ) dut (
        .VDD(vdd), .VSS(vss), .VDDD(vddd), .IBIAS(ibias), .VCOL(vcol), .VCOLP(vcolp),
        .VTOP(vtop), .VRST(vrst), .CLK(clk), .RST_N(rst_n), .CAL(cal), .EXP(expose), .RD(rd),
        .VHOLD(vhold), .VREF(vref), .TRIM(trim), .CAL_DONE(cal_done), .CAL_ERR(cal_err),
        .PD1(pd[1]), .PD2(pd[2]), .PD3(pd[3]), .PD4(pd[4]),
        .G1(g[1]), .G2(g[2]), .G3(g[3]), .G4(g[4])
    );

    // clock as the deck's pulse, rising edges at 50.5 ns + k*100 ns
    initial begin
        #50.5;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    initial begin
        #0;
        vdd = supply;
        vddd = logic_supply;
        vrst = supply - 0.50;
        for (int k = 1; k <= PIXELS; k++) begin
            pd[k] = vrst;
            g[k] = weight[1][k];
        end
        #301 rst_n = 1'b1;
    end

    initial begin
        #0;
        #(cal_at) cal = 1'b1;
        #300 cal = 1'b0;
    end

    // weights before each exposure, then EXP and RD with the drops achieved on transistors
    task automatic read_pattern(input int p);
        if (p > 1) begin
            #(weight_at[p] - $realtime);
            for (int k = 1; k <= PIXELS; k++) begin
                g[k] = weight[p][k];
                pd[k] = vrst;
            end
        end
        #(expose_at[p] - $realtime) expose = 1'b1;
        #200 expose = 1'b0;
        #(read_at[p] - $realtime);
        for (int k = 1; k <= PIXELS; k++)
            pd[k] = vrst - drop[p][k];
        rd = 1'b1;
        #200 rd = 1'b0;
    endtask

    initial begin
        #0;
        for (int p = 1; p <= PATTERNS; p++)
            read_pattern(p);
    end

    // results 200 ns after the fall of TRACK: the residual frame and each read
    int track_falls = 0;
    int reads = 0;

    always @(negedge dut.track) if ($realtime > cal_at) begin
        track_falls++;
        if (track_falls == 9) begin
            #200;
            $display("out_residual = %.9e", vref - vhold);
            $display("code = %0d", trim);
            $display("cal_done = %0d", cal_done);
            $display("cal_err = %0d", cal_err);
        end else if (track_falls > 9) begin
            reads++;
            #200;
            $display("out_read%0d = %.9e", reads, vref - vhold);
            if (reads == PATTERNS)
                $finish;
        end
    end

    // a sequence that never finishes its reads ends here
    initial begin
        #0;
        #(read_at[PATTERNS] + 3000);
        $display("model bench: %0d of %0d reads", reads, PATTERNS);
        $finish;
    end

endmodule
