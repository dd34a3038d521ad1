* corspin channel: DDA, sampler and auto-zero switches

* Auto-zero ties both DDA inputs to VCM, so that the other channel's two sense
* lines carry the same switch load in every phase.
.subckt channel inp inn sp sn vcm ib az azb xfer bypass vdd vss dda_factor={mismatch_factor} sampler_factor={mismatch_factor}
xamp inp inn outp outn vcm ib az vdd vss channel_amplifier mismatch_factor={dda_factor}
xsampler outp outn sp sn vcm azb xfer bypass vdd vss channel_sampler mismatch_factor={sampler_factor}
.ends channel

* Each stage takes its own mismatch_factor, which the kit's devices read in
* their mismatch terms, so the error budget can switch one stage's mismatch
* off. The product always passes the kit's own factor.
.subckt channel_amplifier inp inn outp outn vcm ib az vdd vss mismatch_factor=1
xdda inp inn tapp tapn tapp tapn cm cm outp outn vcm ib vdd vss dda
xazp inp vcm az vdd vss tgate
xazn inn vcm az vdd vss tgate
.ends channel_amplifier

.subckt channel_sampler inp inn sp sn vcm azb xfer bypass vdd vss mismatch_factor=1
xsampler inp inn sp sn vcm azb xfer vdd vss bypass sampler
.ends channel_sampler
