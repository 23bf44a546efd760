noise: a ring stage at its switching point and the starving currents, on the bias
.option num_threads=1

* The node slew comes from the flip search of the same sample.
.include noise_slew.spice

* SUPPLY AND REFERENCE
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Iref vdd iref 10u
Rref vdd iref 10meg
Cref vdd iref 100f
Vpd pd 0 0
Ven en 0 {vdd}
xbias iref pd en vbn vbp vref vdd 0 bias

* Reference source of the noise analyses, connected to nothing else
Vac ac 0 dc 0 ac 1
Rac ac 0 1k noisy=0

* STAGE AT ITS SWITCHING POINT
* Sizes of the three inverting stages in the ring schematic. The input follows
* the output through 1 Tohm at DC and is held by 1 F above that, so the stage
* sits open loop at its trip point.
Xmps p vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=21.27 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xmpw out in p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xmnw out in q 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xmns q vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8.67 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Cnode out 0 10f
Rhold out in 1e12 noisy=0
Chold in 0 1

* STARVING CURRENTS WITH THEIR DRAINS AT MID-RAIL
Xmnsense dn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8.67 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Rnsense dn dns 1 noisy=0
Vnsense dns 0 {vdd/2}
Xmpsense dp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=21.27 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Rpsense dp dps 1 noisy=0
Vpsense dps 0 {vdd/2}

.control
op
let in_a = abs(i(vnsense))
let ip_a = abs(i(vpsense))
let cnode_f = in_a / slew
alter cnode = cnode_f
echo "stage_in_ua = $&in_a" > noise_op.txt
echo "stage_ip_ua = $&ip_a" >> noise_op.txt
echo "stage_out_v = $&v(out)" >> noise_op.txt
echo "cnode_f = $&cnode_f" >> noise_op.txt
set wr_singlescale
set wr_vecnames

* STAGE OUTPUT
* Each analysis leaves its spectrum in plot noise1, noise3, ... and its
* integral in noise2, noise4, ...
noise v(out) vac dec 20 1k 100g
setplot noise1
wrdata noise_stage.txt onoise_spectrum

* STARVING CURRENTS THROUGH 1 OHM
noise v(dn,dns) vac dec 20 1k 100g
setplot noise3
wrdata noise_nstarve.txt onoise_spectrum
noise v(dp,dps) vac dec 20 1k 100g
setplot noise5
wrdata noise_pstarve.txt onoise_spectrum

* BIAS LINE, WITH EACH DEVICE'S SHARE
noise v(vbn) vac dec 20 1k 1meg 1
setplot noise7
wrdata noise_vbn.txt onoise_spectrum
setplot noise8
print all > noise_vbn_shares.txt
.endc
.end
