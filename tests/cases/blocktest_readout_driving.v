// Deliberate test bug: a read-out whose drivers are always on
module pixel_readout (SEL, COUNT, COL);

    input        SEL;
    input  [7:0] COUNT;
    inout  [7:0] COL;

    wire zero;

    sg13g2_tielo tie_low (.L_LO(zero));

    sg13g2_ebufn_2 driver_0 (.A(COUNT[0]), .TE_B(zero), .Z(COL[0]));
    sg13g2_ebufn_2 driver_1 (.A(COUNT[1]), .TE_B(zero), .Z(COL[1]));
    sg13g2_ebufn_2 driver_2 (.A(COUNT[2]), .TE_B(zero), .Z(COL[2]));
    sg13g2_ebufn_2 driver_3 (.A(COUNT[3]), .TE_B(zero), .Z(COL[3]));
    sg13g2_ebufn_2 driver_4 (.A(COUNT[4]), .TE_B(zero), .Z(COL[4]));
    sg13g2_ebufn_2 driver_5 (.A(COUNT[5]), .TE_B(zero), .Z(COL[5]));
    sg13g2_ebufn_2 driver_6 (.A(COUNT[6]), .TE_B(zero), .Z(COL[6]));
    sg13g2_ebufn_2 driver_7 (.A(COUNT[7]), .TE_B(zero), .Z(COL[7]));

endmodule
