# Wire loads: how each margin moves when cwire doubles

Written by benches/wire_loads.py from spec/values.csv of the CI run of 22 Dec 2026 (commit 1f71afc, schematic); not edited by hand.
Every local net carries cwire to vss: 0.15 fF at every corner, 0.30 fF in a row ending in _wires
(the plan, "Views and the one layout step"). All figures are from the schematic netlists; random
jitter and the ISF are estimates from the ISF and .noise. A margin is the distance from the worst
figure to the nearest bound, positive when met; the share is the margin over the limit.

| Row | Corner | Limit | Figure, 0.15 fF | Figure, 0.30 fF | Margin, 0.15 fF | Margin, 0.30 fF | Move | Share at 0.30 fF | Note |
|---|---|---|---|---|---|---|---|---|---|
| range_low_wires | tt | at most 4.0 GHz | 2.844 | 2.832 | 1.156 | 1.168 | 0.01268 | 29% |  |
| range_low_wires | ss_hot | at most 4.0 GHz | 2.323 | 2.314 | 1.677 | 1.686 | 0.00875 | 42% |  |
| range_low_wires | ff_cold | at most 4.0 GHz | 3.621 | 3.603 | 0.3789 | 0.3965 | 0.01766 | 10% | under a quarter of its limit |
| range_high_wires | tt | at least 5.0 GHz | 6.528 | 6.337 | 1.528 | 1.337 | -0.1906 | 27% |  |
| range_high_wires | ss_hot | at least 5.0 GHz | 5.399 | 5.239 | 0.3995 | 0.2388 | -0.1607 | 5% | under a quarter of its limit |
| range_high_wires | ff_cold | at least 5.0 GHz | 7.798 | 7.594 | 2.798 | 2.594 | -0.2042 | 52% |  |
| band_overlap_wires | tt | at least 30 % | 66.34 | 68.84 | 36.34 | 38.84 | 2.503 | 129% |  |
| band_overlap_wires | ss_hot | at least 30 % | 45.31 | 48.71 | 15.31 | 18.71 | 3.4 | 62% |  |
| band_overlap_wires | ff_cold | at least 30 % | 78.69 | 80.49 | 48.69 | 50.49 | 1.801 | 168% |  |
| isf_dc_wires | tt | stated | 0.09012 | 0.09286 | - | - | - | - |  |
| isf_dc_wires | ss_hot | stated | 0.03343 | 0.02782 | - | - | - | - |  |
| isf_dc_wires | ff_cold | stated | 0.15 | 0.1546 | - | - | - | - |  |
| random_jitter_wires | tt | at most 5.0 ps | 2.898 | 2.982 | 2.102 | 2.018 | -0.084 | 40% |  |
| random_jitter_wires | ss_hot | at most 5.0 ps | 3.212 | 3.16 | 1.788 | 1.84 | 0.052 | 37% |  |
| random_jitter_wires | ff_cold | at most 5.0 ps | 2.77 | 2.825 | 2.23 | 2.175 | -0.055 | 43% |  |
| duty_cycle_wires | tt | at most 2.0 % | 2.198 | 2.15 | -0.1982 | -0.1495 | 0.04871 | -7% | unmet |
| duty_cycle_wires | ss_hot | at most 2.0 % | 1.574 | 1.557 | 0.4255 | 0.4427 | 0.01719 | 22% | under a quarter of its limit |
| duty_cycle_wires | ff_cold | at most 2.0 % | 2.386 | 2.391 | -0.3859 | -0.3912 | -0.0053 | -20% | unmet |
| quad_error_wires | tt | at most 2.0 deg | 0.4765 | 0.9152 | 1.524 | 1.085 | -0.4388 | 54% |  |
| quad_error_wires | ss_hot | at most 2.0 deg | 0.8092 | 1.054 | 1.191 | 0.9463 | -0.2445 | 47% |  |
| quad_error_wires | ff_cold | at most 2.0 deg | 0.3611 | 0.812 | 1.639 | 1.188 | -0.4509 | 59% |  |
| quad_pre_trim_wires | tt | stated | 4.448 | 4.923 | - | - | - | - |  |
| quad_pre_trim_wires | ss_hot | stated | 4.516 | 4.762 | - | - | - | - |  |
| quad_pre_trim_wires | ff_cold | stated | 6.075 | 5.918 | - | - | - | - |  |
| supply_jitter_wires | tt | at most 12 ps | 5.894 | 6.376 | 6.106 | 5.624 | -0.4823 | 47% |  |
| supply_jitter_wires | ss_hot | at most 12 ps | 6.952 | 6.74 | 5.048 | 5.26 | 0.2125 | 44% |  |
| supply_jitter_wires | ff_cold | at most 12 ps | 6.3 | 6.5 | 5.7 | 5.5 | -0.2003 | 46% |  |
| monitor_accuracy_wires | tt | at most 1.0 deg | no figure | no figure | - | - | - | - | pending |
| monitor_accuracy_wires | ss_hot | at most 1.0 deg | no figure | no figure | - | - | - | - | pending |
| monitor_accuracy_wires | ff_cold | at most 1.0 deg | no figure | no figure | - | - | - | - | pending |
| power_wires | tt | at most 16 mW | no figure | no figure | - | - | - | - | pending |
| lock_typical_wires | tt | at most 20 ps | 10.99 | 9.125 | 9.005 | 10.88 | 1.87 | 54% |  |

Margins under a quarter of their limit at the doubled load: range_low_wires at ff_cold, range_high_wires at ss_hot, duty_cycle_wires at ss_hot.
