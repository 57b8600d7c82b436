* stand-in gate: a resistor from VDD to VSS with CLK high and another with CLK low
.subckt resistor_gate A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X VDD VSS
Ed d VSS VDD VSS 1
Shigh VDD nhigh CLK VSS on_high
Rhigh nhigh VSS {rhigh}
Slow VDD nlow VSS CLK on_low
Rlow nlow VSS {rlow}
Rx X VSS 1k
.model on_high sw vt=0.6 vh=0.05 ron=1 roff=1e18
.model on_low sw vt=-0.6 vh=0.05 ron=1 roff=1e18
.ends
