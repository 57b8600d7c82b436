* stand-in gate: X charges from VDD through 1 Meg into 1 pF (5 fF of it the bench's load) while CLK is high
.subckt leaky_gate A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X VDD VSS
Ed d VSS VDD VSS 1
Sclock VDD n CLK VSS on_high
Rleak n X 1Meg
Cx X VSS 995f
Rfloor X VSS 1e14
.model on_high sw vt=0.6 vh=0.05 ron=1 roff=1e18
.ends
