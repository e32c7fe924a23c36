// Pixel counter from udal cells

module pixel_counter_own (CLK, RESET_B, DISC, NHIT, MASK, SEL, CLR_B, HIT, COL, CSIZE);

    input        CLK;
    input        RESET_B;
    input        DISC;
    input  [2:0] NHIT;
    input        MASK;
    input        SEL;
    input        CLR_B;
    output       HIT;
    inout  [7:0] COL;
    output [2:0] CSIZE;

    wire one;
    wire request, request_clear_b, enable_b, reset;
    wire sync1, sync2, sync3, sync3_b;
    wire cluster_ok, allow_next, allow, gate;
    wire counter_clock;
    wire [7:0] count;
    wire [7:2] toggle;
    wire hit_clear_b;
    wire sum_low, carry_low, carry_high;

    // Tie T0 and the flags' data high
    sg13g2_tiehi tie_high (.L_HI(one));

    // Set the request on a DISC rise; the enable and RESET_B clear it.
    // One gate from sync_3 to the clear keeps its release early in the cycle after the count edge.
    sg13g2_dfrbp_1 request_flag (.CLK(DISC), .D(one), .RESET_B(request_clear_b), .Q(request), .Q_N());
    sg13g2_inv_1 reset_inverter (.A(RESET_B), .Y(reset));
    sg13g2_a21oi_1 request_clear (.A1(sync2), .A2(sync3_b), .B1(reset), .Y(request_clear_b));
    sg13g2_nand2_1 enable_gate (.A(sync2), .B(sync3_b), .Y(enable_b));

    // Synchronise the request to CLK
    sg13g2_dfrbp_1 sync_1 (.CLK(CLK), .D(request), .RESET_B(RESET_B), .Q(sync1), .Q_N());
    sg13g2_dfrbp_1 sync_2 (.CLK(CLK), .D(sync1), .RESET_B(RESET_B), .Q(sync2), .Q_N());
    sg13g2_dfrbp_1 sync_3 (.CLK(CLK), .D(sync2), .RESET_B(RESET_B), .Q(sync3), .Q_N(sync3_b));

    // Sample the inhibit: cluster_ok is low when at least two neighbours are hit
    ud_a2oa21oi_1 cluster_arbiter (.A1(NHIT[1]), .A2(NHIT[2]), .B1(NHIT[0]), .C1(NHIT[1]), .C2(NHIT[2]), .Y(cluster_ok));
    sg13g2_nor2b_1 mask_gate (.A(MASK), .B_N(cluster_ok), .Y(allow_next));
    sg13g2_dfrbp_1 allow_flag (.CLK(CLK), .D(allow_next), .RESET_B(RESET_B), .Q(allow), .Q_N());

    // Gate the counter clock with the enable and the sampled inhibit
    sg13g2_nor2b_1 count_gate (.A(enable_b), .B_N(allow), .Y(gate));
    sg13g2_lgcp_1 clock_gate (.CLK(CLK), .GATE(gate), .GCLK(counter_clock));

    // Count with a carry chain into T
    ud_tffr_1 count_0 (.CLK(counter_clock), .T(one), .RESET_B(RESET_B), .Q(count[0]));
    ud_tffr_1 count_1 (.CLK(counter_clock), .T(count[0]), .RESET_B(RESET_B), .Q(count[1]));
    sg13g2_and2_1 carry_2 (.A(count[0]), .B(count[1]), .X(toggle[2]));
    ud_tffr_1 count_2 (.CLK(counter_clock), .T(toggle[2]), .RESET_B(RESET_B), .Q(count[2]));
    sg13g2_and2_1 carry_3 (.A(toggle[2]), .B(count[2]), .X(toggle[3]));
    ud_tffr_1 count_3 (.CLK(counter_clock), .T(toggle[3]), .RESET_B(RESET_B), .Q(count[3]));
    sg13g2_and2_1 carry_4 (.A(toggle[3]), .B(count[3]), .X(toggle[4]));
    ud_tffr_1 count_4 (.CLK(counter_clock), .T(toggle[4]), .RESET_B(RESET_B), .Q(count[4]));
    sg13g2_and2_1 carry_5 (.A(toggle[4]), .B(count[4]), .X(toggle[5]));
    ud_tffr_1 count_5 (.CLK(counter_clock), .T(toggle[5]), .RESET_B(RESET_B), .Q(count[5]));
    sg13g2_and2_1 carry_6 (.A(toggle[5]), .B(count[5]), .X(toggle[6]));
    ud_tffr_1 count_6 (.CLK(counter_clock), .T(toggle[6]), .RESET_B(RESET_B), .Q(count[6]));
    sg13g2_and2_1 carry_7 (.A(toggle[6]), .B(count[6]), .X(toggle[7]));
    ud_tffr_1 count_7 (.CLK(counter_clock), .T(toggle[7]), .RESET_B(RESET_B), .Q(count[7]));

    // Set the hit flag on a DISC rise; read-out and RESET_B clear it
    sg13g2_and2_1 hit_clear (.A(RESET_B), .B(CLR_B), .X(hit_clear_b));
    sg13g2_dfrbp_1 hit_flag (.CLK(DISC), .D(one), .RESET_B(hit_clear_b), .Q(HIT), .Q_N());

    // Add the cluster's hit flags
    ud_fa_1 cluster_sum (.A(HIT), .B(NHIT[0]), .CI(NHIT[1]), .S(sum_low), .CO(carry_low));
    ud_ha_1 size_low (.A(sum_low), .B(NHIT[2]), .S(CSIZE[0]), .CO(carry_high));
    ud_ha_1 size_high (.A(carry_low), .B(carry_high), .S(CSIZE[1]), .CO(CSIZE[2]));

    // Drive the column bus while SEL is high
    pixel_readout readout (.SEL(SEL), .COUNT(count), .COL(COL));

endmodule
