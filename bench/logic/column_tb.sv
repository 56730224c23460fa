`timescale 1ns/1ps
// Self-checking testbench of the trim search around the column model.

module column_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real WINDOW = 1e-6;
    localparam real FULL_SCALE_A = 5.28e-6;
    localparam int  FRAME_CYCLES = 15;
    localparam int  RELEASE_CYCLES = 2;
    localparam int  TIMEOUT_CYCLES = 400;

    // The sink instance's DAC draws an extra 110 nA at every code, so that a dark column can
    // sit below the trim range, which the pixels alone can never reach.
    localparam real SINK_ZERO = 110e-9;

    // supplies and references
    localparam real SUPPLY = 1.2;

`include "column_instance.svh"

    // copy of the model with the extra sink
    real        sink_vhold, sink_vref;
    logic [5:0] sink_trim;
    logic       sink_done, sink_err;

    column_model #(
`include "column_model_params.svh"
    ) dut_sink (
        .VDD(vdd), .VSS(vss), .VDDD(vddd), .IBIAS(ibias), .VCOL(vcol), .VCOLP(vcolp),
        .VTOP(vtop), .VRST(vrst), .CLK(clk), .RST_N(rst_n), .CAL(cal), .EXP(exposure),
        .RD(rd), .VHOLD(sink_vhold), .VREF(sink_vref), .TRIM(sink_trim),
        .CAL_DONE(sink_done), .CAL_ERR(sink_err), .PD1(pd[0]), .PD2(pd[1]), .PD3(pd[2]),
        .PD4(pd[3]), .G1(weight[0]), .G2(weight[1]), .G3(weight[2]), .G4(weight[3])
    );

    defparam dut_sink.DAC_ZERO = SINK_ZERO;

    // A third copy steps its photodiodes at each release (12 mV, and -3 mV more straight after
    // an integration), so that the bench sees which releases the model counts as back-to-back.
    localparam real RELEASE_STEP = 12e-3;
    localparam real RELEASE_BACK = -3e-3;

    real        release_vhold, release_vref;
    logic [5:0] release_trim;
    logic       release_done, release_err;

    column_model #(
`include "column_model_params.svh"
    ) dut_release (
        .VDD(vdd), .VSS(vss), .VDDD(vddd), .IBIAS(ibias), .VCOL(vcol), .VCOLP(vcolp),
        .VTOP(vtop), .VRST(vrst), .CLK(clk), .RST_N(rst_n), .CAL(cal), .EXP(exposure),
        .RD(rd), .VHOLD(release_vhold), .VREF(release_vref), .TRIM(release_trim),
        .CAL_DONE(release_done), .CAL_ERR(release_err), .PD1(pd[0]), .PD2(pd[1]), .PD3(pd[2]),
        .PD4(pd[3]), .G1(weight[0]), .G2(weight[1]), .G3(weight[2]), .G4(weight[3])
    );

    defparam dut_release.PIXEL_RELEASE = RELEASE_STEP;
    defparam dut_release.PIXEL_RELEASE_BACK = RELEASE_BACK;

    // test patterns, weights in uS and drops in V
    real pattern_weight [4][4] = '{'{4.40, 1.05, 3.88, 5.52}, '{2.00, 6.00, 3.80, 4.40},
                                   '{2.90, 5.28, 3.00, 3.80}, '{2.48, 5.50, 1.12, 5.20}};
    real pattern_drop [4][4] = '{'{0.100, 0.200, 0.250, 0.125}, '{0.200, 0.105, 0.050, 0.200},
                                 '{0.100, 0.250, 0.200, 0.250}, '{0.250, 0.080, 0.250, 0.025}};

    // bookkeeping
    int checks = 0, failures = 0, known_misses = 0;

    function automatic string verdict(input bit ok);
        return ok ? "pass" : "FAIL";
    endfunction

    task automatic check_int(input string name, input int expected, input int got);
        checks++;
        if (expected != got)
            failures++;
        $display("check %s: expected %0d, got %0d, %s", name, expected, got, verdict(expected == got));
    endtask

    task automatic check_bit(input string name, input logic expected, input logic got);
        checks++;
        if (got !== expected)
            failures++;
        $display("check %s: expected %b, got %b, %s", name, expected, got, verdict(got === expected));
    endtask

    task automatic check_current(input string name, input real expected, input string basis,
                                 input real tolerance, input string reason, input real got);
        bit ok;
        ok = got >= expected - tolerance && got <= expected + tolerance;
        checks++;
        if (!ok)
            failures++;
        $display("check %s: expected %.4f uA (%s) within %.4f uA (%s), got %.4f uA, %s",
                 name, expected * 1e6, basis, tolerance * 1e6, reason, got * 1e6, verdict(ok));
    endtask

    task automatic check_step(input string name, input real expected, input real got);
        bit ok;
        ok = got >= expected - 1e-9 && got <= expected + 1e-9;
        checks++;
        if (!ok)
            failures++;
        $display("check %s: expected %.3f mV, got %.3f mV, %s", name, expected * 1e3, got * 1e3,
                 verdict(ok));
    endtask

