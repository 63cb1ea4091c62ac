// A latch the lint must refuse
module latched (
    input  logic enable,
    input  logic data,
    output logic held
);

    always_latch
        if (enable)
            held <= data;

endmodule
