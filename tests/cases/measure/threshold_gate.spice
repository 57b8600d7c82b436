* stand-in gate: X is VDD while A0 is above 0.5 V and 0 below
.subckt threshold_gate A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X VDD VSS
Ed d VSS VDD VSS 1
Bx X VSS v = v(VDD, VSS) * (0.5 + 0.5 * tanh((v(A0, VSS) - 0.5) / 0.002))
.ends
