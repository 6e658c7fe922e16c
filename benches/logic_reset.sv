// Reset test of fait_cal: unknown outputs at clock edges once reset has been applied

`timescale 1ns / 1ps

module logic_reset;

    logic       clk;
    logic       rst_n;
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

    // Unknown start, reset, one calibration, and a second reset half way through another
    initial begin
        rst_n = 1'bx;
        reset_seen = 1'b0;
        unknown = '0;
        edges = 0;
        #95 rst_n = 1'b0;
        reset_seen = 1'b1;
        #60 rst_n = 1'b1;
        wait (ready === 1'b1);
        #200 rst_n = 1'b0;
        #45 rst_n = 1'b1;
        #3500;
        rst_n = 1'b0;
        #30 rst_n = 1'b1;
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
        #40000;
        $display("error: ready did not rise");
        finish_test();
    end

    task automatic finish_test;
        $display("clock_edges = %0d", edges);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    endtask

endmodule
