`timescale 1ns/1ps
// Calibration of the model over a sweep of dark offsets, one CSV line an offset.

module calsweep_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real WINDOW = 1e-6;
    localparam int  TIMEOUT_CYCLES = 400;
    localparam real SUPPLY = 1.2;

    // offsets in LSB of the instance's DAC, from below code 0 to above code 63
    localparam real FIRST_LSB = -3.0;
    localparam real STEP_LSB = 0.1;
    localparam int  POINTS = 701;

    // The DAC's zero current is raised to 1 uA, so that offsets below the range, which
    // pixels alone never give, come from weights. Only the net offset counts for the search.
    localparam real SINK_ZERO = 1e-6;

`include "column_instance.svh"

    defparam dut.DAC_ZERO = SINK_ZERO;

`include "model_equations.svh"

`include "column_drive.svh"

    // VREF - VHOLD of the residual frame, the last of a calibration
    real residual;

    task automatic capture_residual();
        forever begin
            @(posedge dut.flip);
            if (dut.logic_core.state == 2'd2 && dut.logic_core.frame == 4'd8)
                break;
        end
        @(negedge dut.track);
        #1;
        residual = vref - vhold;
    endtask

    initial begin
        string path;
        int file, cycles;
        real offset, dark;

        if (!$value$plusargs("out=%s", path))
            path = "calsweep.csv";
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "calsweep_tb: cannot write %s", path);
        $fdisplay(file, "offset_lsb,code,cal_done,cal_err,residual_v");

        darken();
        reset_column();
        for (int point = 0; point < POINTS; point++) begin
            offset = FIRST_LSB + STEP_LSB * point;
            dark = threshold() + SINK_ZERO + offset * dut.DAC_BIT0;
            if (dark < 0.0)
                $fatal(1, "calsweep_tb: offset %.2f LSB needs a negative pixel current", offset);
            set_dark(dark);
            fork
                calibrate(cycles);
                capture_residual();
            join
            $fdisplay(file, "%.4f,%0d,%0d,%0d,%.9e", offset, trim, cal_done, cal_err, residual);
        end
        $fclose(file);
        $finish;
    end

endmodule
