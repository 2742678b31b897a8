// Lock and loss-of-lock detection from the indicator and the window comparators.
// Lock needs ACQ low for 2 us with VCTRL inside the window. It is lost at once when
// ACQ rises, or when VCTRL has been outside the window for 1 us. For the loss, HI is
// ignored while GEAR is wide, because the wide pump drives VCTRL above the window in
// every acquisition.

module lock #(
    parameter int ACQ_LOW_CYCLES = 100,
    parameter int OUTSIDE_CYCLES = 50
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic released,
    input  logic acq,
    input  logic gear,
    input  logic lo,
    input  logic hi,
    output logic lock_good,
    output logic settled_outside,
    output logic lock_lost
);

    localparam int ACQ_LOW_WIDTH = $clog2(ACQ_LOW_CYCLES + 1);
    localparam int OUTSIDE_WIDTH = $clog2(OUTSIDE_CYCLES + 1);

    logic [ACQ_LOW_WIDTH-1:0] acq_low_count;
    logic [OUTSIDE_WIDTH-1:0] outside_count;
    logic in_window, settled, outside_long;

    assign in_window    = !lo && !(hi && !gear);
    assign settled      = acq_low_count == ACQ_LOW_WIDTH'(ACQ_LOW_CYCLES);
    assign outside_long = outside_count == OUTSIDE_WIDTH'(OUTSIDE_CYCLES);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            acq_low_count <= '0;
            outside_count <= '0;
        end else begin
            if (!released || acq)
                acq_low_count <= '0;
            else if (!settled)
                acq_low_count <= acq_low_count + 1'b1;

            if (!released || in_window)
                outside_count <= '0;
            else if (!outside_long)
                outside_count <= outside_count + 1'b1;
        end
    end

    // Lock is only set with LO and HI both low, whatever the gear. ACQ gates it as
    // well, because acq_low_count only sees ACQ a cycle later.
    assign lock_good       = settled && !lo && !hi && !acq;
    assign settled_outside = settled && outside_long && !acq;
    assign lock_lost       = acq || outside_long;

endmodule
