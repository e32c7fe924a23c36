* Stand-in for the kit buffer: an ideal follower that draws nothing from its supply
.subckt sg13g2_buf_2 VSS VDD X A
efollow X VSS A VSS 1
.ends
