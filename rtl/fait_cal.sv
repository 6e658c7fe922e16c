// Trip-point calibration for the FAIT channel. After power-on reset, or after standby, we hold
// the detector dark, let the bias and the replica filter settle, then run a five-bit
// successive-approximation search on the trim DAC code with the 10 uA reference switched onto
// the input for each trial. A trial that stays quiet keeps its bit at once, and one that fires
// must fire again in every confirmation window, because a dark count can only make the
// discriminator fire. A search that ends at either end of the code range is checked once more
// there, and a channel that fails the check raises cal_fail and is never released.

module fait_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       disc,
    output logic [4:0] trim,
    output logic       half,
    output logic       ref_en,
    output logic       dark,
    output logic       ready,
    output logic       cal_fail
);

    typedef enum logic [2:0] {
        SETTLE,
        CODE_SETTLE,
        WINDOW,
        GAP,
        RELEASE,
        DONE,
        FAILED
    } state_t;

    // what the windows decide: a search bit, or one of the two end checks
    typedef enum logic [1:0] {
        SEARCH,
        CHECK_LOW,
        CHECK_HIGH
    } phase_t;

    localparam logic [7:0] SETTLE_CYCLES  = 8'd128;
    localparam logic [7:0] CODE_CYCLES    = 8'd8;
    localparam logic [7:0] WINDOW_CYCLES  = 8'd7;
    localparam logic [7:0] GAP_CYCLES     = 8'd2;
    localparam logic [7:0] RELEASE_CYCLES = 8'd8;
    // Seven windows: the specification's detector gives 4.8 Mcps of dark counts at 70 C (1 uA of
    // dark current in single-photon pulses of 2.1e-13 C). A window is exposed for about 85 ns, so
    // one is hit with a chance of about 0.33 there, and a kept bit is lost only when all its
    // windows are hit: 0.33^7 = 4e-4 a trial, which keeps fewer than one calibration in 1000
    // more than 1 uA off. The sample comes 100 ns after the reference is switched on, which
    // is within 1% of its value by about 65 ns at every corner.
    localparam int         WINDOWS        = 7;
    localparam logic [4:0] MID_SCALE      = 5'b10000;

    logic       reset_in_n;
    logic [1:0] reset_sync;
    logic       reset_local_n;
    logic [1:0] disc_sync;
    state_t     state;
    phase_t     phase;
    logic [7:0] count;
    logic [$clog2(WINDOWS)-1:0] fired_windows;
    logic [4:0] bit_select;
    logic [4:0] kept;
    logic [4:0] cleared;
    logic       fired;
    logic       confirmed;

    // Reset synchroniser
    // rst_n comes from the power-on detector and standby from the system, neither with any
    // relation to clk. Either one asserts the reset asynchronously, so ready falls, dark rises
    // and ref_en falls at once, and the release waits for a clock edge to avoid recovery
    // violations.
    assign reset_in_n = rst_n & ~standby;

    always_ff @(posedge clk or negedge reset_in_n) begin
        if (!reset_in_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_local_n = reset_sync[1];

    // Discriminator synchroniser
    always_ff @(posedge clk or negedge reset_local_n) begin
        if (!reset_local_n) disc_sync <= 2'b00;
        else                disc_sync <= {disc_sync[0], disc};
    end

    // Window decision
    // The window's last edge reads disc as it was two cycles earlier, five cycles after the
    // reference came on. By then the reference has finished its ramp, and a dark pulse can
    // only count if it lands in the 80 ns or so before that sample.
    assign fired     = disc_sync[1];
    assign confirmed = fired && (fired_windows == WINDOWS - 1);

    // codes after a trial: the bit kept, or the bit cleared, with the next trial bit set
    assign kept    = trim | (bit_select >> 1);
    assign cleared = (trim & ~bit_select) | (bit_select >> 1);

    // Sequencer
    always_ff @(posedge clk or negedge reset_local_n) begin
        if (!reset_local_n) begin
            state         <= SETTLE;
            phase         <= SEARCH;
            count         <= SETTLE_CYCLES - 8'd1;
            fired_windows <= '0;
            bit_select    <= 5'b10000;
            trim          <= MID_SCALE;
            half          <= 1'b0;
            ref_en        <= 1'b0;
            dark          <= 1'b1;
            ready         <= 1'b0;
            cal_fail      <= 1'b0;
        end else begin
            if (count != 8'd0)
                count <= count - 8'd1;

            case (state)
                SETTLE:
                    if (count == 8'd0) begin
                        state <= CODE_SETTLE;
                        count <= CODE_CYCLES - 8'd1;
                    end

                CODE_SETTLE:
                    if (count == 8'd0) begin
                        state         <= WINDOW;
                        count         <= WINDOW_CYCLES - 8'd1;
                        fired_windows <= '0;
                        ref_en        <= 1'b1;
                    end

                // A fired window that is not yet the last one is repeated after a gap in which
                // the reference is off and the latch releases.
                WINDOW:
                    if (count == 8'd0) begin
                        ref_en <= 1'b0;
                        if (fired && !confirmed) begin
                            state         <= GAP;
                            count         <= GAP_CYCLES - 8'd1;
                            fired_windows <= fired_windows + 1'b1;
                        end else begin
                            case (phase)
                                // The final code and the next trial code are both written
                                // here, because shifting bit_select past the LSB leaves zero.
                                SEARCH: begin
                                    trim       <= confirmed ? cleared : kept;
                                    bit_select <= bit_select >> 1;
                                    count      <= CODE_CYCLES - 8'd1;
                                    state      <= CODE_SETTLE;
                                    if (bit_select[0]) begin
                                        if (confirmed && trim == 5'b00001) begin
                                            phase <= CHECK_LOW;
                                        end else if (!confirmed && trim == 5'b11111) begin
                                            phase <= CHECK_HIGH;
                                            half  <= 1'b1;
                                        end else begin
                                            count <= RELEASE_CYCLES - 8'd1;
                                            state <= RELEASE;
                                        end
                                    end
                                end

                                // 00000 must not fire, and 11111 with the half unit moved must
                                CHECK_LOW:
                                    if (confirmed) begin
                                        state    <= FAILED;
                                        cal_fail <= 1'b1;
                                    end else begin
                                        count <= RELEASE_CYCLES - 8'd1;
                                        state <= RELEASE;
                                    end

                                default:
                                    if (confirmed) begin
                                        count <= RELEASE_CYCLES - 8'd1;
                                        state <= RELEASE;
                                    end else begin
                                        state    <= FAILED;
                                        cal_fail <= 1'b1;
                                    end
                            endcase
                        end
                    end

                GAP:
                    if (count == 8'd0) begin
                        state  <= WINDOW;
                        count  <= WINDOW_CYCLES - 8'd1;
                        ref_en <= 1'b1;
                    end

                // The reference's turn-off kicks the discriminator for a few ns, and the latch of
                // a fired window takes a few ns more to release, so count stays gated past both.
                RELEASE:
                    if (count == 8'd0) begin
                        state <= DONE;
                        half  <= 1'b1;
                        dark  <= 1'b0;
                        ready <= 1'b1;
                    end

                // The reference is already off and ready stays low, so count stays gated.
                DONE, FAILED: ;

                // An encoding outside the sequence is treated as a failed calibration, so a
                // channel is never released on an upset state.
                default: begin
                    state    <= FAILED;
                    ref_en   <= 1'b0;
                    cal_fail <= 1'b1;
                end
            endcase
        end
    end

endmodule
