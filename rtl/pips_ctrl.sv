// ----------------------------------------------------------------------------
//  pips_ctrl.sv   conversion control of the readout channel
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pips_ctrl #(
    parameter int BITS = 10
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            en,
    input  logic            trig,
    input  logic [3:0]      gain,
    input  logic [5:0]      wake,
    input  logic            cmp,

    output logic            int_rst,
    output logic            hold,
    output logic            track,
    output logic            compare,
    output logic [BITS-1:0] dac,
    output logic [3:0]      gain_code,
    output logic [BITS-1:0] code,
    output logic            valid,
    output logic            ready
);

    // Cycle numbers of the conversion, counted from the trigger edge
    localparam int TRACK_START = 4;
    localparam int SAMPLE      = 6;
    localparam int SAR_FIRST   = 7;
    localparam int SAR_LAST    = SAR_FIRST + BITS - 1;
    localparam int DONE        = SAR_LAST + 1;

    // en low resets at once; the release is synchronized to clk
    logic arst_n;
    logic [1:0] enable_sync;
    logic running;

    assign arst_n  = rst_n & en;
    assign running = enable_sync[1];

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) enable_sync <= '0;
        else         enable_sync <= {enable_sync[0], 1'b1};

    // Wake count
    logic [5:0] wake_count;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n)
            wake_count <= '0;
        else if (running && wake_count != wake)
            wake_count <= wake_count + 6'd1;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) ready <= 1'b0;
        else         ready <= running && wake_count == wake;

    // Sequencer
    logic       busy;
    logic [4:0] cycle;
    logic       start;
    logic       last_bit;
    logic [BITS-1:0] trial;

    assign start    = ready && !busy && trig;
    assign last_bit = trial[0];

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            busy  <= 1'b0;
            cycle <= '0;
        end else if (start) begin
            busy  <= 1'b1;
            cycle <= '0;
        end else if (busy) begin
            busy  <= cycle != DONE;
            cycle <= cycle + 5'd1;
        end

    // Front-end and sampling switches
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            int_rst <= 1'b1;
            hold    <= 1'b1;
            track   <= 1'b1;
        end else if (start) begin
            int_rst <= 1'b0;
            hold    <= 1'b0;
            track   <= 1'b0;
        end else if (busy) begin
            case (cycle)
                TRACK_START - 1: track <= 1'b1;
                SAMPLE - 1:      track <= 1'b0;
                SAR_FIRST - 1:   int_rst <= 1'b1;
                SAR_LAST:        begin
                                     hold  <= 1'b1;
                                     track <= 1'b1;
                                 end
                default: ;
            endcase
        end

    // Successive approximation, MSB first; cmp high means the top plate is above the start level
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            compare <= 1'b0;
            trial   <= '0;
            dac     <= '0;
            code    <= '0;
            valid   <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (busy && cycle == SAR_FIRST - 1) begin
                compare <= 1'b1;
                trial   <= {1'b1, {(BITS-1){1'b0}}};
                dac     <= {1'b1, {(BITS-1){1'b0}}};
            end else if (busy && compare) begin
                trial <= trial >> 1;
                dac   <= (cmp ? dac & ~trial : dac) | (trial >> 1);
                if (last_bit) begin
                    compare <= 1'b0;
                    code    <= cmp ? dac & ~trial : dac;
                    valid   <= 1'b1;
                    dac     <= '0;
                end
            end
        end

    // Gain code: loaded outside the window, frozen from the trigger edge to the sample
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n)
            gain_code <= '0;
        else if (!(start || (busy && cycle < SAMPLE)))
            gain_code <= gain;

endmodule
