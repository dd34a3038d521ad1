# Start-up

The start-up bench (benches/startup.sp) run once at each corner with VDD ramped
from zero over 100 us and the 32 MHz clock running from the start of the ramp,
outside CI. Reset is held low until 81 ns after the ramp ends, and track flags
its first sample at 14 h of the first phi4 after release. The same run then
powers the chain down for 1 us and starts it again with the step bench's 0.5 us
ramp, and the supply current of both start-ups is averaged over spinning
cycles 1 and 2 after release. VH is a constant 20 mV. The bench in CI ramps over
20 us with the clock stopped.

This file is written by `make startup` (corspin/startup.py) from what
`signoff sim benches/startup.toml` printed; its runs were made at cc1d6fe
(git describe, -dirty meaning uncommitted changes), on the schematics with the
DDA's extraction in both channels.

| corner | first flagged sample, error (%) | its held value (mV) | supply current (mA) | after the 0.5 us ramp (mA) | difference (%) | VCM - VDD/2 at release (mV) | first sample after the 0.5 us ramp, error (%) | CPU (s) | rows |
|---|---|---|---|---|---|---|---|---|---|
| typical (tt, 1.8 V, 27 C) | 0.168 | 801.35 | 1.3395 | 1.3395 | 0.0010 | -1.10 | 0.202 | 437 | startup_clocked_current met, startup_clocked_first_error met |
| slow_cold (ss, 1.62 V, -40 C, res and cap high) | 0.070 | 800.56 | 1.2903 | 1.2903 | 0.0004 | -1.35 | 0.029 | 377 | startup_clocked_current met, startup_clocked_first_error met |
| fast_hot (ff, 1.98 V, 125 C, res and cap low) | 0.229 | 801.83 | 1.3874 | 1.3875 | 0.0074 | -0.91 | 0.242 | 486 | startup_clocked_current met, startup_clocked_first_error met |
