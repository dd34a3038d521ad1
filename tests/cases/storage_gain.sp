summer storage error as the output sees it, ideal switches and amplifier
* One side of the summing stage. A step of 1 mV is put in series with Caz after
* store opens, then the two channels' Cs join the summing node one after the
* other, then a step of 1 mV is put in series with Cf.
.param cs = $cs
.param cf = $cf
.param caz = $caz

* store 0 to 20 ns, then channel A joins at 100 ns and channel B at 200 ns
vstore store 0 pwl(0 1 20n 1 21n 0)
vstoreb storeb 0 pwl(0 0 20n 0 21n 1)
vxa xa 0 pwl(0 0 100n 0 101n 1)
vxb xb 0 pwl(0 0 200n 0 201n 1)
vcaz_error m np pwl(0 0 50n 0 51n 1m)
vcf_error k fp pwl(0 0 300n 0 301n 1m)

* summing node with Caz to the amplifier input and Cf to the output
caz sp m {caz}
ccf sp k {cf}
ssp sp 0 store 0 switch
sfp fp 0 store 0 switch
sfb np out store 0 switch
sfo fp out storeb 0 switch
eamp out 0 0 np 1e6

* channels: bottom plates on ground until their transfer, top plates held
csa topa ba {cs}
csb topb bb {cs}
vtopa topa 0 0
vtopb topb 0 0
saz_a ba 0 0 xa open_high
saz_b bb 0 0 xb open_high
sxa ba sp xa 0 switch
sxb bb sp xb 0 switch

.model switch sw vt=0.5 vh=0 ron=1 roff=1e15
.model open_high sw vt=-0.5 vh=0 ron=1 roff=1e15
.control
set num_threads=1
tran 0.1n 400n
write $rawfile v(out)
.endc
.end
