* stand-in gate: 20 fF on CLK and nothing else
.subckt clock_cap_gate A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X VDD VSS
Ed d VSS VDD VSS 1
Cclk CLK VSS 20f
Rx X VSS 1k
.ends
