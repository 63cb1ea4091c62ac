// Feedback count sampled into the reference domain, and the feedback edges of each reference cycle
module count_sampler #(
    parameter int WIDTH = 5
) (
    input  logic             ref_clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] delta
);

    logic [WIDTH-1:0] stage;
    logic [WIDTH-1:0] sampled;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] previous;

    // Sample on the falling edge. In lock the feedback edges sit on the rising edge, where
    // jitter would put them on either side of the sample and read as slips.
    always_ff @(negedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            stage <= '0;
            sampled <= '0;
        end else begin
            stage <= gray;
            sampled <= stage;
        end
    end

    // Gray to binary
    for (genvar i = 0; i < WIDTH; i++) begin : convert
        assign binary[i] = ^(sampled >> i);
    end

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n)
            previous <= '0;
        else
            previous <= binary;
    end

    assign delta = binary - previous;

endmodule
