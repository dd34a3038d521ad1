# Crossings

Each block's shortest bench, run once at the crossings of the specification's
ranges, outside CI. The figures and verdicts are what `signoff sim` printed, on
the schematics with the DDA's extraction in both channels. This file is written
by `make crossings` (corspin/crossings.py); its runs were made at 9ce4500
(git describe, -dirty meaning uncommitted changes).

| crossing | corner |
|---|---|
| ss_cold | ss, 1.62 V, -40 C |
| ff_hot_low_vdd | ff, 1.62 V, 125 C, res and cap low |
| ss_passives_low | ss, 1.62 V, -40 C, res and cap low |
| ff_passives_high | ff, 1.98 V, 125 C, res and cap high |

| block | bench | crossing | row | figure | verdict |
|---|---|---|---|---|---|
| tgate, tgate_bias | tgate_ron | ss_cold | sense_switch_ron | 0.5729 kohm | met |
| tgate, tgate_bias | tgate_ron | ss_cold | bias_switch_drop | 27.69 mV | met |
| tgate, tgate_bias | tgate_ron | ff_hot_low_vdd | sense_switch_ron | 0.379 kohm | met |
| tgate, tgate_bias | tgate_ron | ff_hot_low_vdd | bias_switch_drop | 19.34 mV | met |
| tgate, tgate_bias | tgate_ron | ss_passives_low | sense_switch_ron | 0.5729 kohm | met |
| tgate, tgate_bias | tgate_ron | ss_passives_low | bias_switch_drop | 27.69 mV | met |
| tgate, tgate_bias | tgate_ron | ff_passives_high | sense_switch_ron | 0.2423 kohm | met |
| tgate, tgate_bias | tgate_ron | ff_passives_high | bias_switch_drop | 14.15 mV | met |
| bias | bias | ss_cold | vcm_accuracy | -1.024e-09 mV | met |
| bias | bias | ff_hot_low_vdd | vcm_accuracy | -2.232e-10 mV | met |
| bias | bias | ss_passives_low | vcm_accuracy | -1.61e-10 mV | met |
| bias | bias | ff_passives_high | vcm_accuracy | -9.552e-10 mV | met |
| dda | dda_loop | ss_cold | dda_pm | 77.75 deg | met |
| dda | dda_loop | ff_hot_low_vdd | dda_pm | 75.29 deg | met |
| dda | dda_loop | ss_passives_low | dda_pm | 74.97 deg | met |
| dda | dda_loop | ff_passives_high | dda_pm | 77.98 deg | met |
| dda, summer_ota | cm_loop | ss_cold | dda_cm_pm | 74.12 deg | met |
| dda, summer_ota | cm_loop | ss_cold | summer_cm_pm | 76.25 deg | met |
| dda, summer_ota | cm_loop | ff_hot_low_vdd | dda_cm_pm | 59.26 deg | met |
| dda, summer_ota | cm_loop | ff_hot_low_vdd | summer_cm_pm | 61.65 deg | met |
| dda, summer_ota | cm_loop | ss_passives_low | dda_cm_pm | 67.73 deg | met |
| dda, summer_ota | cm_loop | ss_passives_low | summer_cm_pm | 67.56 deg | met |
| dda, summer_ota | cm_loop | ff_passives_high | dda_cm_pm | 67.82 deg | met |
| dda, summer_ota | cm_loop | ff_passives_high | summer_cm_pm | 75.14 deg | met |
| dda, bias | cm_range | ss_cold | dda_cm_range | 41.44 uA | met |
| dda, bias | cm_range | ss_cold | dda_cm_return | 0.0001583 mV | met |
| dda, bias | cm_range | ff_hot_low_vdd | dda_cm_range | 44.06 uA | met |
| dda, bias | cm_range | ff_hot_low_vdd | dda_cm_return | 0.1838 mV | met |
| dda, bias | cm_range | ss_passives_low | dda_cm_range | 48.19 uA | met |
| dda, bias | cm_range | ss_passives_low | dda_cm_return | 2.112e-05 mV | met |
| dda, bias | cm_range | ff_passives_high | dda_cm_range | 35.81 uA | met |
| dda, bias | cm_range | ff_passives_high | dda_cm_return | 0.009356 mV | met |
| summer_ota, summer_net | summer_loop | ss_cold | summer_pm | 85.04 deg | met |
| summer_ota, summer_net | summer_loop | ff_hot_low_vdd | summer_pm | 68.08 deg | met |
| summer_ota, summer_net | summer_loop | ss_passives_low | summer_pm | 75.14 deg | met |
| summer_ota, summer_net | summer_loop | ff_passives_high | summer_pm | 86.59 deg | met |
| sampler, summer_net | noise | ss_cold | noise | 33.47 uVrms | met |
| sampler, summer_net | noise | ff_hot_low_vdd | noise | 45.48 uVrms | missed |
| sampler, summer_net | noise | ss_passives_low | noise | 35.19 uVrms | met |
| sampler, summer_net | noise | ff_passives_high | noise | 41.77 uVrms | missed |
| front end | step | ss_cold | gain | 40.04 V/V | met |
| front end | step | ss_cold | settling | 0.9941 mV | met |
| front end | step | ss_cold | function_corners | 0.1241 % | met |
| front end | step | ss_cold | supply_current | 1.296 mA | met |
| front end | step | ff_hot_low_vdd | gain | 39.96 V/V | met |
| front end | step | ff_hot_low_vdd | settling | 0.6081 mV | met |
| front end | step | ff_hot_low_vdd | function_corners | 0.1259 % | met |
| front end | step | ff_hot_low_vdd | supply_current | 1.346 mA | met |
| front end | step | ss_passives_low | gain | 40.02 V/V | met |
| front end | step | ss_passives_low | settling | 0.6836 mV | met |
| front end | step | ss_passives_low | function_corners | 0.09184 % | met |
| front end | step | ss_passives_low | supply_current | 1.307 mA | met |
| front end | step | ff_passives_high | gain | 40.16 V/V | met |
| front end | step | ff_passives_high | settling | 0.932 mV | met |
| front end | step | ff_passives_high | function_corners | 0.4175 % | met |
| front end | step | ff_passives_high | supply_current | 1.369 mA | met |
