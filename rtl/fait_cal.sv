// Trip-point calibration for the FAIT channel. After power-on reset we hold the
// detector dark, let the bias settle for 300 cycles, then run a five-bit
// successive-approximation search on the trim DAC code with the 10 uA reference
// current switched onto the input for each trial. A bit is kept when the
// discriminator stays quiet, and the channel is released 8 cycles after the
// reference is switched off.

module fait_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       disc,
    output logic [4:0] trim,
    output logic       ref_en,
    output logic       dark,
    output logic       ready
);

    localparam logic [2:0] SETTLE      = 3'd0;
    localparam logic [2:0] CODE_SETTLE = 3'd1;
    localparam logic [2:0] REF_ON      = 3'd2;
    localparam logic [2:0] RELEASE     = 3'd3;
    localparam logic [2:0] DONE        = 3'd4;

    localparam logic [8:0] SETTLE_CYCLES = 9'd300;
    localparam logic [8:0] STEP_CYCLES   = 9'd8;
    localparam logic [4:0] MID_SCALE     = 5'b10000;

    logic [1:0] reset_sync;
    logic       reset_local_n;
    logic [1:0] disc_sync;
    logic [2:0] state;
    logic [8:0] count;
    logic [4:0] bit_select;
    logic [4:0] decided;

    // Reset synchroniser
    // rst_n comes from the power-on detector with no relation to clk. We assert
    // asynchronously and release on a clock edge to avoid recovery violations.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_local_n = reset_sync[1];

    // Discriminator synchroniser
    always_ff @(posedge clk or negedge reset_local_n) begin
        if (!reset_local_n) disc_sync <= 2'b00;
        else                disc_sync <= {disc_sync[0], disc};
    end

    // Clear the trial bit if the discriminator fired
    assign decided = disc_sync[1] ? (trim & ~bit_select) : trim;

    // Sequencer
    always_ff @(posedge clk or negedge reset_local_n) begin
        if (!reset_local_n) begin
            state      <= SETTLE;
            count      <= SETTLE_CYCLES - 9'd1;
            bit_select <= 5'b10000;
            trim       <= MID_SCALE;
            ref_en     <= 1'b0;
            dark       <= 1'b1;
            ready      <= 1'b0;
        end else begin
            if (count != 9'd0)
                count <= count - 9'd1;

            case (state)
                SETTLE:
                    if (count == 9'd0) begin
                        state <= CODE_SETTLE;
                        count <= STEP_CYCLES - 9'd1;
                    end

                CODE_SETTLE:
                    if (count == 9'd0) begin
                        state  <= REF_ON;
                        count  <= STEP_CYCLES - 9'd1;
                        ref_en <= 1'b1;
                    end

                // The final code and the next trial code are both written here,
                // because shifting bit_select past the LSB leaves zero to add.
                REF_ON:
                    if (count == 9'd0) begin
                        count      <= STEP_CYCLES - 9'd1;
                        ref_en     <= 1'b0;
                        trim       <= decided | (bit_select >> 1);
                        bit_select <= bit_select >> 1;
                        state      <= bit_select[0] ? RELEASE : CODE_SETTLE;
                    end

                // The reference current takes tens of ns to ramp off in the
                // steering circuit, so the channel stays dark until it has gone.
                RELEASE:
                    if (count == 9'd0) begin
                        state <= DONE;
                        dark  <= 1'b0;
                        ready <= 1'b1;
                    end

                default:
                    state <= DONE;
            endcase
        end
    end

endmodule
