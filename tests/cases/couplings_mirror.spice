* integ1, a small flat extraction with the leaves' own nets under their instance prefixes
.subckt integ1 vinp vinn refp refn vcm vcmi vbcm d db rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ outp outn ib1 vbpc vbnc vdda vssa
X0 xsc_tp xsc_bp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
X1 xsc_tn xsc_bn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
X2 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
X3 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
X4 xsc_crpl xsc_crpr sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
X5 xsc_crnl xsc_crnr sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
X6 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X7 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X8 xsc_selhi xsc_nah1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X9 xsc_sello xsc_nal1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X10 xsc_nah1 p2d xsc_sah1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X11 xsc_nal1 p2d xsc_sal1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X12 xota_foldn vgn xota_tail xota_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
X13 xota_foldp vgp xota_tail xota_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
X14 xota_sourcen ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
X15 xota_sourcep ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
X16 xota_mirror ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switching nets into sensitive nodes
C0 vcm vgp 30a
C1 vgn vcm 1.2e-17
C2 p1 xsc_tp 50.0a
C3 xsc_tn p1 0.0455f
C4 rst vgp 25a
C5 vgn rst
+ 2.5e-17
C6 xsc_sello xsc_bp 7a
C7 xsc_bn xsc_sello 9a
C8 xsc_crpl vgp 4a
C9 xsc_crpl vgn 15a
C10 vgp xsc_crnl 3a
C11 p2 vinp 2a
C12 p2 vinp 1a
C13 p2 vinn 3a
* other couplings of the twins
Cw14 outp vgp 3000a
Cw15 vgn outn 2.99f
Cw16 xota_foldp vdda 500a
Cw17 vdda xota_foldn 470a
Cw18 vgp vgn 1f
Cw19 vdda vssa 20f
.ends integ1
