// Reset test of fait_cal: unknown outputs at clock edges once reset has been applied

`timescale 1ns / 1ps

module logic_reset;

    logic       clk;
    logic       rst_n;
    logic       standby;
    logic       disc;
    logic [4:0] trim;
    logic       half;
    logic       ref_en;
    logic       dark;
    logic       ready;
    logic       cal_fail;

    logic [9:0] outputs;
    logic       reset_seen;
    logic [9:0] unknown;
    integer     edges;

    fait_cal calibration (
        .clk      (clk),
        .rst_n    (rst_n),
        .standby  (standby),
        .disc     (disc),
        .trim     (trim),
        .half     (half),
        .ref_en   (ref_en),
        .dark     (dark),
        .ready    (ready),
        .cal_fail (cal_fail)
    );

    assign outputs = {trim, half, ref_en, dark, ready, cal_fail};

    // 50 MHz clock from an unknown level
    initial begin
        clk = 1'bx;
        #3 clk = 1'b0;
        forever #10 clk = ~clk;
    end

    // Discriminator stand-in: fires on the reference above code 11, unknown until reset
    always_comb begin
        if (!reset_seen) disc = 1'bx;
        else             disc = ref_en && (trim > 5'd11);
    end

    // Every output bit that is X or Z at a clock edge once reset has been applied
    always @(posedge clk) begin
        if (reset_seen) begin
            edges = edges + 1;
            for (int bit_index = 0; bit_index < 10; bit_index++)
                if ($isunknown(outputs[bit_index]))
                    unknown[bit_index] = 1'b1;
        end
    end

    // Standby must hold the logic at its start: no reference, not released, detector dark. The
    // check runs on the falling edge, away from the edges that the stimulus shares with the clock.
    always @(negedge clk) begin
        if (reset_seen && standby === 1'b1 && (ref_en !== 1'b0 || ready !== 1'b0 || dark !== 1'b1))
            $display("error: in standby with ref_en %b, ready %b, dark %b", ref_en, ready, dark);
    end

    // Unknown start, reset with standby still unknown, standby held through the reset release,
    // one calibration, a second reset half way through another, standby while released, and
    // standby half way through a calibration
    initial begin
        rst_n = 1'bx;
        standby = 1'bx;
        reset_seen = 1'b0;
        unknown = '0;
        edges = 0;
        #95 rst_n = 1'b0;
        reset_seen = 1'b1;
        #20 standby = 1'b1;
        #40 rst_n = 1'b1;
        #500 standby = 1'b0;
        wait (ready === 1'b1);
        #200 rst_n = 1'b0;
        #45 rst_n = 1'b1;
        #3500;
        rst_n = 1'b0;
        #30 rst_n = 1'b1;
        wait (ready === 1'b1);
        #200 standby = 1'b1;
        #15;
        if (ready !== 1'b0 || dark !== 1'b1 || ref_en !== 1'b0)
            $display("error: standby did not drop ready and raise dark at once");
        #600 standby = 1'b0;
        #4000 standby = 1'b1;
        #300 standby = 1'b0;
        wait (ready === 1'b1);
        #200;

        if (trim !== 5'd11)
            $display("error: final code %b, expected 01011", trim);
        if (half !== 1'b1 || cal_fail !== 1'b0 || dark !== 1'b0)
            $display("error: released with half %b, cal_fail %b, dark %b", half, cal_fail, dark);
        finish_test();
    end

    // A calibration that never releases must still end the test
    initial begin
        #80000;
        $display("error: ready did not rise");
        finish_test();
    end

    task automatic finish_test;
        $display("clock_edges = %0d", edges);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    endtask

endmodule
