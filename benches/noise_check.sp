corspin noise check: the auto-zero sample of one channel with seeded white input noise

* Each cycle of 16 h auto-zeroes the DDA's offset onto Cs as channel A does,
* azb closed from 1 h to 14 h and the poly bypass closed from 1 h to 6 h. The
* spread of the frozen Cs voltage at 15 h is compared with the noise bench's
* weighting of the same deck's fast and slow transfers (corspin/noise_check.py).
* bypass_low and bypass_high, as shares of VDD, hold the bypass open (0, 0) or
* closed (1, 1) for the two ends.
.param h=15.625n cycles=600 lead=1u
.param step=1.7n density=14n
.param sigma={density/sqrt(4*step)}
.param bypass_low=0 bypass_high=1
.csparam stop={lead + cycles*16*h}
.csparam step={step}
.csparam cycles={cycles}
.csparam density={density}
.csparam bypass_low={bypass_low}
.csparam bypass_high={bypass_high}
.csparam bypass_fast={vdd}
.csparam bypass_rest={bypass_low*vdd}

vdd vdd 0 {vdd}
bref vdd ibench i = 10u
xbias ibench ib_a ib_b ib_s vcm vdd 0 bias
vazb azb 0 dc {vdd} pulse(0 {vdd} {lead + h - 0.5n} 1n 1n {13*h - 1n} {16*h})
vbypass bypass 0 dc {bypass_low*vdd}
+ pulse({bypass_low*vdd} {bypass_high*vdd} {lead + h - 0.5n} 1n 1n {5*h - 1n} {16*h})

* two seeded sources whose difference has the density at the DDA's inputs
vnp vcm_p vcm dc 0 ac 0.5 trrandom(2 {step} 0 {sigma} 0)
vnn vcm_n vcm dc 0 ac -0.5 trrandom(2 {step} 0 {sigma} 0)
xaz a_p vcm_p vdd vdd 0 tgate
xazn a_n vcm_n vdd vdd 0 tgate
xdda a_p a_n tapp tapn tapp tapn cm cm dap dan vcm ib_a vdd 0 dda
xsampler dap dan sap san vcm azb 0 vdd 0 bypass sampler
rsap sap vcm 1e12
rsan san vcm 1e12
ecsp csp 0 dap xsampler.bp 1
ecs cs csp xsampler.bn dan 1

.control
set num_threads=1
let stop_time = $&stop
let step_time = $&step

* transfer from the injected difference to Cs in each auto-zero state
op
set bypass_level = "$&bypass_fast"
alter vbypass dc = $bypass_level
ac dec 40 1k 2g
wrdata noise_check_fast.txt mag(v(cs))
alter vbypass dc = 0
ac dec 40 1k 2g
wrdata noise_check_slow.txt mag(v(cs))
set bypass_level = "$&bypass_rest"
alter vbypass dc = $bypass_level

save cs azb bypass
tran $&step $&stop 0 $&step
write noise_check.raw
print density > noise_check_source.txt
print step_time >> noise_check_source.txt
print bypass_low >> noise_check_source.txt
print bypass_high >> noise_check_source.txt
shell sh $ROOT/benches/cpu.sh
.endc
.end
