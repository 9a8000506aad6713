* Output stages that drive d, db and rst where a bench sets them itself. Each copies the
* converter's own driver, so the switches see its output impedance and edges.

* comparator's d and db inverters
.subckt dbit in out vdda vssa
XMp out in vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn out in vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dbit

* clkgen's rst and rstb output inverters
.subckt rbuf in out vdda vssa
XMp out in vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMn out in vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends rbuf
