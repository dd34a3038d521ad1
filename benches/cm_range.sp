corspin DDA common-mode range: channel amplifiers in auto-zero, pulled by an equal fold current
.include ../spice/channel.spice

* Both channel amplifiers of the front end sit in auto-zero at reset, their
* inputs on VCM through the closed az switches, fed by the bias block from a
* 10 uA reference drawn from VDD. Each pair below is that: a bias block and
* two channel amplifiers. Every instance draws its own mismatch, so one run
* holds twelve DDAs.
*
* The run starts from the DC operating point. Then an equal current is pulled
* from both fold nodes of every DDA, ramped from zero to 60 uA over 0.8 us,
* held, and taken back to zero: the extra fold current that the CMFB must
* supply. A DDA whose CMFB runs out of range lets its outputs run to VDD, and
* one with a second stable state stays there once the current is gone.
* corspin/cm_range.py reads the run.
.subckt amp_pair outpa outna outpb outnb vcm vdd vss
bref vdd ibench i = 10u*max(0, min(1, (v(vdd)-v(ibench))/0.1))
xbias ibench ib_a ib_b ib_s vcm vdd vss bias
xa ina inna outpa outna vcm ib_a vdd vdd vss channel_amplifier mismatch_factor={mismatch_factor}
xb inb innb outpb outnb vcm ib_b vdd vdd vss channel_amplifier mismatch_factor={mismatch_factor}
.ends amp_pair

.param inj_max=60
vdd vdd 0 {vdd}
* pulled fold current in uA: zero, a ramp up over 0.8 us, a hold, a ramp down, and 1.2 us to recover
vinj inj 0 pwl(0 0 0.2u 0 1u {inj_max} 1.1u {inj_max} 1.3u 0 2.5u 0)

x1 outpa1 outna1 outpb1 outnb1 vcm1 vdd 0 amp_pair
x2 outpa2 outna2 outpb2 outnb2 vcm2 vdd 0 amp_pair
x3 outpa3 outna3 outpb3 outnb3 vcm3 vdd 0 amp_pair
x4 outpa4 outna4 outpb4 outnb4 vcm4 vdd 0 amp_pair
x5 outpa5 outna5 outpb5 outnb5 vcm5 vdd 0 amp_pair
x6 outpa6 outna6 outpb6 outnb6 vcm6 vdd 0 amp_pair

* the fold nodes are reached by their flattened names
bfold1ap x1.xa.xdda.foldp 0 i = 1u*v(inj)
bfold1an x1.xa.xdda.foldn 0 i = 1u*v(inj)
bfold1bp x1.xb.xdda.foldp 0 i = 1u*v(inj)
bfold1bn x1.xb.xdda.foldn 0 i = 1u*v(inj)
bfold2ap x2.xa.xdda.foldp 0 i = 1u*v(inj)
bfold2an x2.xa.xdda.foldn 0 i = 1u*v(inj)
bfold2bp x2.xb.xdda.foldp 0 i = 1u*v(inj)
bfold2bn x2.xb.xdda.foldn 0 i = 1u*v(inj)
bfold3ap x3.xa.xdda.foldp 0 i = 1u*v(inj)
bfold3an x3.xa.xdda.foldn 0 i = 1u*v(inj)
bfold3bp x3.xb.xdda.foldp 0 i = 1u*v(inj)
bfold3bn x3.xb.xdda.foldn 0 i = 1u*v(inj)
bfold4ap x4.xa.xdda.foldp 0 i = 1u*v(inj)
bfold4an x4.xa.xdda.foldn 0 i = 1u*v(inj)
bfold4bp x4.xb.xdda.foldp 0 i = 1u*v(inj)
bfold4bn x4.xb.xdda.foldn 0 i = 1u*v(inj)
bfold5ap x5.xa.xdda.foldp 0 i = 1u*v(inj)
bfold5an x5.xa.xdda.foldn 0 i = 1u*v(inj)
bfold5bp x5.xb.xdda.foldp 0 i = 1u*v(inj)
bfold5bn x5.xb.xdda.foldn 0 i = 1u*v(inj)
bfold6ap x6.xa.xdda.foldp 0 i = 1u*v(inj)
bfold6an x6.xa.xdda.foldn 0 i = 1u*v(inj)
bfold6bp x6.xb.xdda.foldp 0 i = 1u*v(inj)
bfold6bn x6.xb.xdda.foldn 0 i = 1u*v(inj)

.option klu

.control
set num_threads=1
save v(inj) v(outpa1) v(outna1) v(outpb1) v(outnb1) v(vcm1) v(outpa2) v(outna2) v(outpb2) v(outnb2) v(vcm2) v(outpa3) v(outna3) v(outpb3) v(outnb3) v(vcm3) v(outpa4) v(outna4) v(outpb4) v(outnb4) v(vcm4) v(outpa5) v(outna5) v(outpb5) v(outnb5) v(vcm5) v(outpa6) v(outna6) v(outpb6) v(outnb6) v(vcm6) v(x1.xa.xdda.vbcm) v(x1.xb.xdda.vbcm) v(x2.xa.xdda.vbcm) v(x2.xb.xdda.vbcm) v(x3.xa.xdda.vbcm) v(x3.xb.xdda.vbcm) v(x4.xa.xdda.vbcm) v(x4.xb.xdda.vbcm) v(x5.xa.xdda.vbcm) v(x5.xb.xdda.vbcm) v(x6.xa.xdda.vbcm) v(x6.xb.xdda.vbcm)
tran 5n 2.5u
write cm_range.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
