* Stand-in for the extracted own block: CLK charges 100f from VDD while high and empties it while low, and
* its ud_tffr_1 draws 1 pF per period, which the bench must replace with the one of cells.spice
.subckt ud_tffr_1 VDD CLK VSS Q T RESET_B inner
.model charge_switch sw vt=0.6 vh=0 ron=1k roff=1e12
scharge VDD inner CLK VSS charge_switch
sempty inner VSS VDD CLK charge_switch
cinner inner VSS 1p
.ends

.subckt pixel_counter_own CLK CLR_B DISC RESET_B SEL MASK NHIT[0] NHIT[1] NHIT[2] HIT CSIZE[0] CSIZE[1] CSIZE[2]
+ COL[0] COL[1] COL[2] COL[3] COL[4] COL[5] COL[6] COL[7] VDD VSS
.model charge_switch sw vt=0.6 vh=0 ron=1k roff=1e12
scharge VDD store CLK VSS charge_switch
sempty store VSS VDD CLK charge_switch
cstore store VSS 100f
xcount_0 VDD CLK VSS count_q VSS RESET_B count_inner ud_tffr_1
cwire count_inner VSS 1f
rcol0 COL[0] VSS 1k
rcol1 COL[1] VSS 1k
rcol2 COL[2] VSS 1k
rcol3 COL[3] VSS 1k
rcol4 COL[4] VSS 1k
rcol5 COL[5] VSS 1k
rcol6 COL[6] VSS 1k
rcol7 COL[7] VSS 1k
.ends
