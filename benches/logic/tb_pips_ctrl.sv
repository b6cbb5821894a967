// ----------------------------------------------------------------------------
//  tb_pips_ctrl.sv   self-checking bench of the conversion control
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_pips_ctrl;

    localparam real PERIOD = 31.25;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       trig = 1'b0;
    logic [3:0] gain = 4'd0;
    logic [5:0] wake = 6'd5;
    logic       cmp;

    logic       int_rst, hold, track, compare, valid, ready;
    logic [9:0] dac, code;
    logic [3:0] gain_code;

    pips_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ========================================================================
    //  Converter
    // ========================================================================
    // The top plate rises above the start level once the DAC passes the
    // input. With noisy set, cmp is random, as from a comparator at its offset.

    int   level = 0;
    logic noisy = 1'b0;
    logic coin  = 1'b0;

    always @(negedge clk) coin = 1'($urandom_range(0, 1));
    assign cmp = noisy ? coin : int'(dac) > level;

    // ========================================================================
    //  Reference model
    // ========================================================================
    // phase is the cycle of the conversion counted from the trigger edge, or
    // IDLE. edges counts rising edges since the reset was released.

    localparam int IDLE = -1;

    int         phase;
    int         edges;
    logic [9:0] model_dac, model_code;
    logic [3:0] model_gain;
    logic       model_ready;
    wire        model_reset_n = rst_n & en;

    always @(posedge clk or negedge model_reset_n) begin
        if (!model_reset_n) begin
            phase       <= IDLE;
            edges       <= 0;
            model_dac   <= '0;
            model_code  <= '0;
            model_gain  <= '0;
            model_ready <= 1'b0;
        end else begin
            edges       <= edges + 1;
            model_ready <= edges + 1 >= int'(wake) + 3;

            // Gain code frozen from the trigger edge until cycle 6 has passed
            if (phase == IDLE && model_ready && trig)
                phase <= 0;
            else if (phase == 17)
                phase <= IDLE;
            else if (phase != IDLE)
                phase <= phase + 1;

            if (!(phase == IDLE && model_ready && trig) && !(phase >= 0 && phase <= 5))
                model_gain <= gain;

            // Successive approximation: bit 9 - (phase - 7) is decided at the end of its cycle
            if (phase == 6)
                model_dac <= 10'h200;
            else if (phase >= 7 && phase <= 15) begin
                model_dac[9 - (phase - 7)]     <= !cmp;
                model_dac[9 - (phase - 7) - 1] <= 1'b1;
            end else if (phase == 16) begin
                model_code    <= model_dac;
                model_code[0] <= !cmp;
                model_dac     <= '0;
            end
        end
    end

    // ========================================================================
    //  Checks
    // ========================================================================

    int failures = 0;
    int checks   = 0;

    task automatic expect_equal(input string name, input logic [9:0] got, input logic [9:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %t: %s = %h, expected %h (phase %0d)", $realtime, name, got, want, phase);
        end
    endtask

    // Every output against the model, mid-cycle and just after each change of en
    task automatic compare_outputs;
        logic in_window;
        in_window = phase >= 0 && phase <= 6;
        expect_equal("int_rst", int_rst, !in_window);
        expect_equal("hold",    hold,    phase == IDLE || phase >= 17);
        expect_equal("track",   track,   phase == IDLE || phase == 4 || phase == 5 || phase >= 17);
        expect_equal("compare", compare, phase >= 7 && phase <= 16);
        expect_equal("valid",   valid,   phase == 17);
        expect_equal("ready",   ready,   model_ready);
        expect_equal("dac",     dac,     model_dac);
        expect_equal("code",    code,    model_code);
        expect_equal("gain_code", gain_code, model_gain);
    endtask

    always @(negedge clk) compare_outputs();
    always @(en or rst_n) #1 compare_outputs();

    // The code against the converter's level, for each conversion that ends
    int conversions = 0;

    always @(negedge clk)
        if (valid === 1'b1) begin
            conversions++;
            if (!noisy) expect_equal("code against level", code, 10'(level));
        end

    // Gain code held through the window, whatever the model says
    logic [3:0] window_gain;

    always @(negedge clk)
        if (phase == 0)
            window_gain = gain_code;
        else if (phase >= 1 && phase <= 6)
            expect_equal("gain held in the window", gain_code, window_gain);

    // ========================================================================
    //  Stimulus
    // ========================================================================

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_ready;
        int waited = 0;
        while (ready !== 1'b1 && waited < 200) begin
            @(negedge clk);
            waited++;
        end
        expect_equal("ready within 200 cycles", ready, 1'b1);
    endtask

    // One trigger pulse and the whole conversion after it
    task automatic convert(input int target);
        level = target;
        @(negedge clk) trig = 1'b1;
        @(negedge clk) trig = 1'b0;
        cycles(19);
    endtask

    // A trigger, then en low at the given cycle of the conversion and back
    task automatic rewake(input logic [5:0] count);
        en = 1'b0;
        wake = count;
        cycles(2);
        en = 1'b1;
        wait_ready();
    endtask

    task automatic drop_en(input int at);
        level = $urandom_range(0, 1023);
        @(negedge clk) trig = 1'b1;
        @(negedge clk) trig = 1'b0;
        cycles(at);
        #3 en = 1'b0;
        cycles(2);
        en = 1'b1;
        wait_ready();
    endtask

    int seed    = 1223;
    int dropped = 0;
    int ends[6] = '{0, 1023, 512, 511, 1, 1022};

    initial begin
        void'($urandom(seed));
        $timeformat(-9, 2, " ns", 0);

        // Power-up and wake
        #(3 * PERIOD) rst_n = 1'b1;
        cycles(2);
        en = 1'b1;
        wait_ready();

        // Trigger before ready is ignored
        en = 1'b0;
        cycles(1);
        en = 1'b1;
        trig = 1'b1;
        cycles(3);
        trig = 1'b0;
        wait_ready();

        // Codes at both ends and at random
        foreach (ends[index]) convert(ends[index]);
        repeat (40) convert($urandom_range(0, 1023));

        // Random comparator decisions
        noisy = 1'b1;
        repeat (20) convert(0);
        noisy = 1'b0;

        // en dropped at every cycle of a conversion, and during the wake count
        for (int at = 0; at <= 19; at++) begin
            drop_en(at);
            dropped++;
            convert($urandom_range(0, 1023));
        end
        en = 1'b0;
        cycles(2);
        en = 1'b1;
        cycles(4);
        en = 1'b0;
        cycles(1);
        en = 1'b1;
        wait_ready();

        // rst_n low during a conversion
        level = 700;
        @(negedge clk) trig = 1'b1;
        @(negedge clk) trig = 1'b0;
        cycles(9);
        #3 rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        wait_ready();

        // Gain changed in idle and at every cycle of the window, counted from
        // the cycle in which trig is raised
        for (int at = -3; at <= 8; at++) begin
            level = $urandom_range(0, 1023);
            gain = 4'($urandom_range(0, 15));
            cycles(4);
            for (int step = -3; step <= 20; step++) begin
                trig = step == 0;
                if (step == at) gain = ~gain;
                @(negedge clk);
            end
        end

        // Gain and trig at random every cycle
        level = 614;
        repeat (300) begin
            gain = 4'($urandom_range(0, 15));
            trig = 1'($urandom_range(0, 7) == 0);
            @(negedge clk);
        end
        trig = 1'b0;
        cycles(20);

        // Trigger held high converts back to back
        level = 300;
        trig = 1'b1;
        cycles(19 * 6);
        trig = 1'b0;
        cycles(20);

        // Trigger pulsed during a conversion is ignored
        for (int at = 0; at <= 19; at++) begin
            level = $urandom_range(0, 1023);
            trig = 1'b1;
            @(negedge clk) trig = 1'b0;
            cycles(at);
            trig = 1'b1;
            @(negedge clk) trig = 1'b0;
            cycles(40);
        end

        // Longest wake count of the channel, then none
        rewake(6'd56);
        convert(99);
        rewake(6'd0);
        convert(800);

        // The stimulus must have run
        expect_equal("conversions", 10'(conversions > 120), 1'b1);
        expect_equal("en drops", 10'(dropped), 10'd20);

        $display("conversions = %0d", conversions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
