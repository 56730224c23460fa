`timescale 1ns/1ps
// Frame sequencer and 6-bit successive-approximation trim search for one column.
// Every frame is a fixed run of 15 clock cycles: two pixel reset cycles, then the 13 cycles of
// the integrator frame, whose first cycle releases PRST and whose last clocks the comparator.
// Calibration runs an offset frame, six search frames from the MSB down, a verify frame
// and a residual frame; reads use the final code with the half-LSB sink on.

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       exp,
    input  logic       rd,
    input  logic       over,
    output logic       sel,
    output logic       prst_n,
    output logic       pre,
    output logic       rst,
    output logic       flip,
    output logic       track,
    output logic       latch,
    output logic       half,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       cal_err
);

    typedef enum logic [1:0] {IDLE, EXPOSED, CALIBRATE, READ} state_t;

    localparam logic [3:0] CYCLE_RESET   = 4'd0;
    localparam logic [3:0] CYCLE_RELEASE = 4'd2;
    localparam logic [3:0] CYCLE_FRAME   = 4'd2;
    localparam logic [3:0] CYCLE_LAST    = 4'd14;

    localparam logic [3:0] FRAME_OFFSET   = 4'd0;
    localparam logic [3:0] FRAME_VERIFY   = 4'd7;
    localparam logic [3:0] FRAME_RESIDUAL = 4'd8;

    // input synchronisers and rising-edge requests
    logic [2:0] cal_sync, exp_sync, rd_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cal_sync <= '0;
            exp_sync <= '0;
            rd_sync  <= '0;
        end else begin
            cal_sync <= {cal_sync[1:0], cal};
            exp_sync <= {exp_sync[1:0], exp};
            rd_sync  <= {rd_sync[1:0], rd};
        end

    logic cal_request, exp_request, rd_request;
    assign cal_request = cal_sync[1] && !cal_sync[2];
    assign exp_request = exp_sync[1] && !exp_sync[2];
    assign rd_request  = rd_sync[1] && !rd_sync[2];

    // sequencer state
    state_t     state, state_next;
    logic [3:0] cycle, cycle_next;
    logic [3:0] frame, frame_next;
    logic [5:0] result, result_next;
    logic       error_next, done_next;
    logic [5:0] code_next;
    logic       half_next;
    logic       read_pending, pending_next;

    // code and sink of a calibration frame
    function automatic logic [6:0] frame_setting(input logic [3:0] index, input logic [5:0] found);
        logic [5:0] code;
        logic       sink;
        code = found;
        sink = 1'b0;
        if (index == FRAME_OFFSET) begin
            code = '0;
        end else if (index < FRAME_VERIFY) begin
            code = found | (6'd1 << (4'd6 - index));
        end else if (index == FRAME_VERIFY) begin
            if (found == 6'd63) begin
                sink = 1'b1;
            end else if (found != 6'd0) begin
                code = found + 6'd1;
                sink = 1'b1;
            end
        end else begin
            sink = 1'b1;
        end
        return {code, sink};
    endfunction

    // next state
    always_comb begin
        state_next = state;
        cycle_next = cycle;
        frame_next = frame;
        result_next = result;
        error_next = cal_err;
        done_next = cal_done;
        code_next = trim;
        half_next = half;
        pending_next = read_pending;

        case (state)
            IDLE: begin
                if (cal_request) begin
                    state_next = CALIBRATE;
                    done_next = 1'b0;
                    cycle_next = CYCLE_RESET;
                    frame_next = FRAME_OFFSET;
                    result_next = '0;
                    error_next = 1'b0;
                    {code_next, half_next} = frame_setting(FRAME_OFFSET, '0);
                end else if (exp_request) begin
                    state_next = EXPOSED;
                    cycle_next = CYCLE_RESET;
                    pending_next = rd_request;
                end else if (rd_request) begin
                    state_next = READ;
                    cycle_next = CYCLE_RESET;
                end
            end

            // A read that comes while PRST still holds the photodiodes waits for the release.
            EXPOSED: begin
                if (cycle != CYCLE_RELEASE) begin
                    cycle_next = cycle + 4'd1;
                    pending_next = read_pending || rd_request;
                end else if (read_pending || rd_request) begin
                    state_next = READ;
                    cycle_next = CYCLE_FRAME;
                    pending_next = 1'b0;
                end
            end

            CALIBRATE: begin
                cycle_next = cycle + 4'd1;
                if (cycle == CYCLE_LAST) begin
                    cycle_next = CYCLE_RESET;
                    frame_next = frame + 4'd1;
                    if (frame != FRAME_OFFSET && frame < FRAME_VERIFY && !over)
                        result_next = result | (6'd1 << (4'd6 - frame));
                    if (frame == FRAME_VERIFY && (over == (result == 6'd0)))
                        error_next = 1'b1;
                    if (frame == FRAME_RESIDUAL) begin
                        state_next = IDLE;
                        done_next = 1'b1;
                        code_next = result;
                        half_next = 1'b1;
                    end else begin
                        {code_next, half_next} = frame_setting(frame + 4'd1, result_next);
                    end
                end
            end

            READ: begin
                cycle_next = cycle + 4'd1;
                code_next = result;
                half_next = 1'b1;
                if (cycle == CYCLE_LAST) begin
                    state_next = IDLE;
                    cycle_next = CYCLE_RESET;
                end
            end

            default: state_next = IDLE;
        endcase
    end

    // registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state    <= IDLE;
            cycle    <= CYCLE_RESET;
            frame    <= FRAME_OFFSET;
            result   <= '0;
            trim     <= '0;
            half     <= 1'b0;
            cal_done <= 1'b0;
            cal_err  <= 1'b0;
            read_pending <= 1'b0;
        end else begin
            state    <= state_next;
            cycle    <= cycle_next;
            frame    <= frame_next;
            result   <= result_next;
            trim     <= code_next;
            half     <= half_next;
            cal_done <= done_next;
            cal_err  <= error_next;
            read_pending <= pending_next;
        end

    // Frame phases, registered from the next state so that every control leaves a flip-flop.
    // SEL rises and falls only while PRST holds the photodiodes, because the multiplier's
    // drain swings by most of a volt at SEL and would couple into a floating PD.
    logic in_frame_next, integrating_next, active_next;
    logic [3:0] step_next;

    assign active_next      = state_next != IDLE;
    assign in_frame_next    = (state_next == CALIBRATE || state_next == READ) && cycle_next >= CYCLE_FRAME;
    assign step_next        = cycle_next - CYCLE_FRAME;
    assign integrating_next = in_frame_next && step_next >= 4'd2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sel    <= 1'b0;
            prst_n <= 1'b0;
            pre    <= 1'b1;
            rst    <= 1'b1;
            flip   <= 1'b0;
            track  <= 1'b0;
            latch  <= 1'b0;
        end else begin
            sel    <= active_next;
            prst_n <= active_next && cycle_next >= CYCLE_RELEASE;
            pre    <= !in_frame_next || step_next == 4'd0;
            rst    <= !integrating_next;
            flip   <= integrating_next;
            track  <= in_frame_next && step_next == 4'd11;
            latch  <= state_next == CALIBRATE && in_frame_next && step_next == 4'd12;
        end

endmodule
