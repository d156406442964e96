module sg13g2_buf_1 (X, A);
  output X;
  input A;
  buf (X, A);
  specify
    if (A) (posedge A => (X : A)) = (0.0, 0.0);
    ifnone (posedge A => (X : A)) = (0.0, 0.0);
  endspecify
endmodule
