// ----------------------------------------------------------------------------
//  tb_pips_ctrl_reset.sv   unknown outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_pips_ctrl_reset;

    localparam real PERIOD = 31.25;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       trig;
    logic [3:0] gain;
    logic [5:0] wake = 6'd3;
    logic       cmp;

    logic       int_rst, hold, track, compare, valid, ready;
    logic [9:0] dac, code;
    logic [3:0] gain_code;

    pips_ctrl dut (.*);

    int unknowns = 0;
    int seed = 7;

    // Every output bit that is X or Z at a check counts once
    task automatic count_unknowns;
        logic [29:0] outputs;
        outputs = {int_rst, hold, track, compare, valid, ready, dac, code, gain_code};
        for (int bit_index = 0; bit_index < 30; bit_index++)
            if ($isunknown(outputs[bit_index])) unknowns++;
    endtask

    initial begin
        void'($urandom(seed));

        // Inputs unknown, then reset alone, with no clock edge yet
        #5 rst_n = 1'b0;
        #1 count_unknowns();

        // Reset with the clock running and the other inputs still unknown
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            count_unknowns();
        end

        // Released, enabled, random stimulus
        en = 1'b1;
        trig = 1'b0;
        gain = 4'd0;
        cmp = 1'b0;
        #1 rst_n = 1'b1;
        repeat (400) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            trig = 1'($urandom_range(0, 1));
            cmp  = 1'($urandom_range(0, 1));
            gain = 4'($urandom_range(0, 15));
            count_unknowns();
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
