* corspin channel: DDA, sampler and auto-zero switches

* Auto-zero ties both DDA inputs to VCM, so that the other channel's two sense
* lines carry the same switch load in every phase.
.subckt channel inp inn sp sn vcm ib az azb xfer vdd vss
xdda inp inn tapp tapn tapp tapn cm cm outp outn vcm ib vdd vss dda
xazp inp vcm az vdd vss tgate
xazn inn vcm az vdd vss tgate
xsampler outp outn sp sn vcm azb xfer vdd vss sampler
.ends channel
