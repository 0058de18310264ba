module etm_ctrl(a, laen, ready);
  input a;
  wire a;
  output laen;
  wire laen;
  output ready;
  wire ready;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(laen)
  );
  assign ready = laen;
endmodule
