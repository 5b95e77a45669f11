# Kobrel at the crossings of the ranges

Written by benches/crossings.py (`make crossings`), run of 2026-12-25:
one `signoff sim` a bench and crossing, on the netlists that signoff/kobrel.toml names.
Every corner not given below has res and cap typical. The verdict is signoff's.

| crossing | process | VDD | temp | res, cap |
|---|---|---|---|---|
| ss_hot | ss | 1.5 | 85 | high |
| ff_cold_low | ff | 1.5 | -40 | low |
| ff_hot_low | ff | 1.5 | 85 | low |
| ss_cold_high | ss | 1.95 | -40 | high |
| sf_cold | sf | 1.5 | -40 | typical |
| sf_hot | sf | 1.5 | 85 | typical |
| fs_cold | fs | 1.5 | -40 | typical |
| fs_hot | fs | 1.5 | 85 | typical |
| ss_passives_low | ss | 1.5 | -40 | low |
| ff_passives_high | ff | 1.95 | 85 | high |

The table below gives every figure of every row at each crossing.

| crossing | bench | row | values | unit | verdict |
|---|---|---|---|---|---|
| ss_hot | loopgain | loop_gain | 4.553 |  | met on the schematic |
| ff_cold_low | loopgain | loop_gain | 7.822 |  | met on the schematic |
| ff_hot_low | loopgain | loop_gain | 7.368 |  | met on the schematic |
| ss_cold_high | loopgain | loop_gain | 4.734 |  | met on the schematic |
| sf_cold | loopgain | loop_gain | 5.919 |  | met on the schematic |
| sf_hot | loopgain | loop_gain | 5.666 |  | met on the schematic |
| fs_cold | loopgain | loop_gain | 6.195 |  | met on the schematic |
| fs_hot | loopgain | loop_gain | 5.87 |  | met on the schematic |
| ss_passives_low | loopgain | loop_gain | 7.692 |  | met on the schematic |
| ff_passives_high | loopgain | loop_gain | 4.685 |  | met on the schematic |
| ss_hot | dcsettle | dc_settle | 3.561 | us | met on the schematic |
| ss_hot | dcsettle | dc_settle_hot | 3.561 | us | met on the schematic |
| ff_cold_low | dcsettle | dc_settle | 1.773 | us | met on the schematic |
| ff_cold_low | dcsettle | dc_settle_hot | 1.773 | us | met on the schematic |
| ff_hot_low | dcsettle | dc_settle | 1.593 | us | met on the schematic |
| ff_hot_low | dcsettle | dc_settle_hot | 1.593 | us | met on the schematic |
| ss_cold_high | dcsettle | dc_settle | 5.265 | us | met on the schematic |
| ss_cold_high | dcsettle | dc_settle_hot | 5.265 | us | met on the schematic |
| sf_cold | dcsettle | dc_settle | 2.183 | us | met on the schematic |
| sf_cold | dcsettle | dc_settle_hot | 2.183 | us | met on the schematic |
| sf_hot | dcsettle | dc_settle | 1.928 | us | met on the schematic |
| sf_hot | dcsettle | dc_settle_hot | 1.928 | us | met on the schematic |
| fs_cold | dcsettle | dc_settle | 3.015 | us | met on the schematic |
| fs_cold | dcsettle | dc_settle_hot | 3.015 | us | met on the schematic |
| fs_hot | dcsettle | dc_settle | 3.001 | us | met on the schematic |
| fs_hot | dcsettle | dc_settle_hot | 3.001 | us | met on the schematic |
| ss_passives_low | dcsettle | dc_settle | 1.873 | us | met on the schematic |
| ss_passives_low | dcsettle | dc_settle_hot | 1.873 | us | met on the schematic |
| ff_passives_high | dcsettle | dc_settle | 5.982 | us | met on the schematic |
| ff_passives_high | dcsettle | dc_settle_hot | 5.982 | us | met on the schematic |
| ss_hot | detector | detector_rest | 0 |  | met on the schematic |
| ss_hot | detector | detector_threshold | 147.8 | mV | met on the schematic |
| ss_hot | detector | detector_hysteresis | 9.792 | % | met on the schematic |
| ff_cold_low | detector | detector_rest | 0 |  | met on the schematic |
| ff_cold_low | detector | detector_threshold | 139.5 | mV | met on the schematic |
| ff_cold_low | detector | detector_hysteresis | 6.835 | % | met on the schematic |
| ff_hot_low | detector | detector_rest | 0 |  | met on the schematic |
| ff_hot_low | detector | detector_threshold | 146.3 | mV | met on the schematic |
| ff_hot_low | detector | detector_hysteresis | 9.491 | % | met on the schematic |
| ss_cold_high | detector | detector_rest | 0 |  | met on the schematic |
| ss_cold_high | detector | detector_threshold | 144.2 | mV | met on the schematic |
| ss_cold_high | detector | detector_hysteresis | 6.739 | % | met on the schematic |
| sf_cold | detector | detector_rest | 0 |  | met on the schematic |
| sf_cold | detector | detector_threshold | 135.5 | mV | met on the schematic |
| sf_cold | detector | detector_hysteresis | 7.424 | % | met on the schematic |
| sf_hot | detector | detector_rest | 0 |  | met on the schematic |
| sf_hot | detector | detector_threshold | 141.6 | mV | met on the schematic |
| sf_hot | detector | detector_hysteresis | 10.3 | % | met on the schematic |
| fs_cold | detector | detector_rest | 0 |  | met on the schematic |
| fs_cold | detector | detector_threshold | 145 | mV | met on the schematic |
| fs_cold | detector | detector_hysteresis | 6.663 | % | met on the schematic |
| fs_hot | detector | detector_rest | 0 |  | met on the schematic |
| fs_hot | detector | detector_threshold | 152 | mV | met on the schematic |
| fs_hot | detector | detector_hysteresis | 9.319 | % | met on the schematic |
| ss_passives_low | detector | detector_rest | 0 |  | met on the schematic |
| ss_passives_low | detector | detector_threshold | 144.6 | mV | met on the schematic |
| ss_passives_low | detector | detector_hysteresis | 6.783 | % | met on the schematic |
| ff_passives_high | detector | detector_rest | 0 |  | met on the schematic |
| ff_passives_high | detector | detector_threshold | 144.3 | mV | met on the schematic |
| ff_passives_high | detector | detector_hysteresis | 9.88 | % | met on the schematic |
| ss_hot | slicer | slicer_duty_small | 48.68 | % | met |
| ss_hot | slicer | slicer_swing | 100 | % | met |
| ff_cold_low | slicer | slicer_duty_small | 48.96 | % | met |
| ff_cold_low | slicer | slicer_swing | 100 | % | met |
| ff_hot_low | slicer | slicer_duty_small | 49.04 | % | met |
| ff_hot_low | slicer | slicer_swing | 100 | % | met |
| ss_cold_high | slicer | slicer_duty_small | 51.48 | % | met |
| ss_cold_high | slicer | slicer_swing | 100 | % | met |
| sf_cold | slicer | slicer_duty_small | 48.56 | % | met |
| sf_cold | slicer | slicer_swing | 100 | % | met |
| sf_hot | slicer | slicer_duty_small | 50.96 | % | met |
| sf_hot | slicer | slicer_swing | 100 | % | met |
| fs_cold | slicer | slicer_duty_small | 47.64 | % | met |
| fs_cold | slicer | slicer_swing | 100 | % | met |
| fs_hot | slicer | slicer_duty_small | 46.56 | % | met |
| fs_hot | slicer | slicer_swing | 100 | % | met |
| ss_passives_low | slicer | slicer_duty_small | 49.04 | % | met |
| ss_passives_low | slicer | slicer_swing | 100 | % | met |
| ff_passives_high | slicer | slicer_duty_small | 50 | % | met |
| ff_passives_high | slicer | slicer_swing | 99.99 | % | met |
| ss_hot | gate | runt_gate | 0 |  | met on the schematic |
| ff_cold_low | gate | runt_gate | 0 |  | met on the schematic |
| ff_hot_low | gate | runt_gate | 0 |  | met on the schematic |
| ss_cold_high | gate | runt_gate | 0 |  | met on the schematic |
| sf_cold | gate | runt_gate | 0 |  | met on the schematic |
| sf_hot | gate | runt_gate | 0 |  | met on the schematic |
| fs_cold | gate | runt_gate | 0 |  | met on the schematic |
| fs_hot | gate | runt_gate | 0 |  | met on the schematic |
| ss_passives_low | gate | runt_gate | 0 |  | met on the schematic |
| ff_passives_high | gate | runt_gate | 0 |  | met on the schematic |
| ss_hot | pdcurrent | pd_current | 0.002722 | uA | met on the schematic |
| ss_hot | pdcurrent | pd_outputs | 0 |  | met on the schematic |
| ff_cold_low | pdcurrent | pd_current | 0.0007834 | uA | met on the schematic |
| ff_cold_low | pdcurrent | pd_outputs | 0 |  | met on the schematic |
| ff_hot_low | pdcurrent | pd_current | 0.05826 | uA | met on the schematic |
| ff_hot_low | pdcurrent | pd_outputs | 0 |  | met on the schematic |
| ss_cold_high | pdcurrent | pd_current | 0.001537 | uA | met on the schematic |
| ss_cold_high | pdcurrent | pd_outputs | 0 |  | met on the schematic |
| sf_cold | pdcurrent | pd_current | 0.0007519 | uA | met on the schematic |
| sf_cold | pdcurrent | pd_outputs | 0 |  | met on the schematic |
| sf_hot | pdcurrent | pd_current | 0.004117 | uA | met on the schematic |
| sf_hot | pdcurrent | pd_outputs | 0 |  | met on the schematic |
| fs_cold | pdcurrent | pd_current | 0.0007887 | uA | met on the schematic |
| fs_cold | pdcurrent | pd_outputs | 0 |  | met on the schematic |
| fs_hot | pdcurrent | pd_current | 0.06934 | uA | met on the schematic |
| fs_hot | pdcurrent | pd_outputs | 0 |  | met on the schematic |
| ss_passives_low | pdcurrent | pd_current | 0.0007501 | uA | met on the schematic |
| ss_passives_low | pdcurrent | pd_outputs | 0 |  | met on the schematic |
| ff_passives_high | pdcurrent | pd_current | 0.1011 | uA | met on the schematic |
| ff_passives_high | pdcurrent | pd_outputs | 0 |  | met on the schematic |
| ss_hot | stability | stability_margin | 81.1 | deg | met on the schematic |
| ss_hot | stability | bias_loop | 0.5166 |  | met on the schematic |
| ff_cold_low | stability | stability_margin | 84.6 | deg | met on the schematic |
| ff_cold_low | stability | bias_loop | 0.506 |  | met on the schematic |
| ff_hot_low | stability | stability_margin | 89.59 | deg | met on the schematic |
| ff_hot_low | stability | bias_loop | 0.5271 |  | met on the schematic |
| ss_cold_high | stability | stability_margin | 84.12 | deg | met on the schematic |
| ss_cold_high | stability | bias_loop | 0.4839 |  | met on the schematic |
| sf_cold | stability | stability_margin | 76.51 | deg | met on the schematic |
| sf_cold | stability | bias_loop | 0.5054 |  | met on the schematic |
| sf_hot | stability | stability_margin | 86.06 | deg | met on the schematic |
| sf_hot | stability | bias_loop | 0.5229 |  | met on the schematic |
| fs_cold | stability | stability_margin | 75.47 | deg | met on the schematic |
| fs_cold | stability | bias_loop | 0.4974 |  | met on the schematic |
| fs_hot | stability | stability_margin | 85.63 | deg | met on the schematic |
| fs_hot | stability | bias_loop | 0.5161 |  | met on the schematic |
| ss_passives_low | stability | stability_margin | 71.76 | deg | met on the schematic |
| ss_passives_low | stability | bias_loop | 0.5225 |  | met on the schematic |
| ff_passives_high | stability | stability_margin | 91.99 | deg | met on the schematic |
| ff_passives_high | stability | bias_loop | 0.4927 |  | met on the schematic |
