// ----------------------------------------------------------------------------
//  tb_pips_ctrl.sv   self-checking bench of the conversion control
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_pips_ctrl;

    localparam real PERIOD = 31.25;
    localparam int  WAKE   = 5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       trig = 1'b0;
    logic [3:0] gain = 4'd0;
    logic [5:0] wake = 6'(WAKE);
    logic       cmp;

    logic       int_rst, hold, track, compare, valid, ready;
    logic [9:0] dac, code;
    logic [3:0] gain_code;

    pips_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Converter: the top plate rises above the start level once the DAC passes the input
    int level = 0;
    assign cmp = int'(dac) > level;

    int failures = 0;
    int checks   = 0;

    task automatic expect_bit(input string name, input logic got, input logic want, input int cycle);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t: %s = %b, expected %b (cycle %0d)", $time, name, got, want, cycle);
        end
    endtask

    task automatic expect_idle(input int cycle);
        expect_bit("int_rst", int_rst, 1'b1, cycle);
        expect_bit("hold", hold, 1'b1, cycle);
        expect_bit("track", track, 1'b1, cycle);
        expect_bit("compare", compare, 1'b0, cycle);
        expect_bit("valid", valid, 1'b0, cycle);
        expect_bit("dac zero", dac == '0, 1'b1, cycle);
    endtask

    // ========================================================================
    //  Expected outputs after the trigger edge, cycle by cycle
    // ========================================================================

    task automatic check_cycle(input int cycle, input int target);
        logic [9:0] decided;
        decided = 10'(target) & ~((10'h3ff) >> (cycle - 7));
        expect_bit("int_rst", int_rst, !(cycle <= 6), cycle);
        expect_bit("hold", hold, cycle >= 17, cycle);
        expect_bit("track", track, (cycle >= 4 && cycle <= 5) || cycle >= 17, cycle);
        expect_bit("compare", compare, cycle >= 7 && cycle <= 16, cycle);
        expect_bit("valid", valid, cycle == 17, cycle);
        if (cycle >= 7 && cycle <= 16)
            expect_bit("dac trial", dac == (decided | (10'h200 >> (cycle - 7))), 1'b1, cycle);
        else
            expect_bit("dac start", dac == '0, 1'b1, cycle);
        if (cycle == 17)
            expect_bit("code", code == 10'(target), 1'b1, cycle);
    endtask

    // One conversion: trig is sampled at the next rising edge, checks run on falling edges
    task automatic convert(input int target, input int drop_at);
        logic [3:0] frozen;
        level = target;
        @(negedge clk) trig = 1'b1;
        @(posedge clk) frozen = gain;
        @(negedge clk) trig = 1'b0;
        for (int cycle = 0; cycle <= 18; cycle++) begin
            if (cycle == drop_at) begin
                en = 1'b0;
                #1;
                expect_idle(cycle);
                expect_bit("ready", ready, 1'b0, cycle);
                return;
            end
            if (cycle <= 17)
                check_cycle(cycle, target);
            else
                expect_idle(cycle);
            if (cycle <= 6)
                expect_bit("gain frozen", gain_code == frozen, 1'b1, cycle);
            gain = 4'($urandom_range(0, 15));
            @(negedge clk);
        end
        expect_bit("gain loaded", gain_code == gain, 1'b1, 19);
    endtask

    task automatic wake_up;
        int cycles = 0;
        @(negedge clk) en = 1'b1;
        while (!ready && cycles < 200) begin
            @(negedge clk);
            cycles++;
            if (!ready) expect_idle(-1);
        end
        expect_bit("ready after wake", ready, 1'b1, cycles);
        expect_bit("wake count", cycles == WAKE + 3, 1'b1, cycles);
    endtask

    // ========================================================================
    //  Sequence
    // ========================================================================

    int seed = 1223;

    initial begin
        void'($urandom(seed));

        #(3 * PERIOD) rst_n = 1'b1;
        wake_up();

        // Trigger before ready is ignored
        @(negedge clk) en = 1'b0;
        @(negedge clk) en = 1'b1;
        trig = 1'b1;
        repeat (3) begin
            @(negedge clk);
            expect_idle(-2);
        end
        trig = 1'b0;
        while (!ready) @(negedge clk);

        // Codes at both ends and at random
        convert(0, -1);
        convert(1023, -1);
        convert(512, -1);
        convert(511, -1);
        repeat (40) convert($urandom_range(0, 1023), -1);

        // en dropped at every cycle of a conversion, then a clean conversion
        for (int drop = 0; drop <= 18; drop++) begin
            convert($urandom_range(0, 1023), drop);
            repeat (2) @(negedge clk);
            wake_up();
            convert($urandom_range(0, 1023), -1);
        end

        // Trigger held high converts back to back
        level = 300;
        @(negedge clk) trig = 1'b1;
        repeat (60) begin
            @(negedge clk);
            if (valid) expect_bit("back to back", code == 10'd300, 1'b1, -3);
        end
        trig = 1'b0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
