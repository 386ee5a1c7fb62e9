// READY sequencer for the incurveref bandgap, on VDD_CORE.
//
// WIN comes from the analog side and says that VREF sits inside its window.
// We bring it into the CLK domain with two flip-flops, then count 32 cycles
// of CLK while it holds, and only then raise READY. Every flip-flop is cleared
// at once whenever PD is high or WIN is low, so READY is low from power-up
// without a clock and drops as soon as WIN is lost.
//
// Timing exception: PD and WIN reach the asynchronous clears through one gate,
// and recovery and removal on that net can be left untimed for the counter
// and READY. Those flip-flops hold 0 across the release because the second
// synchroniser stage is still low, so only the first stage can go metastable
// there, which the synchroniser is for. The path from PD and WIN to READY is
// combinational as well and can only pull READY low, so it is left untimed.

module sequencer (
    input  logic CLK,
    input  logic PD,
    input  logic WIN,
    output logic READY
);

    logic       clear;
    logic [1:0] sync;
    logic [4:0] count;
    logic       ready_q;

    assign clear = PD | ~WIN;

    // We gate READY with the clear as well, so it reads low from time zero.
    // An edge-triggered model never sees a clear that is already high then.
    assign READY = ready_q & ~clear;

    always_ff @(posedge CLK or posedge clear) begin
        if (clear) begin
            sync    <= 2'b00;
            count   <= 5'd0;
            ready_q <= 1'b0;
        end else begin
            sync <= {sync[0], WIN};

            // set on the 32nd cycle with the synchronised WIN high
            if (sync[1] && !ready_q) begin
                if (&count) ready_q <= 1'b1;
                else        count   <= count + 5'd1;
            end
        end
    end

endmodule
