// Control word, loaded whole by a write strobe
module registers (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       write,
    input  logic [7:0] write_data,
    output logic [1:0] ratio,
    output logic       band_hold,
    output logic [3:0] band,
    output logic       bypass,
    output logic       changed
);

    logic [1:0] ratio_next;
    logic       band_hold_next;
    logic [3:0] band_next;

    assign ratio_next = write_data[1:0];
    assign band_next = write_data[5:2];
    assign band_hold_next = write_data[6];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            ratio <= 2'b01;
            band <= 4'd8;
            band_hold <= 1'b0;
            bypass <= 1'b0;
            changed <= 1'b0;
        end else begin
            changed <= 1'b0;
            if (write) begin
                ratio <= ratio_next;
                band <= band_next;
                band_hold <= band_hold_next;
                bypass <= write_data[7];
                changed <= ratio_next != ratio || band_hold_next != band_hold
                           || (band_hold_next && band_next != band);
            end
        end
    end

endmodule
