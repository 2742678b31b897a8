// Five-bit binary band search at VHOLD, which also owns the band and RSTB registers.
// Each step restarts the dividers on a REF edge, stops them 16 REF cycles later and
// asks whether FB reached its 16th edge first, from a counter on FB whose flag is
// synchronised to REF. A band that got there is fast and drops its bit, which keeps
// the fastest band still slow at VHOLD.

module search #(
    parameter int WINDOW_CYCLES = 16
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       start,
    input  logic       active,
    input  logic       load,
    input  logic [4:0] load_band,
    input  logic       run,
    output logic       done,
    output logic [4:0] band,
    output logic       rstb
);

    typedef enum logic [1:0] {
        IDLE,
        RELEASE,
        COUNT,
        DECIDE
    } phase_t;

    localparam int CYCLE_WIDTH = $clog2(WINDOW_CYCLES);

    phase_t phase;
    logic [2:0] bit_index;
    logic [CYCLE_WIDTH-1:0] cycles;
    logic fb_clear;
    logic [4:0] fb_count;
    logic reached, reached_meta, reached_sync;

    // FB edge counter
    // fb_clear is a REF flop that resets it asynchronously. It is only released
    // while RSTB holds the dividers, so no FB edge can come near the release.
    assign reached = fb_count[4];

    always_ff @(posedge fb or posedge fb_clear) begin
        if (fb_clear)
            fb_count <= '0;
        else if (!reached)
            fb_count <= fb_count + 1'b1;
    end

    // flag synchroniser
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reached_meta <= 1'b0;
            reached_sync <= 1'b0;
        end else begin
            reached_meta <= reached;
            reached_sync <= reached_meta;
        end
    end

    // search steps
    // The decision waits two cycles after RSTB falls, so reached_sync then holds the
    // flag as it stood at the end of the window.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            bit_index <= 3'd4;
            cycles    <= '0;
            band      <= 5'b10000;
            rstb      <= 1'b0;
            fb_clear  <= 1'b1;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                phase     <= RELEASE;
                bit_index <= 3'd4;
                band      <= 5'b10000;
                rstb      <= 1'b0;
                fb_clear  <= 1'b1;
            end else if (!active) begin
                phase    <= IDLE;
                rstb     <= run;
                fb_clear <= 1'b1;
                if (load) band <= load_band;
            end else begin
                case (phase)
                    RELEASE: begin
                        rstb     <= 1'b1;
                        fb_clear <= 1'b0;
                        cycles   <= '0;
                        phase    <= COUNT;
                    end

                    COUNT: begin
                        cycles <= cycles + 1'b1;
                        if (cycles == CYCLE_WIDTH'(WINDOW_CYCLES - 1)) begin
                            rstb   <= 1'b0;
                            cycles <= '0;
                            phase  <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        cycles <= cycles + 1'b1;
                        if (cycles == CYCLE_WIDTH'(1)) begin
                            fb_clear <= 1'b1;
                            if (reached_sync) band[bit_index] <= 1'b0;
                            if (bit_index == 3'd0) begin
                                phase <= IDLE;
                                done  <= 1'b1;
                            end else begin
                                band[bit_index - 3'd1] <= 1'b1;
                                bit_index              <= bit_index - 3'd1;
                                phase                  <= RELEASE;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
