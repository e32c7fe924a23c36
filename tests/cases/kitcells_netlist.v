// Routed netlist in the form the flow writes, written for the kit cell tests
module kitcells_case (A, B, Y);
 input A;
 input B;
 output Y;

 wire n1;
 wire \sub/n2 ;

 sg13g2_a21o_1 first (.A1(A),
    .A2(B),
    .B1(n1),
    .X(Y));
 ud_ha_1 adder (.A(A),
    .B(B),
    .CO(n1),
    .S(\sub/n2 ));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_dfrbp_1 \sub/flop  (.CLK(A),
    .D(\sub/n2 ),
    .RESET_B(B),
    .Q(),
    .Q_N());
endmodule
