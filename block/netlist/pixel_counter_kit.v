// Kit-only pixel counter, synthesised from the RTL

module pixel_counter_kit (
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

    pixel_counter core (
        .CLK    (CLK),
        .RESET_B(RESET_B),
        .DISC   (DISC),
        .NHIT   (NHIT),
        .MASK   (MASK),
        .SEL    (SEL),
        .CLR_B  (CLR_B),
        .HIT    (HIT),
        .COL    (COL),
        .CSIZE  (CSIZE)
    );

endmodule
