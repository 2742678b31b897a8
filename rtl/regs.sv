// Control and status registers on a synchronous write port.
// An M outside 5..10 is refused, which sets the error bit and keeps the old M. An
// accepted M write, or any write to the band override, restarts the sequencer at
// the band search one cycle later. The error bit is cleared by writing 1 to it.

module regs (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       acq,
    input  logic       gear,
    input  logic       hold,
    input  logic [4:0] band,
    input  logic [7:0] relock_count,
    output logic [3:0] m,
    output logic       override_enable,
    output logic [4:0] override_band,
    output logic       frc,
    output logic       frcv,
    output logic       reg_error,
    output logic       restart
);

    localparam logic [3:0] ADDR_M        = 4'h0;
    localparam logic [3:0] ADDR_OVERRIDE = 4'h1;
    localparam logic [3:0] ADDR_GEAR     = 4'h2;
    localparam logic [3:0] ADDR_STATUS   = 4'h3;
    localparam logic [3:0] ADDR_BAND     = 4'h4;
    localparam logic [3:0] ADDR_RELOCK   = 4'h5;

    localparam logic [7:0] M_MIN   = 8'd5;
    localparam logic [7:0] M_MAX   = 8'd10;
    localparam logic [3:0] M_RESET = 4'd10;

    logic m_valid;

    assign m_valid = reg_wdata >= M_MIN && reg_wdata <= M_MAX;

    // writes
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            m               <= M_RESET;
            override_enable <= 1'b0;
            override_band   <= '0;
            frc             <= 1'b0;
            frcv            <= 1'b0;
            reg_error       <= 1'b0;
            restart         <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_M:
                        if (m_valid) begin
                            m       <= reg_wdata[3:0];
                            restart <= 1'b1;
                        end else begin
                            reg_error <= 1'b1;
                        end
                    ADDR_OVERRIDE: begin
                        override_band   <= reg_wdata[4:0];
                        override_enable <= reg_wdata[5];
                        restart         <= 1'b1;
                    end
                    ADDR_GEAR: begin
                        frcv <= reg_wdata[0];
                        frc  <= reg_wdata[1];
                    end
                    ADDR_STATUS:
                        if (reg_wdata[2]) reg_error <= 1'b0;
                    default: ;
                endcase
            end
        end
    end

    // reads
    always_comb begin
        case (reg_addr)
            ADDR_M:        reg_rdata = {4'b0, m};
            ADDR_OVERRIDE: reg_rdata = {2'b0, override_enable, override_band};
            ADDR_GEAR:     reg_rdata = {6'b0, frc, frcv};
            ADDR_STATUS:   reg_rdata = {2'b0, hold, acq, gear, reg_error, cal_fail, lock};
            ADDR_BAND:     reg_rdata = {3'b0, band};
            ADDR_RELOCK:   reg_rdata = relock_count;
            default:       reg_rdata = 8'h00;
        endcase
    end

endmodule
