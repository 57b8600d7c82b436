* stand-in gate: X follows the slower of two RC stages, on A0 and on A15
.subckt rc_gate A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X VDD VSS
Ed d VSS VDD VSS 1
E0 drive0 VSS A0 VSS 1
R0 drive0 p0 {r0}
C0 p0 VSS 1p
E15 drive15 VSS A15 VSS 1
R15 drive15 p15 {r15}
C15 p15 VSS 1p
Bx X VSS v = max(v(p0, VSS), v(p15, VSS))
.ends
