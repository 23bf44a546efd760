.subckt small BUS1 BUS0 A Y VDD VSS
.ends
