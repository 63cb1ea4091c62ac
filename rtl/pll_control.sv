// Control logic of the PLL: sequencer, feedback count, registers and the pins of the analog part
module pll_control (
    input  logic       ref_clock,
    input  logic       reset_n,
    input  logic       fb,
    input  logic       hi,
    input  logic       lo,

    input  logic       write,
    input  logic [7:0] write_data,
    input  logic       clear,
    output logic [8:0] status,

    output logic       b0,
    output logic       b1,
    output logic       b2,
    output logic       b3,
    output logic       s0,
    output logic       s1,
    output logic       preset,
    output logic       fbsync,
    output logic       rel,
    output logic       slow,
    output logic       byp,
    output logic       pd,
    output logic       fast
);

    logic       reference_reset_n;
    logic       feedback_reset_n;
    logic [4:0] gray;
    logic [4:0] delta;
    logic       hi_synchronized;
    logic       lo_synchronized;
    logic [1:0] ratio;
    logic       band_hold;
    logic [3:0] band_value;
    logic       changed;
    logic [3:0] band;
    logic [1:0] select;
    logic       locked;
    logic       loss_of_lock;
    logic       calibration_failure;
    logic       drift_reversal;
    logic       drift_step;

    // resets
    reset_synchronizer reference_reset (
        .clock(ref_clock),
        .reset_n(reset_n),
        .synchronized_reset_n(reference_reset_n)
    );

    reset_synchronizer feedback_reset (
        .clock(fb),
        .reset_n(reset_n),
        .synchronized_reset_n(feedback_reset_n)
    );

    // feedback count
    gray_counter #(.WIDTH(5)) counter (
        .fb(fb),
        .reset_n(feedback_reset_n),
        .gray(gray)
    );

    count_sampler #(.WIDTH(5)) sampler (
        .ref_clock(ref_clock),
        .reset_n(reference_reset_n),
        .gray(gray),
        .delta(delta)
    );

    // window comparator
    synchronizer #(.WIDTH(2)) window (
        .clock(ref_clock),
        .reset_n(reference_reset_n),
        .data({hi, lo}),
        .synchronized({hi_synchronized, lo_synchronized})
    );

    registers control (
        .clock(ref_clock),
        .reset_n(reference_reset_n),
        .write(write),
        .write_data(write_data),
        .ratio(ratio),
        .band_hold(band_hold),
        .band(band_value),
        .bypass(byp),
        .changed(changed)
    );

    sequencer sequencing (
        .clock(ref_clock),
        .reset_n(reference_reset_n),
        .delta(delta),
        .hi(hi_synchronized),
        .lo(lo_synchronized),
        .ratio(ratio),
        .band_hold(band_hold),
        .band_value(band_value),
        .changed(changed),
        .clear(clear),
        .band(band),
        .select(select),
        .preset(preset),
        .fbsync(fbsync),
        .release_outputs(rel),
        .slow(slow),
        .power_down(pd),
        .fast(fast),
        .locked(locked),
        .loss_of_lock(loss_of_lock),
        .calibration_failure(calibration_failure),
        .drift_reversal(drift_reversal),
        .drift_step(drift_step)
    );

    assign {b3, b2, b1, b0} = band;
    assign {s1, s0} = select;
    assign status = {drift_step, band, drift_reversal, calibration_failure, loss_of_lock, locked};

endmodule
