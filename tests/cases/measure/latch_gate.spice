* stand-in gate: X charges from VDD while A0 is high and nothing discharges it
.subckt latch_gate A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X VDD VSS
Ed d VSS VDD VSS 1
Sread VDD X A0 VSS on_high
Cx X VSS 95f
Rfloor X VSS 1e14
.model on_high sw vt=0.6 vh=0.05 ron=1k roff=1e18
.ends
