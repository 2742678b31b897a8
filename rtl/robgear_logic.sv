// robgear control logic: registers, sequencer, band search and lock detector.
// Everything runs on the 50 MHz reference except the search's FB edge counter.
// The indicator and window comparator outputs are asynchronous to REF and pass
// through two-flop synchronisers here before any use.

module robgear_logic (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       acq,
    input  logic       gear,
    input  logic       lo,
    input  logic       hi,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       hold,
    output logic       clr,
    output logic       frc,
    output logic       frcv,
    output logic [4:0] band,
    output logic [3:0] m,
    output logic       rstb,
    output logic       lock,
    output logic       cal_fail,
    output logic       reg_error
);

    // analog status synchronisers
    logic [3:0] status_meta, status_sync;
    logic       acq_sync, gear_sync, lo_sync, hi_sync;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            status_meta <= '0;
            status_sync <= '0;
        end else begin
            status_meta <= {acq, gear, lo, hi};
            status_sync <= status_meta;
        end
    end

    assign {acq_sync, gear_sync, lo_sync, hi_sync} = status_sync;

    // registers
    logic       restart;
    logic       override_enable;
    logic [4:0] override_band;
    logic [7:0] relock_count;

    regs u_regs (
        .clk_ref,
        .rst_n,
        .reg_addr,
        .reg_wdata,
        .reg_we,
        .reg_rdata,
        .lock,
        .cal_fail,
        .acq       (acq_sync),
        .gear      (gear_sync),
        .hold,
        .band,
        .relock_count,
        .m,
        .override_enable,
        .override_band,
        .frc,
        .frcv,
        .reg_error,
        .restart
    );

    // lock detector
    logic lock_good, settled_outside, lock_lost;

    lock u_lock (
        .clk_ref,
        .rst_n,
        .released (!hold),
        .acq      (acq_sync),
        .gear     (gear_sync),
        .lo       (lo_sync),
        .hi       (hi_sync),
        .lock_good,
        .settled_outside,
        .lock_lost
    );

    // sequencer
    logic       search_start, search_active, search_done;
    logic       band_load, run;
    logic [4:0] band_value;

    seq u_seq (
        .clk_ref,
        .rst_n,
        .restart,
        .override_enable,
        .override_band,
        .band,
        .lo       (lo_sync),
        .lock_good,
        .settled_outside,
        .lock_lost,
        .search_done,
        .search_start,
        .search_active,
        .band_load,
        .band_value,
        .run,
        .hold,
        .clr,
        .lock,
        .cal_fail,
        .relock_count
    );

    // band search and divider restart
    search u_search (
        .clk_ref,
        .rst_n,
        .fb,
        .start  (search_start),
        .active (search_active),
        .load   (band_load),
        .load_band (band_value),
        .run,
        .done   (search_done),
        .band,
        .rstb
    );

endmodule
