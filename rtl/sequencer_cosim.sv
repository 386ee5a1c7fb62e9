// Wrapper that lets ngspice run the synthesised sequencer netlist in Icarus.
// d_cosim needs a timescale on the top module, and the gate netlist and the
// kit's cell models are compiled in beside it.

`timescale 1ns/10ps

module sequencer_cosim (
    input  logic CLK,
    input  logic PD,
    input  logic WIN,
    output logic READY
);

    sequencer core (
        .CLK   (CLK),
        .PD    (PD),
        .WIN   (WIN),
        .READY (READY)
    );

endmodule
