// Testbench top: the logic with its analog-side pins gathered into one word for the cocotb bench
module logic_bench_top (
    input  logic        ref_clock,
    input  logic        reset_n,
    input  logic        fb,
    input  logic        hi,
    input  logic        lo,
    input  logic        write,
    input  logic [7:0]  write_data,
    input  logic        clear,
    output logic [8:0]  status,
    output logic [12:0] controls
);

    logic b0, b1, b2, b3, s0, s1, preset, fbsync, rel, slow, byp, pd, fast;

    pll_control control (.*);

    assign controls = {fast, pd, byp, slow, rel, fbsync, preset, s1, s0, b3, b2, b1, b0};

endmodule
