// susmon_ctrl_cosim: susmon_ctrl with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim lists a vector's bits from the most significant down:
//   inputs  [clk rst_n range_req rdy]
//   outputs [f1 s1 f2 s2 valid range_ack]
module susmon_ctrl_cosim (
    input  logic [3:0] din,
    output logic [5:0] dout
);
  susmon_ctrl u_ctrl (
      .clk(din[3]),
      .rst_n(din[2]),
      .range_req(din[1]),
      .rdy(din[0]),
      .f1(dout[5]),
      .s1(dout[4]),
      .f2(dout[3]),
      .s2(dout[2]),
      .valid(dout[1]),
      .range_ack(dout[0])
  );
endmodule
