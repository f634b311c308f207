// tests/test_tristate_load.py: one tri-state driver (one), two on one net (two), one into a receiver (rcvr)
module one (a, te_b, z);
  input a, te_b; output z;
  tbuf u1 (.A(a), .TE_B(te_b), .Z(z));
endmodule
module two (a, te_b, a2, te2_b, z);
  input a, te_b, a2, te2_b; output z;
  tbuf u1 (.A(a), .TE_B(te_b), .Z(z));
  tbuf u2 (.A(a2), .TE_B(te2_b), .Z(z));
endmodule
module rcvr (a, te_b, y);
  input a, te_b; output y;
  wire n;
  tbuf u1 (.A(a), .TE_B(te_b), .Z(n));
  rcv r1 (.A(n), .Y(y));
endmodule
