// bp_cosim: bp_top for ngspice's d_cosim (Icarus through ivlng).
//
// ngspice's Icarus interface passes at most 32 bits through one port (a 33-bit port stops the logic or
// hangs the run), so the 43 input bits come in two ports and the 61 output bits leave in two. d_cosim
// joins a device's ports in the order declared here, each most significant bit first, so the instance's
// node lists read as one input vector vin[42:0] = {vin_hi, vin_lo} and one output vector
// vout[60:0] = {vout_hi, vout_lo}:
//   vin[42:0]  = { CLK, RST_N, CAL_START, CAL_N[3:0], N_TARGET[10:0], CNT_ADDR[3:0],
//                  CNT_WDATA[10:0], CNT_WE, CODE[7:0], OSC }
//                vin[42] CLK, vin[41] RST_N, vin[40] CAL_START, vin[39:36] CAL_N,
//                vin[35:25] N_TARGET, vin[24:21] CNT_ADDR, vin[20:10] CNT_WDATA, vin[9] CNT_WE,
//                vin[8:1] CODE, vin[0] OSC
//   vout[60:0] = { D[18:0], DIS[13:0], MUXEN[13:0], OSCEN, CAL_DONE, CAL_ERR, CNT_RDATA[10:0] }
//                vout[60:42] D, vout[41:28] DIS, vout[27:14] MUXEN, vout[13] OSCEN,
//                vout[12] CAL_DONE, vout[11] CAL_ERR, vout[10:0] CNT_RDATA
// The first node of the instance's input list is vin[42] (CLK), the last vin[0] (OSC); likewise
// vout[60] (D[18]) first.
`timescale 1ns / 1ps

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
