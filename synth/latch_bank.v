// ----------------------------------------------------------------------------
// latch_bank.v -- four-bit level-sensitive latch with enable
// ----------------------------------------------------------------------------
module latch_bank (
    input  wire       gate,
    input  wire       enable,
    input  wire [3:0] data,
    output reg  [3:0] held
);

    // Transparent while gate and enable are both high
    always @*
        if (gate && enable)
            held = data;

endmodule
