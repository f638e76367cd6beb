// Smira logic reset test

`timescale 1ns / 1ps

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        phase_ok = 1'b0;
    logic [11:0] q = 12'd0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic [27:0] din;
    wire  [29:0] dout;
    logic [29:0] unknown = '0;
    int          checks = 0;

    // The co-simulated wrapper is tested, so that its vector holds every output
    assign din = {ref_clk, rst_n, phase_ok, q, reg_we, reg_addr, reg_wdata};
    smira_cosim dut (.din(din), .dout(dout));

    always #5 ref_clk = ~ref_clk;

    // Mark every output bit that is X or Z at a check, reading every register address
    task automatic check(input string when);
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #0.1;
            for (int k = 0; k < 30; k++)
                if (dout[k] === 1'bx || dout[k] === 1'bz)
                    unknown[k] = 1'b1;
        end
        reg_addr = 4'd0;
        checks++;
        $display("checked outputs %s: %0d unknown so far", when, $countones(unknown));
    endtask

    initial begin
        // reset asserted with the clock running
        repeat (3) @(negedge ref_clk);
        check("in reset");

        // release, then run the start of the sequence
        #2 rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        check("4 cycles after release");
        repeat (40) @(negedge ref_clk);
        check("in precharge");
        repeat (200) @(negedge ref_clk);
        check("in the band search");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
