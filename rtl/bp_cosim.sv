// bp_top for ngspice's d_cosim through Icarus.
`timescale 1ns / 1ps

// Keep every port at 32 bits or fewer: a wider port through ngspice's Icarus interface stops or
// hangs the run. d_cosim joins the ports most significant bit first, and the deck's node lists read
// as vin[42:0] and vout[60:0].
module bp_cosim (
    input  wire [31:0] vin_hi,    // vin[42:11]
    input  wire [10:0] vin_lo,    // vin[10:0]
    output wire [31:0] vout_hi,   // vout[60:29]
    output wire [28:0] vout_lo    // vout[28:0]
);
    wire [42:0] vin = {vin_hi, vin_lo};
    wire [60:0] vout;
    assign {vout_hi, vout_lo} = vout;

    bp_top u_top (
        .CLK(vin[42]), .RST_N(vin[41]), .CAL_START(vin[40]), .CAL_N(vin[39:36]),
        .N_TARGET(vin[35:25]), .CNT_ADDR(vin[24:21]), .CNT_WDATA(vin[20:10]), .CNT_WE(vin[9]),
        .CODE(vin[8:1]), .OSC(vin[0]),
        .D(vout[60:42]), .DIS(vout[41:28]), .MUXEN(vout[27:14]), .OSCEN(vout[13]),
        .CAL_DONE(vout[12]), .CAL_ERR(vout[11]), .CNT_RDATA(vout[10:0])
    );
endmodule
