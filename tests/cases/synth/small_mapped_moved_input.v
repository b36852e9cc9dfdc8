// ------------------------------------------------------------------------------
// small_mapped_moved_input.v    small_mapped.v with the y_b inverter fed from c
// ------------------------------------------------------------------------------
module \small (a, b, c, d, y_a, y_b, y_c, y_d, y_pass);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  input d;
  wire d;
  output y_a;
  wire y_a;
  output y_b;
  wire y_b;
  output y_c;
  wire y_c;
  output y_d;
  wire y_d;
  output y_pass;
  wire y_pass;
  sky130_fd_sc_hdll__inv_2 _0_ (
    .A(d),
    .Y(y_d)
  );
  sky130_fd_sc_hdll__inv_2 _1_ (
    .A(c),
    .Y(y_c)
  );
  sky130_fd_sc_hdll__inv_2 _2_ (
    .A(c),
    .Y(y_b)
  );
  sky130_fd_sc_hdll__inv_2 _3_ (
    .A(a),
    .Y(y_a)
  );
  assign y_pass = a;
endmodule
