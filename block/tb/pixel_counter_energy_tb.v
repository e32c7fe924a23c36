// Gate-level energy testbench of both pixel counters

`timescale 1ns/1ps

module pixel_counter_energy_tb;

    reg       CLK;
    reg       RESET_B;
    reg       CLR_B;
    reg       DISC;
    reg       SEL;
    reg       MASK;
    reg [2:0] NHIT;

    wire       own_hit, kit_hit;
    wire [7:0] own_col, kit_col;
    wire [2:0] own_csize, kit_csize;

    integer checks = 0;
    integer misses = 0;

    // The runner writes the window, the read-out samples and the stop time into the run folder, and names the
    // waveform file in VCD_FILE and the SDF of each version in OWN_SDF and KIT_SDF
    `include "energy_plan.vh"

    // Each version sits behind its own input buffers, as in the transistor-level bench
    energy_own own (
        .CLK(CLK), .RESET_B(RESET_B), .CLR_B(CLR_B), .DISC(DISC), .SEL(SEL), .MASK(MASK), .NHIT(NHIT),
        .HIT(own_hit), .COL(own_col), .CSIZE(own_csize)
    );

    energy_kit kit (
        .CLK(CLK), .RESET_B(RESET_B), .CLR_B(CLR_B), .DISC(DISC), .SEL(SEL), .MASK(MASK), .NHIT(NHIT),
        .HIT(kit_hit), .COL(kit_col), .CSIZE(kit_csize)
    );

`ifdef OWN_SDF
    initial $sdf_annotate(`OWN_SDF, own.block);
`endif
`ifdef KIT_SDF
    initial $sdf_annotate(`KIT_SDF, kit.block);
`endif

    // Apply the bench's stimulus
    initial begin
        `include "energy_events.vh"
    end

    // Dump both versions, their cells' pins included, from the start of the energy window
    initial begin
        $dumpfile(`VCD_FILE);
        #(WINDOW_START_NS);
        $dumpvars(0, own, kit);
        $display("energy dump: from %0.3f ns", $realtime);
    end

    // Compare one version's column bus with the count it must hold
    task automatic read_out(input string version, input string sample, input [7:0] column, input integer count);
        begin
            checks = checks + 1;
            $display("energy read-out %s %s: COL %b at %0.3f ns, expected %0d", version, sample, column,
                     $realtime, count);
            if (column !== count[7:0]) begin
                misses = misses + 1;
                $display("energy miss: %s reads %b %s the window, not %0d", version, column, sample, count);
            end
        end
    endtask

    // Read both versions at each sample and stop after the leakage window
    initial begin
        #(BEFORE_NS);
        read_out("own", "before", own_col, BEFORE_COUNT);
        read_out("kit", "before", kit_col, BEFORE_COUNT);
        #(AFTER_NS - BEFORE_NS);
        read_out("own", "after", own_col, AFTER_COUNT);
        read_out("kit", "after", kit_col, AFTER_COUNT);
        #(STOP_NS - AFTER_NS);
        $dumpflush;
        $display("energy summary: %0d read-outs, %0d misses, stopped at %0.3f ns", checks, misses, $realtime);
        $finish;
    end

endmodule
