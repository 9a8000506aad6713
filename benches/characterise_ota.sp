characterise_ota: the OTAs of both integrators alone, for the real-number model
* model/model_bench.py fills in the header, the netlist and the feedback networks, which it
* builds from the netlist's own capacitors, and reads what this deck writes.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $NETWORKS

Vdd vdd 0 {vdd}

* Each OTA has its own bias block and sits in its p2 feedback network (Ci from each output
* to the opposite summing node, Cs from each summing node to ground, Cc as output load).
* Fixtures, not part of the design: a noiseless servo sets the DC differential output to
* vtgt through 1 Gohm into each summing node, which leaves the network alone above about
* 50 Hz, and a second servo drives cmfb so that the outputs sit at vcm. A zero-volt source in
* series with one input refers .noise to the OTA's input.
Ibiasf vdd ibiasf 10u
Rbiasf vdd ibiasf 10meg
Xbiasf ibiasf ib1f ib2f vbpcf vbncf vcmf vcmif vbcmf vdd 0 bias

Vtgt1 tgt1 0 dc 0
Xf1 f1pg f1ng f1op f1on f1cm ib1f vbpcf vbncf vdd 0 ota1
Vser1 f1pg f1ps dc 0 ac 1
Vsen1 f1ng f1ns dc 0
Es1p s1p 0 vol='v(vcmif) + 0.5*(v(tgt1) - v(f1op) + v(f1on))'
Es1n s1n 0 vol='v(vcmif) - 0.5*(v(tgt1) - v(f1op) + v(f1on))'
Rs1p s1p f1ps 1e9 noisy=0
Rs1n s1n f1ns 1e9 noisy=0
Ec1 f1cm 0 vol='v(vbcmf) + 100*((v(f1op) + v(f1on))/2 - v(vcmf))'
Xnet1 f1ps f1ns f1op f1on network1

Vtgt2 tgt2 0 dc 0
Xf2 f2pg f2ng f2op f2on f2cm ib2f vbpcf vbncf vdd 0 ota2
Vser2 f2pg f2ps dc 0 ac 1
Vsen2 f2ng f2ns dc 0
Es2p s2p 0 vol='v(vcmif) + 0.5*(v(tgt2) - v(f2op) + v(f2on))'
Es2n s2n 0 vol='v(vcmif) - 0.5*(v(tgt2) - v(f2op) + v(f2on))'
Rs2p s2p f2ps 1e9 noisy=0
Rs2n s2n f2ns 1e9 noisy=0
Ec2 f2cm 0 vol='v(vbcmf) + 100*((v(f2op) + v(f2on))/2 - v(vcmf))'
Xnet2 f2ps f2ns f2op f2on network2

* one unit of each capacitor size, to read its value at this corner
$UNITS

* one res_high_po unit of the bias divider on its own, fed 1 nA, to check that the kit's
* resistors make noise in this simulator
Ipoly 0 polyout dc 1n
Vpoly polyin 0 dc 0 ac 1
Rpoly polyin polyout 1e12 noisy=0
XRpoly polyout 0 0 sky130_fd_pr__res_high_po w=0.5 l=64

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* DC gain against output swing, with tight tolerances because the inputs move by microvolts
option reltol=1e-6 vntol=1e-9 abstol=1e-14
dc vtgt1 -1.0 1.0 0.1
let vod = v(f1op) - v(f1on)
let vid = v(f1pg) - v(f1ng)
let cm = (v(f1op) + v(f1on))/2 - v(vcmf)
wrdata dc_ota1.txt vod vid cm
dc vtgt2 -1.0 1.0 0.1
let vod = v(f2op) - v(f2on)
let vid = v(f2pg) - v(f2ng)
let cm = (v(f2op) + v(f2on))/2 - v(vcmf)
wrdata dc_ota2.txt vod vid cm

* cmfb of each OTA with its outputs at vcm, which starts the step transient settled
op
wrdata cmfb_op.txt v(f1cm) v(f2cm) v(polyout)

* Noise of each OTA in its network: input-referred density, and the summing node's own noise
option reltol=1e-3 vntol=1e-6 abstol=1e-12
noise v(f1op, f1on) vser1 dec 20 1 1g
setplot previous
wrdata noise_ota1_input.txt inoise_spectrum onoise_spectrum
noise v(f1ps, f1ns) vser1 dec 20 1 1g
setplot previous
wrdata noise_ota1_sum.txt onoise_spectrum
noise v(f2op, f2on) vser2 dec 20 1 1g
setplot previous
wrdata noise_ota2_input.txt inoise_spectrum onoise_spectrum
noise v(f2ps, f2ns) vser2 dec 20 1 1g
setplot previous
wrdata noise_ota2_sum.txt onoise_spectrum

noise v(polyout) vpoly dec 1 1k 10k
setplot previous
wrdata noise_poly.txt onoise_spectrum

* Capacitor units
$UNIT_AC

echo "characterise: done"
.endc
.end
