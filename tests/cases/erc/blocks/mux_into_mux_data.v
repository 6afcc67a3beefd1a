// expect inner inner_mux.Y outer_mux.D0
// One 2T mux's stated swing on the data input of the next, which passes it on degraded again.
module mux_chain (y,
    d,
    s);
 output y;
 input [2:0] d;
 input [1:0] s;

 wire inner;

 onp_mux2pt2_1 inner_mux (.D0(d[0]),
    .D1(d[1]),
    .S(s[0]),
    .Y(inner));
 onp_mux2pt2_1 outer_mux (.D0(inner),
    .D1(d[2]),
    .S(s[1]),
    .Y(y));
endmodule
