* integ1, a small flat extraction with an instance prefix on sc1's own nets
.subckt integ1 p1 p1b p2 rst outp outn vdda vssa
X0 xsc_tp p1 xsc_tn vssa sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 vgp outp sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X2 vgn outn sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
C0 p1 xsc_tp 50.0a
C1 xsc_tn p1 4.0e-17
C2 p1b xsc_tp 0.003f
C3 p1b xsc_tp 2e-18
C4 xsc_tn p1b 3.5e-18
C5 vgp p1b 9.5e-18
C6 p1b vgn
+ 1.07e-17
Cw7 p2 vgp 44.3e-18
Cw8 vgn p2 43.9e-18
C9 rst vgp 25a
C10 vssa vgp 1.2f
.ends integ1
