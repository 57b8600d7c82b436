* stand-in gate: X follows the slower of two RC stages, scaled by gain; the one on A0 changes its resistance with time
.subckt drift_gate A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X VDD VSS
Ed d VSS VDD VSS 1
B0 VSS p0 i = (v(A0, VSS) - v(p0, VSS)) / ({r0} * (1 + {a} * exp(-time / {tau})) * (1 + time / {ramp}))
C0 p0 VSS 1p
E15 drive15 VSS A15 VSS 1
R15 drive15 p15 {r15}
C15 p15 VSS 1p
Bx X VSS v = {gain} * max(v(p0, VSS), v(p15, VSS))
.ends
