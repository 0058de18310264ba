module etm_ctrl(a, y, q);
  input a;
  wire a;
  output y;
  wire y;
  output q;
  wire q;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(_0_)
  );
  assign y = _0_;
  sky130_fd_sc_hd__inv_1 \state[1]  (
    .A(_0_),
    .Y(q)
  );
endmodule
