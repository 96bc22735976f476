* loop_known.sp  three-pole loop with a loaded divider, for the loop bench's math

* ---- amplifier side ---------------------------------------------------------
RIN INP 0 {rin}
G1 N1 0 INP 0 {gm1}
R1 N1 0 {r1}
C1 N1 0 {c1}
G3 0 N2 N1 0 {gm3}
R3 N2 0 {r3}
C3 N2 0 {c3}
G2 0 VOUT N2 0 {gm2}
R2 VOUT 0 {r2}
C2 VOUT 0 {c2}

* ---- divider side -----------------------------------------------------------
RA VOUT FB {ra}
RB FB 0 {rb}

* ---- probe ------------------------------------------------------------------
VPROBE FB INP DC 0 AC 1
IPROBE 0 INP DC 0 AC 0
