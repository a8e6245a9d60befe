// Zibel timed path: eight stages that mix both BiCMOS buffers with the
// spine's kit cells (Zibel specification, sections 4.3 and 4.6,
// constraints in sta/chain.sdc).  The same chain is simulated in ngspice
// from the cells' transistor netlists (the kit's, and cells/ for the
// buffers) by templates/check/chain.sp.tmpl.  The wire n4, from the
// larger buffer to sg13g2_buf_8, is the one that carries an RC network
// when the path is timed with a SPEF file.  The instances are s1 to s8,
// so that no row of this chain has the key of a row of sta/chain4.v.
module chain8 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7;
  sg13g2_inv_1    s1 (.A(in), .Y(n1));
  zibel_bicmos_x1 s2 (.A(n1), .Y(n2));
  sg13g2_nand2_2  s3 (.A(n2), .B(1'b1), .Y(n3));
  zibel_bicmos_x4 s4 (.A(n3), .Y(n4));
  sg13g2_buf_8    s5 (.A(n4), .X(n5));
  zibel_bicmos_x1 s6 (.A(n5), .Y(n6));
  sg13g2_inv_1    s7 (.A(n6), .Y(n7));
  sg13g2_buf_8    s8 (.A(n7), .X(out));
endmodule
