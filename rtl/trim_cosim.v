// trim_cosim: trim_sar wrapped for ngspice's d_cosim through Verilator (vlnggen). vlnggen
// reorders ports, so the wrapper has one input vector and one output vector. In a d_cosim
// instance's lists the first net is the top bit of each vector:
//   adut [clk rst_n pd cmp trk] [c4 c3 c2 c1 c0 f2 f1 f0 rst en srch clkc done] trim
// Read as SystemVerilog (Verilator +1800-2017ext+v).
module trim_cosim (
    input  logic [4:0] din,   // {clk, rst_n, pd, cmp, trk}
    output logic [12:0] dout  // {code[4:0], fine[2:0], rst, en, srch, clkc, done}
);
  trim_sar u_sar (
      .clk  (din[4]),
      .rst_n(din[3]),
      .pd   (din[2]),
      .cmp  (din[1]),
      .trk  (din[0]),
      .code (dout[12:8]),
      .fine (dout[7:5]),
      .rst  (dout[4]),
      .en   (dout[3]),
      .srch (dout[2]),
      .clkc (dout[1]),
      .done (dout[0])
  );
endmodule
