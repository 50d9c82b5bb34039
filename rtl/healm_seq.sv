// The sequencer puts the macro to sleep while PD is high and, once PD falls, wakes
// it in four steps: bias on with the floating gates held in reset, reset released,
// tuning loop released, then READY. A two-flop synchroniser on the free clock turns
// PD into the wake flag, whose rise is the move from SLEEP to RESET. The rest of the
// state machine runs on a clock that is gated off in SLEEP and after READY.
module healm_seq (
    input  logic CLK,
    input  logic PD,
    output logic BIAS_EN,
    output logic BIAS_EN_N,
    output logic FG_RESET,
    output logic FG_RESET_N,
    output logic TUNE,
    output logic TUNE_N,
    output logic PLATE,
    output logic PLATE_N,
    output logic READY
);
    typedef enum logic [2:0] {
        STATE_SLEEP,
        STATE_RESET,
        STATE_RELEASE,
        STATE_TUNE,
        STATE_READY
    } state_t;

    // Phase register, a thermometer code whose bits drive the outputs directly
    localparam logic [2:0] PHASE_RESET   = 3'b000;
    localparam logic [2:0] PHASE_RELEASE = 3'b001;
    localparam logic [2:0] PHASE_TUNE    = 3'b011;
    localparam logic [2:0] PHASE_READY   = 3'b111;

    // Clocks spent in each state
    localparam int RESET_CLOCKS   = 5;
    localparam int RELEASE_CLOCKS = 1;
    localparam int TUNE_CLOCKS    = 13;

    logic       wake_meta;
    logic       wake;
    logic       sleep;
    logic       plate_clear;
    logic       fault;
    logic       gated_clk;
    logic       clock_enable;
    state_t     state;
    (* fsm_encoding = "none" *) logic [2:0] phase;
    logic [2:0] phase_next;
    logic [4:0] count;
    logic [4:0] count_next;
    logic       plate_q;

    // State decode
    always_comb begin
        if (!wake) begin
            state = STATE_SLEEP;
        end else begin
            case (phase)
                PHASE_RESET:   state = STATE_RESET;
                PHASE_RELEASE: state = STATE_RELEASE;
                PHASE_TUNE:    state = STATE_TUNE;
                PHASE_READY:   state = STATE_READY;
                default:       state = STATE_SLEEP;
            endcase
        end
    end

    assign fault = wake && state == STATE_SLEEP;

    // The gated flops are reset by the synchronised wake flag rather than by PD, so
    // their reset is released on a clock edge while PD still clears them at once.
    assign sleep = !wake;

    // PD synchroniser and wake flag
    // PD is the only reset, so it must be high at power-up. An illegal phase clears
    // the wake flag, which sends the machine to SLEEP on the next clock and lets it
    // wake again from RESET. The outputs come straight from the flops to stay free of
    // glitches, so they show the illegal phase for that one clock.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            wake_meta <= 1'b0;
            wake      <= 1'b0;
        end else begin
            wake_meta <= 1'b1;
            wake      <= wake_meta && !fault;
        end
    end

    // Clock gate
    assign clock_enable = wake && state != STATE_READY;

    healm_clock_gate clock_gate (
        .clk    (CLK),
        .enable (clock_enable),
        .gclk   (gated_clk)
    );

    // Next state
    always_comb begin
        phase_next = phase;
        count_next = count + 5'd1;
        case (state)
            STATE_RESET: begin
                if (count == 5'(RESET_CLOCKS - 1)) begin
                    phase_next = PHASE_RELEASE;
                    count_next = '0;
                end
            end
            STATE_RELEASE: begin
                if (count == 5'(RELEASE_CLOCKS - 1)) begin
                    phase_next = PHASE_TUNE;
                    count_next = '0;
                end
            end
            STATE_TUNE: begin
                if (count == 5'(TUNE_CLOCKS - 1)) begin
                    phase_next = PHASE_READY;
                    count_next = '0;
                end
            end
            STATE_READY: begin
                count_next = count;
            end
            default: begin
                phase_next = PHASE_RESET;
                count_next = '0;
            end
        endcase
    end

    // State register and counter
    always_ff @(posedge gated_clk or posedge sleep) begin
        if (sleep) begin
            phase <= PHASE_RESET;
            count <= '0;
        end else begin
            phase <= phase_next;
            count <= count_next;
        end
    end

    // Replica plate, break before make
    // Timing exception: TUNE to PLATE is a half-cycle path from the rising to the
    // falling edge of the gated clock. PLATE rises half a clock after TUNE so that
    // the TUNN and TUNP switches of plate A never conduct together. PD clears PLATE
    // directly, one flop delay ahead of TUNE, to keep the same order on the way down.
    assign plate_clear = PD || sleep;

    always_ff @(negedge gated_clk or posedge plate_clear) begin
        if (plate_clear) begin
            plate_q <= 1'b0;
        end else begin
            plate_q <= phase[1];
        end
    end

    // Outputs
    assign BIAS_EN    = wake;
    assign BIAS_EN_N  = !wake;
    assign FG_RESET   = !phase[0];
    assign FG_RESET_N = phase[0];
    assign TUNE       = phase[1];
    assign TUNE_N     = !phase[1];
    assign PLATE      = plate_q;
    assign PLATE_N    = !plate_q;
    assign READY      = phase[2];
endmodule

// Clock gate, the kit cell in synthesis and a latch model in simulation
module healm_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate_cell (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gclk)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk) begin
            enable_latched = enable;
        end
    end

    assign gclk = clk && enable_latched;
`endif
endmodule
