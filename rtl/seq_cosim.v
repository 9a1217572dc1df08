// =============================================================================
// seq_cosim.v  sequencer wrapper for ngspice d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim takes one input and one output vector; Verilator's generator
// reorders separate ports. The first node of an instance's bracket list is the
// vector's top bit.
//
//   Vector  Bits    Signal
//   din     4       clk
//           3       rst_n
//           2       start
//           1:0     row[1:0]
//   dout    22      en
//           21      clamp
//           20      sample
//           19      bot
//           18      ecl
//           17      lift
//           16      valid
//           15:12   sel[3:0]
//           11:8    rstn[3:0]
//           7:4     rsts[3:0]
//           3:0     hold[3:0]

module seq_cosim (
    input  wire [4:0]  din,
    output wire [22:0] dout
);

    seq core (
        .clk    (din[4]),
        .rst_n  (din[3]),
        .start  (din[2]),
        .row    (din[1:0]),
        .en     (dout[22]),
        .clamp  (dout[21]),
        .sample (dout[20]),
        .bot    (dout[19]),
        .ecl    (dout[18]),
        .lift   (dout[17]),
        .valid  (dout[16]),
        .sel    (dout[15:12]),
        .rstn   (dout[11:8]),
        .rsts   (dout[7:4]),
        .hold   (dout[3:0])
    );

endmodule