`include "model_equations.svh"

`include "column_drive.svh"

    task automatic light(input int pattern);
        for (int k = 0; k < 4; k++)
            pd[k] = vrst - pattern_drop[pattern][k];
    endtask

    // one wrong decision, forced on the comparator output in one search frame
    logic wrong_decision;

    task automatic flip_decision(input int frame);
        forever begin
            @(posedge dut.latch);
            if (dut.logic_core.frame == frame)
                break;
        end
        #(dut.COMP_DELAY + 1.0);
        wrong_decision = !dut.over;
        force dut.over = wrong_decision;
        @(posedge clk);
        #1;
        release dut.over;
    endtask

    // requests that reach the sequencer during a calibration or a read
    int requests_in_cal = 0, requests_in_read = 0;

    always @(posedge clk) begin
        if (dut.logic_core.cal_request || dut.logic_core.exp_request || dut.logic_core.rd_request) begin
            if (dut.logic_core.state == 2'd2)
                requests_in_cal++;
            if (dut.logic_core.state == 2'd3)
                requests_in_read++;
        end
    end

    // frame edges, and the frames and releases seen since a case cleared the counts
    realtime sel_rise = 0.0, pre_rise = 0.0, flip_fall = 0.0;
    int      track_pulses = 0, releases = 0;

    always @(posedge dut.sel) sel_rise = $realtime;
    always @(posedge dut.pre) pre_rise = $realtime;
    always @(negedge dut.flip) flip_fall = $realtime;
    always @(posedge dut.track) track_pulses++;
    always @(posedge dut.prst_n) releases++;

    function automatic int cycles_since(input realtime then);
        return $rtoi(($realtime - then) / CLOCK_PERIOD + 0.5);
    endfunction

    // Release of PRST in calibration frame frame_index, or the next release where it is
    // negative: cycles from the frame's start, the release step of dut_release, and the
    // cycles on to FLIP. A frame starts where SEL rises from idle, or where PRE rises and
    // the previous frame's FLIP falls. Each wait ends after TIMEOUT_CYCLES, so that a
    // frame that never comes is a failed check rather than a hung bench.
    task automatic release_timing(input string name, input int frame_index, input int flip_cycles,
                                  input real step);
        realtime released;
        int      from_sel, from_pre, from_integration, to_flip;
        real     seen_step;
        bit      found_release, found_flip;
        found_release = 1'b0;
        found_flip = 1'b0;
        fork
            begin
                forever begin
                    @(posedge dut.prst_n);
                    if (frame_index < 0
                        || (dut.logic_core.state == 2'd2 && dut.logic_core.frame == frame_index))
                        break;
                end
                released = $realtime;
                from_sel = cycles_since(sel_rise);
                from_pre = cycles_since(pre_rise);
                from_integration = cycles_since(flip_fall);
                found_release = 1'b1;
                #1;
                seen_step = dut_release.release_step;
                @(posedge dut.flip);
                to_flip = cycles_since(released);
                found_flip = 1'b1;
            end
            clocks(TIMEOUT_CYCLES);
        join_any
        disable fork;

        check_bit({name, ".released"}, 1'b1, found_release);
        if (!found_release)
            return;
        if (frame_index > 0) begin
            check_int({name, ".release_after_frame_start"}, RELEASE_CYCLES, from_pre);
            check_int({name, ".release_after_integration"}, RELEASE_CYCLES, from_integration);
        end else begin
            check_int({name, ".release_after_sel"}, RELEASE_CYCLES, from_sel);
        end
        check_step({name, ".release_step"}, step, seen_step);
        check_int({name, ".flip_after_release"}, flip_cycles, found_flip ? to_flip : -1);
    endtask

    // VREF - VHOLD just after the next fall of TRACK; zero when none comes in TIMEOUT_CYCLES
    task automatic capture_read(output real result);
        result = 0.0;
        fork
            begin
                @(negedge dut.track);
                #1;
                result = vref - vhold;
            end
            clocks(TIMEOUT_CYCLES);
        join_any
        disable fork;
    endtask

    // EXP, and RD delay cycles after it, each held for three cycles
    task automatic expose_and_read(input int delay);
        fork
            pulse(EXP_IN);
            begin
                @(negedge clk);
                repeat (delay)
                    @(negedge clk);
                drive(RD_IN, 1'b1);
                clocks(3);
                @(negedge clk);
                drive(RD_IN, 1'b0);
            end
        join
    endtask

    // SEL low again, then two frames' time in which nothing may start
    task automatic wait_idle();
        int waited;
        waited = 0;
        while (dut.sel && waited < TIMEOUT_CYCLES) begin
            @(posedge clk);
            waited++;
        end
        clocks(2 * FRAME_CYCLES);
    endtask

    int   reference_code;
    real  reference_read;
    logic captured_half;
    int   captured_code;

    // TRIM and the sink during the verify frame of the running calibration
    task automatic capture_verify();
        forever begin
            @(posedge dut.flip);
            if (dut.logic_core.state == 2'd2 && dut.logic_core.frame == 4'd7)
                break;
        end
        captured_code = trim;
        captured_half = dut.half;
    endtask

    initial begin : cases
        int cycles, expected_code, reference_cycles;
        real dark, ideal, products, got, lit, result;
        string name;

        darken();
        for (int k = 0; k < 4; k++)
            weight[k] = 0.0;
        clocks(3);
        reset_column();

        // Test patterns: calibration with the weights, then a read. The search frames see the
        // photodiodes at VRST plus both release steps and the read after EXP only the first.
        for (int pattern = 0; pattern < 4; pattern++) begin
            dark = 0.0;
            ideal = 0.0;
            products = 0.0;
            for (int k = 0; k < 4; k++) begin
                weight[k] = pattern_weight[pattern][k] * 1e-6;
                dark += pixel_current(weight[k], vrst + dut.PIXEL_RELEASE + dut.PIXEL_RELEASE_BACK);
                lit = pixel_current(weight[k], vrst - pattern_drop[pattern][k] + dut.PIXEL_RELEASE);
                ideal += weight[k] * pattern_drop[pattern][k];
                products += lit - pixel_current(weight[k], vrst + dut.PIXEL_RELEASE + dut.PIXEL_RELEASE_BACK);
            end
            darken();
            expected_code = search_code(dark, dut.DAC_ZERO);
            calibrate(cycles);
            name = $sformatf("pattern%0d", pattern + 1);
            check_bit({name, ".cal_done"}, 1'b1, cal_done);
            check_bit({name, ".cal_err"}, 1'b0, cal_err);
            check_int({name, ".code"}, expected_code, trim);
            light(pattern);
            read_frame(result);
            got = read_current(result);
            darken();
            check_current({name, ".read"}, products,
                          $sformatf("ideal sum %.4f uA less %.4f uA to the multiplier's Vsg(I) and the release steps",
                                    ideal * 1e6, (ideal - products) * 1e6),
                          residual_bound(expected_code), "what a correct trim leaves", got);
            if (pattern == 1) begin
                reference_code = trim;
                reference_read = got;
                reference_cycles = cycles;
            end
        end

        // every final code, the offset 0.3 of a step above it
        for (int code = 0; code < 64; code++) begin
            set_dark(dark_above(code, 0.3, dut.DAC_ZERO));
            calibrate(cycles);
            check_int($sformatf("code%0d.code", code), code, trim);
            check_bit($sformatf("code%0d.cal_err", code), 1'b0, cal_err);
        end

        // 20.99 LSB: code 20, verify at 21 with the half-LSB sink
        set_dark(dark_above(20, 0.99, dut.DAC_ZERO));
        fork
            calibrate(cycles);
            capture_verify();
        join
        check_int("lsb20_99.code", 20, trim);
        check_int("lsb20_99.verify_code", 21, captured_code);
        check_bit("lsb20_99.verify_half", 1'b1, captured_half);
        check_bit("lsb20_99.cal_err", 1'b0, cal_err);

        // both ends of the range and beyond them
        set_dark(dark_above(0, 0.3, dut.DAC_ZERO));
        calibrate(cycles);
        check_int("range_low.code", 0, trim);
        check_bit("range_low.cal_err", 1'b0, cal_err);

        set_dark(dark_above(63, 0.3, dut.DAC_ZERO));
        calibrate(cycles);
        check_int("range_high.code", 63, trim);
        check_bit("range_high.cal_err", 1'b0, cal_err);

        set_dark(dark_above(63, 1.5, dut.DAC_ZERO));
        calibrate(cycles);
        check_int("above_range.code", 63, trim);
        check_bit("above_range.cal_err", 1'b1, cal_err);

        set_dark(dark_above(63, 6.0, dut.DAC_ZERO));
        calibrate(cycles);
        check_int("far_above_range.code", 63, trim);
        check_bit("far_above_range.cal_err", 1'b1, cal_err);

        // below the range on the sink instance: 0.3 of an LSB, then no pixel current at all
        set_dark(dark_above(0, -0.3, SINK_ZERO));
        calibrate(cycles);
        check_int("below_range.code", 0, sink_trim);
        check_bit("below_range.cal_err", 1'b1, sink_err);

        set_dark(0.0);
        calibrate(cycles);
        check_int("far_below_range.code", 0, sink_trim);
        check_bit("far_below_range.cal_err", 1'b1, sink_err);

        // One search decision forced wrong, 33.3 LSB dark. Dropping bit 5 leaves 31, whose
        // verify frame reads under-trimmed, so CAL_ERR must rise.
        set_dark(dark_above(33, 0.3, dut.DAC_ZERO));
        fork
            calibrate(cycles);
            flip_decision(1);
        join
        $display("note wrong_drop: code %0d after bit 5 was dropped", trim);
        check_bit("wrong_drop.cal_err", 1'b1, cal_err);

        // Keeping bit 4 wrongly leaves code 48, 14.7 LSB above the offset. The verify frame at
        // 49 with the sink reads over-trimmed as it should, so nothing flags it: a listed miss.
        fork
            calibrate(cycles);
            flip_decision(2);
        join
        if (cal_err === 1'b1) begin
            $display("miss wrong_keep.cal_err: expected 1, got 1 (code %0d), no longer missed", trim);
        end else begin
            known_misses++;
            $display("miss wrong_keep.cal_err: expected 1, got %b (code %0d, offset 33.3 LSB), listed miss",
                     cal_err, trim);
        end

        // EXP, RD and CAL during a calibration
        for (int k = 0; k < 4; k++)
            weight[k] = pattern_weight[1][k] * 1e-6;
        darken();
        requests_in_cal = 0;
        fork
            calibrate(cycles);
            begin
                clocks(2 * FRAME_CYCLES + 5);
                pulse(EXP_IN);
                clocks(FRAME_CYCLES);
                pulse(RD_IN);
                clocks(FRAME_CYCLES + 3);
                pulse(CAL_IN);
                clocks(2 * FRAME_CYCLES);
                pulse(RD_IN);
            end
        join
        check_int("inputs_in_cal.requests_seen", 4, requests_in_cal);
        check_int("inputs_in_cal.code", reference_code, trim);
        check_bit("inputs_in_cal.cal_err", 1'b0, cal_err);
        check_int("inputs_in_cal.cycles", reference_cycles, cycles);
        clocks(2 * FRAME_CYCLES);
        check_bit("inputs_in_cal.idle_after", 1'b0, dut.sel);

        // CAL, EXP and RD during a read
        light(1);
        requests_in_read = 0;
        fork
            read_frame(result);
            begin
                wait (dut.logic_core.state == 2'd3);
                clocks(1);
                pulse(CAL_IN);
                pulse(EXP_IN);
                pulse(RD_IN);
            end
        join
        darken();
        got = read_current(result);
        check_int("inputs_in_read.requests_seen", 3, requests_in_read);
        check_current("inputs_in_read.read", reference_read, "the undisturbed read of pattern 2",
                      1e-4 * FULL_SCALE_A, "0.01 %FS", got);
        clocks(2 * FRAME_CYCLES);
        check_bit("inputs_in_read.cal_done", 1'b1, cal_done);
        check_int("inputs_in_read.code", reference_code, trim);
        check_bit("inputs_in_read.idle_after", 1'b0, dut.sel);

        // PRST released at the start of cycle 2, in a calibration frame from idle and in one
        // straight after another
        darken();
        fork
            calibrate(cycles);
            release_timing("release_cal_offset", 0, 2, RELEASE_STEP);
            release_timing("release_cal_search", 3, 2, RELEASE_STEP + RELEASE_BACK);
        join
        check_int("release_cal.code", reference_code, trim);

        // a read from idle resets the photodiodes for two cycles of its own
        light(1);
        track_pulses = 0;
        releases = 0;
        fork
            pulse(RD_IN);
            release_timing("read_idle", -1, 2, RELEASE_STEP);
            capture_read(result);
        join
        wait_idle();
        darken();
        check_int("read_idle.frames", 1, track_pulses);
        check_int("read_idle.releases", 1, releases);
        check_current("read_idle.read", reference_read, "the read of pattern 2 after EXP",
                      1e-4 * FULL_SCALE_A, "0.01 %FS", read_current(result));

        // RD 0 to 3 cycles after EXP. An RD while PRST still holds the photodiodes waits for
        // the release, so every case gives one read frame, FLIP three cycles after the release.
        for (int delay = 0; delay < 4; delay++) begin
            name = $sformatf("rd_%0d_after_exp", delay);
            light(1);
            track_pulses = 0;
            releases = 0;
            fork
                expose_and_read(delay);
                release_timing(name, -1, 3, RELEASE_STEP);
                capture_read(result);
            join
            wait_idle();
            darken();
            check_int({name, ".frames"}, 1, track_pulses);
            check_int({name, ".releases"}, 1, releases);
            check_current({name, ".read"}, reference_read, "the read of pattern 2 after EXP",
                          1e-4 * FULL_SCALE_A, "0.01 %FS", read_current(result));
        end

        // a second CAL recalibrates to the same code
        fork
            calibrate(cycles);
            begin
                clocks(3 * FRAME_CYCLES);
                check_bit("second_cal.done_low_during", 1'b0, cal_done);
            end
        join
        check_int("second_cal.code", reference_code, trim);
        check_bit("second_cal.cal_err", 1'b0, cal_err);
        check_bit("second_cal.cal_done", 1'b1, cal_done);

        // RST_N in the middle of a calibration, off the clock edge
        pulse(CAL_IN);
        clocks(4 * FRAME_CYCLES + 6);
        #(CLOCK_PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_int("reset_in_cal.trim", 0, trim);
        check_bit("reset_in_cal.cal_done", 1'b0, cal_done);
        check_bit("reset_in_cal.cal_err", 1'b0, cal_err);
        check_bit("reset_in_cal.sel", 1'b0, dut.sel);
        check_bit("reset_in_cal.prst_n", 1'b0, dut.prst_n);
        check_bit("reset_in_cal.pre", 1'b1, dut.pre);
        check_bit("reset_in_cal.rst", 1'b1, dut.rst);
        check_bit("reset_in_cal.flip", 1'b0, dut.flip);
        check_bit("reset_in_cal.track", 1'b0, dut.track);
        check_bit("reset_in_cal.latch", 1'b0, dut.latch);
        check_bit("reset_in_cal.half", 1'b0, dut.half);
        clocks(3);
        @(negedge clk);
        rst_n = 1'b1;
        clocks(2);
        calibrate(cycles);
        check_int("reset_in_cal.code_after", reference_code, trim);
        check_bit("reset_in_cal.cal_done_after", 1'b1, cal_done);
        check_bit("reset_in_cal.cal_err_after", 1'b0, cal_err);

        $display("checks = %0d", checks);
        $display("known_misses = %0d", known_misses);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung sequence ends the run without the figures, so the bench fails
    initial begin
        #(5e6);
        $display("column_tb: no end by 5 ms of simulated time");
        $fatal(1);
    end

endmodule
