// Offset calibration sequencer

module cal_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       cal,
    output logic       cal_b,
    output logic       hold,
    output logic       hold_b,
    output logic       eq,
    output logic       cmp_clk,
    output logic [5:0] dac,
    output logic       half,
    output logic       rdy
);

    typedef enum logic [2:0] {
        START   = 3'd0,
        HOLD    = 3'd1,
        SEARCH  = 3'd2,
        RELEASE = 3'd3,
        RUN     = 3'd4,
        DONE    = 3'd5
    } state_t;

    logic [1:0] sync;
    logic       reset_n;
    logic       stop;
    logic       gated_clk;
    state_t     state;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [1:0] phase;
    logic       phase_end;
    logic       searching;
    logic       strobe;
    logic       strobe_late;

    // Synchronise reset release
    // The synchroniser runs on the gated clock, so reset_n is released a
    // clock-to-output delay after the edge that every other flop sees.
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)        sync <= 2'b00;
        else if (!sync[1]) sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];

    // Gate the clock once ready
    // stop changes only on a falling edge, while clk is low, so the AND gate
    // below cannot chop a clock pulse. It is cleared by reset_n, which restarts
    // the clock.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) stop <= 1'b0;
        else          stop <= rdy;

    assign gated_clk = clk & ~stop;

    // Decode the search position and the last clock of each phase
    assign bit_index = 3'd5 - count[4:2];
    assign phase     = count[1:0];

    always_comb
        case (state)
            START:   phase_end = count == 6'd15;
            HOLD:    phase_end = count == 6'd1;
            SEARCH:  phase_end = count == 6'd23;
            RELEASE: phase_end = count == 6'd1;
            RUN:     phase_end = count == 6'd63;
            default: phase_end = 1'b0;
        endcase

    assign searching = state == SEARCH || (state == HOLD && phase_end);

    // Count clocks within each phase
    // The clock stops for good in DONE, so the count needs no hold there.
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n)       count <= '0;
        else if (phase_end) count <= '0;
        else                count <= count + 6'd1;

    // Step through the phases
    // These flops change only at the last clock of a phase, so synthesis can
    // gate their clock (the state flops share one gate) for the rest of it.
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            state <= START;
            cal   <= 1'b0;
            hold  <= 1'b0;
            half  <= 1'b0;
            rdy   <= 1'b0;
        end else if (phase_end) begin
            case (state)
                START:   begin state <= HOLD;    hold <= 1'b1; end
                HOLD:    begin state <= SEARCH;  cal  <= 1'b1; end
                SEARCH:  begin state <= RELEASE; cal  <= 1'b0; half <= 1'b1; end
                RELEASE: begin state <= RUN;     hold <= 1'b0; end
                RUN:     begin state <= DONE;    rdy  <= 1'b1; end
                default: ;
            endcase
        end

    // Equalise for one clock, develop for two, strobe, decide
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            eq     <= 1'b0;
            strobe <= 1'b0;
            dac    <= 6'b100000;
        end else if (searching) begin
            if (state == HOLD) eq <= 1'b1;
            else begin
                if (phase == 2'd0) eq <= 1'b0;
                if (phase == 2'd2) strobe <= 1'b1;
                if (phase == 2'd3) begin
                    strobe <= 1'b0;
                    if (cmp) dac[bit_index] <= 1'b0;
                    if (bit_index != 3'd0) begin
                        dac[bit_index - 3'd1] <= 1'b1;
                        eq <= 1'b1;
                    end
                end
            end
        end

    // Shorten the strobe to the first half of its clock
    // strobe_late copies strobe half a clock later, so cmp_clk ends at the
    // falling edge and only one input of the AND changes at a time. This
    // leaves half a clock before eq rises with the next trial.
    always_ff @(negedge gated_clk or negedge reset_n)
        if (!reset_n) strobe_late <= 1'b0;
        else          strobe_late <= strobe;

    assign cmp_clk = strobe & ~strobe_late;

    assign cal_b  = ~cal;
    assign hold_b = ~hold;

endmodule
