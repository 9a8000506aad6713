* two-phase non-overlapping clock generator with strobe and rst retiming
.subckt clkgen clk rst_l en_l p1 p1b p1d p1db p2 p2b p2d p2db strobe rst rstb vdda vssa

* clock input
XMci1p clk_b clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMci1n clk_b clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMci2p clk_t clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMci2n clk_t clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strobe, gated by en_l and rst
XMsgpa strobe_n clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsgpb strobe_n en_l vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsgpc strobe_n rstb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsgna strobe_n clk_b sg_mid1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsgnb sg_mid1 en_l sg_mid2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsgnc sg_mid2 rstb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* comparator clock input plus 10 fF
XMsop strobe strobe_n vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMson strobe strobe_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock delay with early tap
* The rising edge leaves at the tap and the falling edge at the end of the line. p2 then
* closes early after clk rises, and p1 stays open past the strobe after clk falls.
* long L, 1.5 to 2.5 ns a stage
XMdc1p dc1 clk_t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc1n dc1 clk_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc2p dc2 dc1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc2n dc2 dc1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc3p dc3 dc2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc3n dc3 dc2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc4p dc4 dc3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc4n dc4 dc3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc5p dc5 dc4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc5n dc5 dc4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc6p dc6 dc5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc6n dc6 dc5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc7p dc7 dc6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc7n dc7 dc6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc8p clk_late dc7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc8n clk_late dc7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcdpa cd_mid dc4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcdpb clkd_b clk_late cd_mid vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcdna clkd_b dc4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcdnb clkd_b clk_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcdip clkd clkd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcdin clkd clkd_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* non-overlap core
XMn1pa n1_mid clkd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1pb ph1 fb2 n1_mid vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1na ph1 clkd_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1nb ph1 fb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2pa n2_mid clkd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2pb ph2 fb1 n2_mid vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2na ph2 clkd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2nb ph2 fb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase drivers
XMdp1_s1p dp1_b ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1_s1n dp1_b ph1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdp1_s2p dp1_t dp1_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1_s2n dp1_t dp1_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 150 fF in under 1 ns at slow_cold
XMdp1_op p1 dp1_b vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdp1_on p1 dp1_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1_obp p1b dp1_t vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdp1_obn p1b dp1_t vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2_s1p dp2_b ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2_s1n dp2_b ph2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdp2_s2p dp2_t dp2_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2_s2n dp2_t dp2_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdp2_op p2 dp2_b vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdp2_on p2 dp2_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2_obp p2b dp2_t vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdp2_obn p2b dp2_t vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delayed phases
* p1d falls 3 to 5 ns after p1
XMe11p e11 dp1_t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe11n e11 dp1_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe12p ph1d e11 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe12n ph1d e11 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe21p e21 dp2_t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe21n e21 dp2_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe22p ph2d e21 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe22n ph2d e21 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp1d_s1p dp1d_b ph1d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1d_s1n dp1d_b ph1d vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdp1d_s2p dp1d_t dp1d_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1d_s2n dp1d_t dp1d_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 150 fF in under 1 ns at slow_cold
XMdp1d_op p1d dp1d_b vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdp1d_on p1d dp1d_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1d_obp p1db dp1d_t vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdp1d_obn p1db dp1d_t vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2d_s1p dp2d_b ph2d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2d_s1n dp2d_b ph2d vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdp2d_s2p dp2d_t dp2d_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2d_s2n dp2d_t dp2d_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdp2d_op p2d dp2d_b vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdp2d_on p2d dp2d_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2d_obp p2db dp2d_t vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdp2d_obn p2db dp2d_t vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* non-overlap delays from the delayed phases
* sets the non-overlap, about 6 ns at fast
XMf11p f11 p1db vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf11n f11 p1db vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf12p f12 f11 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf12n f12 f11 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf13p fb1 f12 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf13n fb1 f12 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf21p f21 p2db vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf21n f21 p2db vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf22p f22 f21 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf22n f22 f21 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf23p fb2 f22 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf23n fb2 f22 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rst latch, transparent while p1 is high
XMltpa lt_pu rst_l vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMltpb rst_x dp1_b lt_pu vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMltnb rst_x dp1_t lt_pd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMltna lt_pd rst_l vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked keeper, off while p1 is high
* Clock devices sit at the rails. With the data devices there instead, the stack node kept
* a full rail from the last conversion and flipped the latch by charge sharing when p1 fell.
* Each keeper half has two clock devices in parallel, one on an earlier and one on a later
* copy of p1, so it turns on before the input path lets go when p1 falls and turns off only
* after the input path has turned on when p1 rises. rst_x is never undriven.
XMlkpa lk_pu dp1_t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlkpc lk_pu ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keeper data devices long, to weaken the keeper. At the release both paths pull on rst_x for
* about 0.2 ns, and rst_x stays below 0.3 V until dp1_tb turns the keeper off.
XMlkpb rst_x rst_y lk_pu vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlknb rst_x rst_y lk_pd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlkna lk_pd dp1_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlknc lk_pd dp1_tb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* late copy of p1 low, for the keeper's second pull-down
XMltbp dp1_tb dp1_t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMltbn dp1_tb dp1_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlop rst_y rst_x vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlon rst_y rst_x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdrs_s1p drs_b rst_y vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdrs_s1n drs_b rst_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdrs_s2p drs_t drs_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdrs_s2n drs_t drs_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 100 fF in under 1 ns
XMdrs_op rst drs_b vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMdrs_on rst drs_b vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdrs_obp rstb drs_t vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMdrs_obn rstb drs_t vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* estimated wiring
Cw_clk_b clk_b vssa 2f
Cw_clk_t clk_t vssa 2f
Cw_strobe_n strobe_n vssa 2f
Cw_sg_mid1 sg_mid1 vssa 2f
Cw_sg_mid2 sg_mid2 vssa 2f
Cw_dc1 dc1 vssa 2f
Cw_dc2 dc2 vssa 2f
Cw_dc3 dc3 vssa 2f
Cw_dc4 dc4 vssa 2f
Cw_dc5 dc5 vssa 2f
Cw_dc6 dc6 vssa 2f
Cw_dc7 dc7 vssa 2f
Cw_clk_late clk_late vssa 5f
Cw_cd_mid cd_mid vssa 2f
Cw_clkd_b clkd_b vssa 5f
Cw_clkd clkd vssa 5f
Cw_n1_mid n1_mid vssa 2f
Cw_ph1 ph1 vssa 2f
Cw_fb2 fb2 vssa 2f
Cw_n2_mid n2_mid vssa 2f
Cw_ph2 ph2 vssa 2f
Cw_fb1 fb1 vssa 2f
Cw_dp1_b dp1_b vssa 5f
Cw_dp1_t dp1_t vssa 5f
Cw_dp2_b dp2_b vssa 5f
Cw_dp2_t dp2_t vssa 5f
Cw_e11 e11 vssa 2f
Cw_ph1d ph1d vssa 2f
Cw_e21 e21 vssa 2f
Cw_ph2d ph2d vssa 2f
Cw_dp1d_b dp1d_b vssa 2f
Cw_dp1d_t dp1d_t vssa 2f
Cw_dp2d_b dp2d_b vssa 2f
Cw_dp2d_t dp2d_t vssa 2f
Cw_f11 f11 vssa 2f
Cw_f12 f12 vssa 2f
Cw_f21 f21 vssa 2f
Cw_f22 f22 vssa 2f
Cw_lt_pu lt_pu vssa 2f
Cw_rst_x rst_x vssa 2f
Cw_lt_pd lt_pd vssa 2f
Cw_lk_pu lk_pu vssa 2f
Cw_rst_y rst_y vssa 2f
Cw_lk_pd lk_pd vssa 2f
Cw_dp1_tb dp1_tb vssa 2f
Cw_drs_b drs_b vssa 2f
Cw_drs_t drs_t vssa 2f
.ends clkgen
