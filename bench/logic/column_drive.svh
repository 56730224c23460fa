// Stimulus of the column model for the testbenches; the includer declares the signals and dut.

task automatic set_dark(input real dark);
    for (int k = 0; k < 4; k++) begin
        weight[k] = weight_for(dark);
        pd[k] = vrst;
    end
endtask

task automatic clocks(input int count);
    repeat (count) @(posedge clk);
endtask

// Inputs move on the falling clock edge, half a cycle away from the registers.
typedef enum {CAL_IN, EXP_IN, RD_IN} request_t;

task automatic drive(input request_t line, input logic level);
    case (line)
        CAL_IN: cal = level;
        EXP_IN: exposure = level;
        RD_IN:  rd = level;
    endcase
endtask

task automatic pulse(input request_t line);
    @(negedge clk);
    drive(line, 1'b1);
    clocks(3);
    @(negedge clk);
    drive(line, 1'b0);
endtask

task automatic reset_column();
    @(negedge clk);
    rst_n = 1'b0;
    clocks(2);
    @(negedge clk);
    rst_n = 1'b1;
    clocks(2);
endtask

// CAL, then wait for CAL_DONE by count; the number of cycles is returned
task automatic calibrate(output int cycles);
    pulse(CAL_IN);
    cycles = 4;
    while (!cal_done && cycles < TIMEOUT_CYCLES) begin
        @(posedge clk);
        #1;
        cycles++;
    end
    clocks(2);
endtask

// EXP, an exposure of ten cycles, RD, and the result VREF - VHOLD just after TRACK falls
task automatic read_frame(output real result);
    int waited;
    pulse(EXP_IN);
    clocks(10);
    pulse(RD_IN);
    waited = 0;
    while (dut.logic_core.state != 2'd3 && waited < TIMEOUT_CYCLES) begin
        @(posedge clk);
        waited++;
    end
    @(negedge dut.track);
    #1;
    result = vref - vhold;
    clocks(4);
endtask

task automatic darken();
    for (int k = 0; k < 4; k++)
        pd[k] = vrst;
endtask
