* Stand-in for the cell that signoff extracts: CLK charges 50f from VDD while high and empties it while low
.subckt ud_tffr_1 Q CLK T RESET_B VDD VSS
.model cell_switch sw vt=0.6 vh=0 ron=1k roff=1e12
scharge VDD inner CLK VSS cell_switch
sempty inner VSS VDD CLK cell_switch
cinner inner VSS 50f
.ends
