// Reset test: counts output bits of robgear_logic that are X or Z in and after reset
`timescale 1ns / 1ps

module reset_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       fb = 1'b0;
    logic       acq = 1'b0;
    logic       gear = 1'b0;
    logic       lo = 1'b0;
    logic       hi = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;

    logic [7:0] reg_rdata;
    logic       hold, clr, frc, frcv, rstb, lock, cal_fail, reg_error;
    logic [4:0] band;
    logic [3:0] m;

    int unknowns = 0;

    robgear_logic dut (.*);

    // 50 MHz reference and a free-running FB near 220 MHz
    always #10 clk_ref = !clk_ref;
    always #2.27 fb = !fb;

    task automatic count_unknowns(input string when);
        logic [16:0] controls;
        int found;
        found = 0;
        controls = {hold, clr, frc, frcv, band, m, rstb, lock, cal_fail, reg_error};
        foreach (controls[i])
            if (controls[i] === 1'bx || controls[i] === 1'bz) found++;

        // every read address
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            #1;
            foreach (reg_rdata[i])
                if (reg_rdata[i] === 1'bx || reg_rdata[i] === 1'bz) found++;
        end
        reg_addr = 4'h0;

        $display("%s: %0d unknown output bits", when, found);
        unknowns += found;
    endtask

    initial begin
        repeat (4) @(posedge clk_ref);
        #5 count_unknowns("in reset");

        @(negedge clk_ref) rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        #5 count_unknowns("after release");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
