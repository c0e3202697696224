// =============================================================================
// kahlin_trim_cosim.sv      Trim logic with one vector each way, for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim lists each vector most significant bit first.
//
//   bit   din          dout
//   8                  sample
//   7                  launch
//   6                  cal
//   5                  cal_done
//   4                  trim[4]
//   3     q15          trim[3]
//   2     cal_start    trim[2]
//   1     rst_n        trim[1]
//   0     clk          trim[0]

module kahlin_trim_cosim (
    input  wire [3:0] din,
    output wire [8:0] dout
);

    kahlin_trim logic_core (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .cal_start (din[2]),
        .q15       (din[3]),
        .trim      (dout[4:0]),
        .cal_done  (dout[5]),
        .cal       (dout[6]),
        .launch    (dout[7]),
        .sample    (dout[8])
    );

endmodule
