// ----------------------------------------------------------------------------
//  pips_ctrl_cosim.sv   pips_ctrl with one input and one output vector
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps ports bit by bit, and Verilator reorders named ports, so the
// co-simulated top has exactly one input vector and one output vector.
module pips_ctrl_cosim (
    input  logic [14:0] din,
    output logic [29:0] dout
);

    // d_cosim drives every output low at the operating point, while the
    // control resets with int_rst, hold and track high. These three leave
    // inverted and the decks' wrappers (design/pips_ctrl_cosim.spice and
    // benches/adc_static.sp) invert them back, so a deck that starts from its
    // operating point starts in the reset state.
    logic int_rst, hold, track;

    assign dout[29] = ~int_rst;
    assign dout[28] = ~hold;
    assign dout[27] = ~track;

    // A reset pulse at 1 ps in every deck: a deck may hold rst_n and en high
    // from its operating point on, where the registers would otherwise stay
    // unknown.
    //
    // Such a deck starts long after enable, where the control is idle and
    // ready. The wrapper then gives the control 64 clock edges of its own,
    // 10 ps apart from 2 ps on and before the deck's first clock edge, so that
    // it counts its wake cycles without the deck simulating them. A deck that
    // holds rst_n or en low at its operating point gets no extra edge.
    logic boot_rst_n = 1'b1;
    logic booting    = 1'b0;
    logic boot_clk   = 1'b0;

    initial begin
        #0.001 boot_rst_n = 1'b0;
        #0.001 boot_rst_n = 1'b1;
        if (din[13] === 1'b1 && din[12] === 1'b1) begin
            booting = 1'b1;
            repeat (64) begin
                #0.005 boot_clk = 1'b1;
                #0.005 boot_clk = 1'b0;
            end
            booting = 1'b0;
        end
    end

    pips_ctrl control (
        .clk       (booting ? boot_clk : din[14]),
        .rst_n     (din[13] & boot_rst_n),
        .en        (din[12]),
        .trig      (din[11]),
        .gain      (din[10:7]),
        .wake      (din[6:1]),
        .cmp       (din[0]),
        .int_rst   (int_rst),
        .hold      (hold),
        .track     (track),
        .compare   (dout[26]),
        .dac       (dout[25:16]),
        .gain_code (dout[15:12]),
        .code      (dout[11:2]),
        .valid     (dout[1]),
        .ready     (dout[0])
    );

endmodule
