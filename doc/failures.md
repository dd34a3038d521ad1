# Design failures

Each entry is a failure met while building corspin, with its cause and the fix
that the design now carries. Figures name the bench and corner that showed them.

## Switches and bias

**Plain NMOS switches do not conduct above mid-rail at slow_cold.** At ss,
1.62 V, -40 C an lvt NMOS of W/L = 30 measured about 3 Mohm with its channel
at 1.01 V (the bias-in contact), and pfet_01v8 157 kohm. Both transmission
gates therefore pair the lvt NMOS with an lvt PMOS, and tgate_bias needs
W/L = 270 of lvt PMOS to hold its drop to 27.7 mV (tgate_ron, slow_cold).

**A weak consumer diode pushed the mirror into triode.** The bias bench's
first PMOS diode (W = 1 um, L = 2 um) needed about 1.7 V of Vsg for 10 uA, so
the ib pin sat at 0.12 V and the mirror gave 8.37 uA. The bench diode is now
sized like a consumer's (W = 16 um, L = 1 um), and the pin sits at 0.38 V at
slow_cold.

**VCM settled after the chain runs had ended.** With 18 uA in the divider and
22 pF on VCM the time constant was 0.55 us, and VCM came within 1 mV of
VDD/2 only 4.3 us (typical) to 5.1 us (slow_cold) after the supply ramp
started, later than the offset run's samples. The divider units were
shortened from 53 um to 36 um, for 26 uA and 0.37 us; VCM now settles within
1 mV in 3.2 us (bias, typical) and the bias cell draws 67 uA instead of 58 uA.

## Chain

**The chain transient cost twice the budget.** With a 0.2 ns print step
ngspice capped its internal step at 0.2 ns, and a 4 us offset run took 115 s
of one core. A 1 ns step limit (which still resolves the 1 ns clock edges,
where the solver shortens its own step) took 41 s and moved the residual
offset by 0.14 uV.
