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

    pips_ctrl control (
        .clk       (din[14]),
        .rst_n     (din[13]),
        .en        (din[12]),
        .trig      (din[11]),
        .gain      (din[10:7]),
        .wake      (din[6:1]),
        .cmp       (din[0]),
        .int_rst   (dout[29]),
        .hold      (dout[28]),
        .track     (dout[27]),
        .compare   (dout[26]),
        .dac       (dout[25:16]),
        .gain_code (dout[15:12]),
        .code      (dout[11:2]),
        .valid     (dout[1]),
        .ready     (dout[0])
    );

endmodule
