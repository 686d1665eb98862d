// ----------------------------------------------------------------------------
// counter.v -- four-bit counter with enable and wrap flag
// ----------------------------------------------------------------------------
module counter (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       enable,
    output reg  [3:0] count,
    output reg        wrap
);

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= 4'd0;
            wrap  <= 1'b0;
        end else begin
            wrap <= enable && count == 4'hf;
            if (enable)
                count <= count + 4'd1;
        end
    end

endmodule
