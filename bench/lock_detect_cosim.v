`timescale 1ns / 1ps

// scalar ports for d_cosim, which maps its pins in port order
module ilro_lockdet_cosim (
    input  wire clk,
    input  wire ref_clk,
    input  wire rst_n,
    input  wire harmonic_1,
    input  wire harmonic_0,
    output wire lock
);

    ilro_lockdet detector (
        .clk      (clk),
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .harmonic ({harmonic_1, harmonic_0}),
        .lock     (lock)
    );

endmodule
