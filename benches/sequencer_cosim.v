`timescale 1ns / 1ps

// d_cosim needs a timescale on its top module
module sequencer_cosim (
    input  wire clk,
    input  wire rst_n,
    output wire valid
);

    wakeup_sequencer core (
        .clk   (clk),
        .rst_n (rst_n),
        .valid (valid)
    );

endmodule
