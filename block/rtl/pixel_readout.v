// Column read-out, behavioural reference

module pixel_readout (
    input        SEL,
    input  [7:0] COUNT,
    inout  [7:0] COL
);

    assign COL = SEL ? COUNT : 8'bz;

endmodule
