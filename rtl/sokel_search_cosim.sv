// din = {fsel, trim_in[8:0], trim_load, dec, rst_n, clk}, dout = {u[2:0], m, en, done, code[8:0]}, each listed msb first on the d_cosim instance
module sokel_search_cosim (
  input  logic [13:0] din,
  output logic [14:0] dout
);

  sokel_search search (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .dec       (din[2]),
    .trim_load (din[3]),
    .trim_in   (din[12:4]),
    .fsel      (din[13]),
    .code      (dout[8:0]),
    .done      (dout[9]),
    .en        (dout[10]),
    .m         (dout[11]),
    .u         (dout[14:12])
  );

endmodule
