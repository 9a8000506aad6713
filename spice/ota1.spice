* Folded-cascode OTA of the first integrator
.subckt ota1 inp inn outp outn cmfb ib1 vbpc vbnc vdda vssa

* reference diode, 6 uA
* cascoded so it sees the same Vds as the top sources
* 2 uA a finger, long L for matching
XM1 mirror ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM2 ib1 vbpc mirror vdda sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16

* tail, 48 uA
* 0.4 V across it at slow_cold
XM3 tail ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=192 l=4 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54

* input pair, n-well on the common source
* weak inversion for headroom, 200 um2 a side for offset
XM4 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XM5 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* folding sinks, 48 uA, gates on cmfb
* long L and high Vdsat keep their offset, flicker and thermal noise down
XM6 foldn cmfb vssa vssa sky130_fd_pr__nfet_01v8 w=42 l=6 nf=12 ad=6.09 as=7.105 pd=45.48 ps=53.06
XM7 foldp cmfb vssa vssa sky130_fd_pr__nfet_01v8 w=42 l=6 nf=12 ad=6.09 as=7.105 pd=45.48 ps=53.06

* NMOS cascodes, 24 uA
* L=1 for gain, 2 uA a finger like the bias copies
XM8 outn vbnc foldn vssa sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XM9 outp vbnc foldp vssa sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* top sources, 24 uA
* long L for matching
XM10 sourcen ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
XM11 sourcep ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06

* PMOS cascodes, 24 uA
XM12 outn vbpc sourcen vdda sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06
XM13 outp vbpc sourcep vdda sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06

.ends ota1
