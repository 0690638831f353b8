// Mapping counter
module counter (
    input  wire       clk,
    input  wire       rst_n,
    output reg  [3:0] phase,
    output wire [3:0] phase_n
);

    // Keep the logic to inversions. ABC cannot tie cell inputs together, so
    // from a2bb2o_1, inv_1 and buf_8 alone it builds no two-input function.

    // Shift the inverted last stage in
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= 4'b0000;
        else
            phase <= {phase[2:0], ~phase[3]};
    end

    // Drive the inverted outputs
    assign phase_n = ~phase;

endmodule
