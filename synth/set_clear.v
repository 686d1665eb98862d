// ----------------------------------------------------------------------------
// set_clear.v -- shift register with asynchronous set and clear
// ----------------------------------------------------------------------------
module set_clear (
    input  wire       clk,
    input  wire       set_n,
    input  wire       reset_n,
    input  wire       shift,
    input  wire       serial_in,
    output reg  [3:0] stages
);

    // Set wins while both are low, as in a cell whose output is high then
    always @(posedge clk or negedge set_n or negedge reset_n) begin
        if (!set_n)
            stages <= 4'hf;
        else if (!reset_n)
            stages <= 4'h0;
        else if (shift)
            stages <= {stages[2:0], serial_in};
    end

endmodule
