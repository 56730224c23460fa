`timescale 1ns/1ps
// Reset test of trim_sar alone: no output may be unknown once RST_N is asserted.

module reset_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam int  SEED = 20240;
    localparam int  RANDOM_RUNS = 400;
    localparam int  SET_RUNS = 400;
    localparam int  RELEASE_CYCLES = 20;

    logic       clk, rst_n, cal, exposure, rd, over;
    logic       sel, prst_n, pre, rst, flip, track, latch, half, cal_done, cal_err;
    logic [5:0] trim;

    trim_sar dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .exp(exposure), .rd(rd), .over(over),
        .sel(sel), .prst_n(prst_n), .pre(pre), .rst(rst), .flip(flip), .track(track),
        .latch(latch), .half(half), .trim(trim), .cal_done(cal_done), .cal_err(cal_err)
    );

    logic [15:0] outputs;
    assign outputs = {sel, prst_n, pre, rst, flip, track, latch, half, trim, cal_done, cal_err};

    int seed = SEED;
    int unknown_outputs = 0, checks = 0, resets = 0, reported = 0;
    int state_count [4] = '{0, 0, 0, 0};

    function automatic int unknown_bits(input logic [15:0] value);
        int count;
        count = 0;
        for (int k = 0; k < 16; k++)
            if (value[k] !== 1'b0 && value[k] !== 1'b1)
                count++;
        return count;
    endfunction

    // Each unknown output bit counts once; the first few failing checks are printed in full.
    task automatic check_outputs(input string when);
        int count;
        count = unknown_bits(outputs);
        checks++;
        unknown_outputs += count;
        if (count > 0 && reported < 20) begin
            reported++;
            $display("check %s: expected 0 unknown output bits, got %0d (outputs %b)", when, count, outputs);
        end
    endtask

    // a random bit, unknown one time in unknown_in
    function automatic logic random_bit(input int unknown_in);
        if (unknown_in > 0 && $urandom_range(unknown_in - 1, 0) == 0)
            return 1'bx;
        return $urandom_range(1, 0);
    endfunction

    function automatic logic [5:0] random_bits(input int unknown_in);
        logic [5:0] value;
        for (int k = 0; k < 6; k++)
            value[k] = random_bit(unknown_in);
        return value;
    endfunction

    task automatic random_inputs(input int unknown_in);
        cal = random_bit(unknown_in);
        exposure = random_bit(unknown_in);
        rd = random_bit(unknown_in);
        over = random_bit(unknown_in);
    endtask

    task automatic idle_inputs();
        cal = 1'b0;
        exposure = 1'b0;
        rd = 1'b0;
        over = 1'b0;
    endtask

    // RST_N asserted off the clock edge, held two cycles, then released and watched
    task automatic reset_and_watch(input string kind, input int unknown_in);
        #($urandom_range(CLOCK_PERIOD - 2, 1));
        if (!$isunknown(dut.state))
            state_count[dut.state]++;
        rst_n = 1'b0;
        resets++;
        #1;
        check_outputs({kind, ", reset asserted"});
        hold_and_release(kind, unknown_in);
    endtask

    task automatic hold_and_release(input string kind, input int unknown_in);
        repeat (2) begin
            @(negedge clk);
            random_inputs(unknown_in);
            @(posedge clk);
            #1;
            check_outputs({kind, ", reset held"});
        end
        @(negedge clk);
        idle_inputs();
        rst_n = 1'b1;
        repeat (RELEASE_CYCLES) begin
            @(posedge clk);
            #1;
            check_outputs({kind, ", after release"});
        end
    endtask

    // Inputs follow a random walk of pulses, so that calibrations and reads start and stop.
    task automatic random_run(input int cycles, input int unknown_in);
        repeat (cycles) begin
            @(negedge clk);
            if ($urandom_range(7, 0) == 0)
                cal = random_bit(unknown_in);
            if ($urandom_range(7, 0) == 0)
                exposure = random_bit(unknown_in);
            if ($urandom_range(7, 0) == 0)
                rd = random_bit(unknown_in);
            over = random_bit(unknown_in);
        end
    endtask

    // Every register of trim_sar set to a random value, unknown bits among them, by writing it
    // between clock edges. The state register gets one of its four named values, which are all
    // its encodings, because an enum takes only its own constants; its unknown value is the
    // power-up case.
    task automatic set_registers(input int unknown_in);
        case (random_bits(0) % 4)
            0: dut.state = dut.IDLE;
            1: dut.state = dut.EXPOSED;
            2: dut.state = dut.CALIBRATE;
            default: dut.state = dut.READ;
        endcase
        dut.cycle = random_bits(unknown_in);
        dut.frame = random_bits(unknown_in);
        dut.result = random_bits(unknown_in);
        dut.trim = random_bits(unknown_in);
        dut.half = random_bit(unknown_in);
        dut.cal_done = random_bit(unknown_in);
        dut.cal_err = random_bit(unknown_in);
        dut.cal_sync = random_bits(unknown_in);
        dut.exp_sync = random_bits(unknown_in);
        dut.rd_sync = random_bits(unknown_in);
        dut.sel = random_bit(unknown_in);
        dut.prst_n = random_bit(unknown_in);
        dut.pre = random_bit(unknown_in);
        dut.rst = random_bit(unknown_in);
        dut.flip = random_bit(unknown_in);
        dut.track = random_bit(unknown_in);
        dut.latch = random_bit(unknown_in);
    endtask

    // The clock stays unknown until the power-up reset has been asserted, so that no edge
    // can set a register before it.
    logic clock_on = 1'b0;

    initial begin
        clk = 1'bx;
        wait (clock_on);
        clk = 1'b0;
        forever #(CLOCK_PERIOD / 2) clk = !clk;
    end

    initial begin
        void'($urandom(seed));

        // power-up: every register, input and the clock unknown, RST_N from unknown to asserted
        rst_n = 1'bx;
        {cal, exposure, rd, over} = 'x;
        #(0.3 * CLOCK_PERIOD);
        rst_n = 1'b0;
        resets++;
        #1;
        check_outputs("power-up, reset asserted");
        clock_on = 1'b1;
        hold_and_release("power-up", 1);

        // from states reached by random inputs, some of them unknown
        for (int run = 0; run < RANDOM_RUNS; run++) begin
            random_run($urandom_range(400, 1), run % 4 == 3 ? 8 : 0);
            reset_and_watch("random inputs", run % 4 == 3 ? 8 : 0);
        end

        // from random register values, then a few random cycles
        for (int run = 0; run < SET_RUNS; run++) begin
            @(negedge clk);
            set_registers(run % 2 == 1 ? 3 : 0);
            random_run($urandom_range(20, 0), 0);
            reset_and_watch("set registers", 0);
        end

        $display("reset test: %0d resets, %0d checks, %0d unknown output bits (seed %0d)",
                 resets, checks, unknown_outputs, SEED);
        $display("reset test: states at reset: idle %0d, exposed %0d, calibrate %0d, read %0d",
                 state_count[0], state_count[1], state_count[2], state_count[3]);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
