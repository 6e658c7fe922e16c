// Single-vector wrapper of fait_cal for the ngspice d_cosim model (Icarus)

`timescale 1ns / 1ps

// The Icarus shim maps each vector MSB first, so digital_in[3] is the first
// bit of the d_cosim input list and digital_out[9] the first of the output list.
module fait_cal_cosim (
    input  wire [3:0] digital_in,
    output wire [9:0] digital_out
);

    fait_cal calibration (
        .clk      (digital_in[3]),
        .rst_n    (digital_in[2]),
        .standby  (digital_in[1]),
        .disc     (digital_in[0]),
        .trim     (digital_out[9:5]),
        .half     (digital_out[4]),
        .ref_en   (digital_out[3]),
        .dark     (digital_out[2]),
        .ready    (digital_out[1]),
        .cal_fail (digital_out[0])
    );

endmodule
