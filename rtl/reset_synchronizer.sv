// Asynchronous assertion, release two clock edges later
module reset_synchronizer (
    input  logic clock,
    input  logic reset_n,
    output logic synchronized_reset_n
);

    logic stage;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            stage <= 1'b0;
            synchronized_reset_n <= 1'b0;
        end else begin
            stage <= 1'b1;
            synchronized_reset_n <= stage;
        end
    end

endmodule
