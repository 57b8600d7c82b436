* stand-in gate: A0 charges 50 fF from VDD through a switch, and CLK low empties it
.subckt switch_gate A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X VDD VSS
Ed d VSS VDD VSS 1
Scharge VDD n A0 VSS on_high
Sempty n VSS VSS CLK on_low
Cn n VSS 50f
Rx X VSS 1k
.model on_high sw vt=0.6 vh=0.05 ron=2k roff=1e15
.model on_low sw vt=-0.6 vh=0.05 ron=2k roff=1e15
.ends
