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

`include "column_instance.svh"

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
