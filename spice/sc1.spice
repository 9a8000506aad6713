* sc1: first integrator's capacitors, switches and SC-CMFB
.subckt sc1 vinp vinn refp refn vcm vcmi vbcm d db rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ vgp vgn outp outn cmfb vdda vssa

* Cs1 = 1.0 pF and Ci1 = 3.0 pF a side, in 0.5 pF units (15.8 um square) for a common-centroid array
* summing-side plates on the MIM top plate, away from the substrate
XCs1p1 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCs1p2 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCs1n1 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCs1n2 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1p1 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1p2 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1p3 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1p4 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1p5 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1p6 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1n1 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1n2 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1n3 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1n4 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1n5 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi1n6 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* input sampling on the bottom plate, p1d
* lvt transmission gates: 1 kohm at 0.9 V and slow_cold
XMinp vinp p1d bp vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMipp vinp p1db bp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMinn vinn p1d bn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMipn vinn p1db bn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* top plates shorted to each other, and to nothing else, in p1
* Only the differential input charge is sampled, so the summing nodes stay at vcmi whatever
* the input common mode. The shorted node sits at vcmi + Vin,cm - 0.9 V, from -0.06 to 0.57 V.
XMts tp p1 tn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top plates to the summing nodes, p2
XMsp tp p2 vgp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn tn p2 vgn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference select: hi = p2d.d, lo = p2d.db
* Reset p2 runs like any other, with d preset to 1 and Ci1 held cleared. The bottom plates
* then sit at refp and refn, whose sum is 1.8 V in every p2, so the shorted top node gets
* back the common-mode charge it carries in operation.
XMah1 nah1 p2d vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMah2 nah1 d vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMah4 nah1 p2d sah1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMah5 sah1 d vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMah7 selhi nah1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMah8 selhi nah1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMal1 nal1 p2d vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMal2 nal1 db vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMal4 nal1 p2d sal1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMal5 sal1 db vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMal7 sello nal1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMal8 sello nal1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference switches, lvt transmission gates
* d = 1: bp to refp and bn to refn, so V1 steps by b (u - Vref)
XMrpn1 refp selhi bp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrpp1 refp nah1 bp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrnn1 refn selhi bn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrnp1 refn nah1 bn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrpn2 refn sello bp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrpp2 refn nal1 bp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrnn2 refp sello bn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrnp2 refp nal1 bn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset: summing nodes to vcmi, outputs shorted; Cs1 is left alone
XMzp vgp rst vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMzn vgn rst vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon outp rst outn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMop outp rstb outn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SC-CMFB: Cc senses, Cr is refreshed between vcm and vbcm in p2 and joins in p1
* p1 is OTA1's hold phase, so Cr does not load the integration step
XCcp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCcn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrp crpl crpr sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCrn crnl crnr sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XMc1n outp p1 crpl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc1p outp p1b crpl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2n outn p1 crnl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2p outn p1b crnl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc3n cmfb p1 crpr vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3p cmfb p1b crpr vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc4n cmfb p1 crnr vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4p cmfb p1b crnr vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc5n vcm p2 crpl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc5p vcm p2b crpl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc6n vcm p2 crnl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc6p vcm p2b crnl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc7n vbcm p2 crpr vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc7p vbcm p2b crpr vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc8n vbcm p2 crnr vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc8p vbcm p2b crnr vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sc1
