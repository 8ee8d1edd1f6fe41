// ------------------------------------------------------------------
// sequencer_cosim.sv: sequencer wrapper for ngspice d_cosim
// ------------------------------------------------------------------

// Icarus needs a timescale for d_cosim, and 1 ps keeps the phase edges exact.
`timescale 1ps / 1ps

// The bridge lists each port's bits from the MSB down, ports in the order
// declared here:
//   din                          = {code[3:0], rst_n, ph[7:0]}
//   {dout3, dout2, dout1, dout0} = {selr[63:0], selw[63:0]}
// One input vector is kept because vlnggen reorders ports. The outputs are
// four 32-bit words because the Icarus bridge (ivlng) carries at most 32 bits
// per port and leaves a wider port stuck at 0.
module sequencer_cosim (
    input  logic [12:0] din,
    output logic [31:0] dout3,
    output logic [31:0] dout2,
    output logic [31:0] dout1,
    output logic [31:0] dout0
);

    logic [63:0] selw;
    logic [63:0] selr;

    sequencer core (
        .ph    (din[7:0]),
        .rst_n (din[8]),
        .code  (din[12:9]),
        .selw  (selw),
        .selr  (selr)
    );

    assign {dout3, dout2, dout1, dout0} = {selr, selw};

endmodule
