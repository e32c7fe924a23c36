// Pixel counter with hit flag, cluster size and column read-out, its veto taken from NHIT[1] alone or NHIT[0] and NHIT[2]

module pixel_counter (
    input        CLK,
    input        RESET_B,
    input        DISC,
    input  [2:0] NHIT,
    input        MASK,
    input        SEL,
    input        CLR_B,
    output       HIT,
    inout  [7:0] COL,
    output [2:0] CSIZE
);

    reg       request;
    reg [3:1] sync;
    reg       allow;
    reg       hit;
    reg [7:0] count;

    // Count enable: one cycle per request, from the second and third synchroniser flops
    wire enable = sync[2] & ~sync[3];

    // Set the request on a DISC rise; only the enable and RESET_B clear it
    wire request_clear_b = RESET_B & ~enable;
    always @(posedge DISC or negedge request_clear_b)
        if (!request_clear_b)
            request <= 1'b0;
        else
            request <= 1'b1;

    // Synchronise the request to CLK
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            sync <= 3'b000;
        else
            sync <= {sync[2:1], request};

    // Sample the inhibit: MASK, or at least two neighbours hit
    wire cluster_veto = (NHIT[0] & NHIT[2]) | (NHIT[1] & (NHIT[1] | NHIT[2]));
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            allow <= 1'b0;
        else
            allow <= ~MASK & ~cluster_veto;

    // Count
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            count <= 8'd0;
        else if (enable & allow)
            count <= count + 8'd1;

    // Hit flag, cleared by read-out
    wire hit_clear_b = RESET_B & CLR_B;
    always @(posedge DISC or negedge hit_clear_b)
        if (!hit_clear_b)
            hit <= 1'b0;
        else
            hit <= 1'b1;

    assign HIT = hit;
    assign CSIZE = {2'b00, hit} + {2'b00, NHIT[0]} + {2'b00, NHIT[1]} + {2'b00, NHIT[2]};

    pixel_readout readout (
        .SEL  (SEL),
        .COUNT(count),
        .COL  (COL)
    );

endmodule
