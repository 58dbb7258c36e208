// =============================================================================
// cal_sar.sv  Tank-centring successive-approximation search
// =============================================================================

`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp_out,
    output logic [3:0] code,
    output logic       half_step,
    output logic       range,
    output logic       tone_hi,
    output logic       track_lo,
    output logic       track_hi,
    output logic       select,
    output logic       strobe,
    output logic       cal_en,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE  = 2'd0,
        RANGE = 2'd1,
        BITS  = 2'd2
    } phase_t;

    localparam logic [3:0] MID_CODE = 4'b1000;

    phase_t     phase, phase_next;
    logic [2:0] step, step_next;
    logic [3:0] trial, trial_next;
    logic [3:0] code_next;
    logic       range_next, done_next, cal_en_next;
    logic       start_last;
    logic       launch;
    logic       tone_keep;   // rising-edge half of tone_hi
    logic       tone_rise;   // falling-edge half of tone_hi

    // Next state
    assign launch = (phase == IDLE) && start && !start_last;

    always_comb begin
        phase_next  = phase;
        step_next   = step + 3'd1;
        trial_next  = trial;
        code_next   = code;
        range_next  = range;
        done_next   = done;
        cal_en_next = cal_en;

        case (phase)
            IDLE: begin
                step_next = 3'd0;
                if (launch) begin
                    phase_next  = RANGE;
                    code_next   = MID_CODE;
                    range_next  = 1'b0;
                    done_next   = 1'b0;
                    cal_en_next = 1'b1;
                end
            end

            RANGE: begin
                if (step == 3'd4) begin
                    phase_next = BITS;
                    step_next  = 3'd0;
                    trial_next = 4'b1000;
                    range_next = comp_out;
                end
            end

            default: begin
                if (step == 3'd5) begin
                    step_next  = 3'd0;
                    trial_next = trial >> 1;
                    code_next  = (comp_out ? code & ~trial : code) | (trial >> 1);
                    if (trial == 4'b0001) begin
                        phase_next  = IDLE;
                        done_next   = 1'b1;
                        cal_en_next = 1'b0;
                    end
                end
            end
        endcase
    end

    // Rising-edge outputs
    // Registered from the coming state, so the track-and-hold and comparator
    // controls never glitch while a reading is held.
    logic in_range, in_bits;
    assign in_range = (phase_next == RANGE);
    assign in_bits  = (phase_next == BITS);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            step       <= 3'd0;
            trial      <= 4'b0000;
            code       <= MID_CODE;
            half_step  <= 1'b1;
            range      <= 1'b0;
            done       <= 1'b0;
            cal_en     <= 1'b0;
            start_last <= 1'b0;
            tone_keep  <= 1'b0;
            track_lo   <= 1'b0;
            select     <= 1'b0;
            strobe     <= 1'b0;
        end else begin
            phase      <= phase_next;
            step       <= step_next;
            trial      <= trial_next;
            code       <= code_next;
            half_step  <= !cal_en_next;
            range      <= range_next;
            done       <= done_next;
            cal_en     <= cal_en_next;
            start_last <= start;
            // high from cycle 1 to cycle 5 of a bit; it ends tone_hi on the
            // rising edge of the next bit's cycle 0
            tone_keep  <= in_bits && (step_next != 3'd0);
            // range step: launch edge to cycle 3; bit: cycles 0 and 1
            track_lo   <= (in_range && (step_next <= 3'd2))
                       || (in_bits  && (step_next <= 3'd1));
            select     <= in_range;
            strobe     <= (in_range && step_next == 3'd4)
                       || (in_bits  && step_next == 3'd5);
        end
    end

    // Falling-edge outputs
    // Fed from the registered phase and step of the cycle in progress.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track_hi  <= 1'b0;
            tone_rise <= 1'b0;
        end else begin
            // range step: falling edges of cycles 0 to 2; bit: of cycles 2 and 3
            track_hi  <= ((phase == RANGE) && (step <= 3'd2))
                      || ((phase == BITS)  && (step == 3'd2 || step == 3'd3));
            // bit: falling edges of cycles 2 to 5
            tone_rise <= (phase == BITS) && (step >= 3'd2);
        end
    end

    // tone_hi moves on both edges: it rises with tone_rise (falling edge of
    // cycle 2, tone_keep already high since cycle 1) and falls with tone_keep
    // (rising edge of the next cycle 0, tone_rise still high until the falling
    // edge after). The two flip-flops never change on the same edge, so the
    // AND sees one input move at a time and cannot glitch.
    assign tone_hi = tone_keep & tone_rise;

endmodule
