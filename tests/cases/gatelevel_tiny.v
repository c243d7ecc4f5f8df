module tiny (a,
    b,
    y);
 input a;
 input b;
 output y;

 wire n1;
 wire \n$2 ;
 wire n3;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_0 ();
 sky130_fd_sc_hd__inv_1 \inv$1  (.A(a),
    .Y(n1));
 sky130_fd_sc_hd__nand2_1 u2 (.A(n1),
    .B(b),
    .Y(\n$2 ));
 sky130_fd_sc_hd__inv_1 u3 (.A(\n$2 ),
    .Y(n3));
 assign y = n3;
endmodule
