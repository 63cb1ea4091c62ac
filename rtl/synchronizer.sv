// Two-flop synchronizer into the reference domain
module synchronizer #(
    parameter int WIDTH = 1
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] data,
    output logic [WIDTH-1:0] synchronized
);

    logic [WIDTH-1:0] stage;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            stage <= '0;
            synchronized <= '0;
        end else begin
            stage <= data;
            synchronized <= stage;
        end
    end

endmodule
