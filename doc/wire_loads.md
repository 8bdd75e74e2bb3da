# Wire loads: how each margin moves when cwire doubles

Written by benches/wire_loads.py from spec/values.csv of the CI run of 25 Dec 2026 (commit bbc782c, schematic); not edited by hand.
Every local net carries cwire to vss: 0.15 fF at every corner, 0.30 fF in a row ending in _wires
(the plan, "Views and the one layout step"). All figures are from the schematic netlists; random
jitter and the ISF are estimates from the ISF and .noise. A margin is the distance from the worst
figure to the nearest bound, positive when met; the share is the margin over the limit.

| Row | Corner | Limit | Figure, 0.15 fF | Figure, 0.30 fF | Margin, 0.15 fF | Margin, 0.30 fF | Move | Share at 0.30 fF | Note |
|---|---|---|---|---|---|---|---|---|---|
| lock_typical_wires | tt | at most 20 ps | 11.06 | 9.564 | 8.944 | 10.44 | 1.492 | 52% |  |
| quad_error_wires | tt | at most 2.0 deg | 0.6429 | 0.6469 | 1.357 | 1.353 | -0.004039 | 68% |  |
| quad_error_wires | ss_hot | at most 2.0 deg | 0.7792 | 0.8326 | 1.221 | 1.167 | -0.05342 | 58% |  |
| quad_error_wires | ff_cold | at most 2.0 deg | 0.3686 | 0.4855 | 1.631 | 1.514 | -0.1169 | 76% |  |
| quad_pre_trim_wires | tt | stated | 5.819 | 5.958 | - | - | - | - |  |
| quad_pre_trim_wires | ss_hot | stated | 6.015 | 6.175 | - | - | - | - |  |
| quad_pre_trim_wires | ff_cold | stated | 6.651 | 6.486 | - | - | - | - |  |
| duty_cycle_wires | tt | at most 2.0 % | 2.566 | 2.391 | -0.5657 | -0.3912 | 0.1745 | -20% | unmet |
| duty_cycle_wires | ss_hot | at most 2.0 % | 1.915 | 2.161 | 0.08456 | -0.1606 | -0.2451 | -8% | unmet |
| duty_cycle_wires | ff_cold | at most 2.0 % | 2.396 | 2.335 | -0.3964 | -0.335 | 0.0614 | -17% | unmet |
| supply_jitter_wires | tt | at most 12 ps | 5.684 | 5.888 | 6.316 | 6.112 | -0.2044 | 51% |  |
| supply_jitter_wires | ss_hot | at most 12 ps | 6.481 | 7.51 | 5.519 | 4.49 | -1.029 | 37% |  |
| supply_jitter_wires | ff_cold | at most 12 ps | 5.982 | 6.319 | 6.018 | 5.681 | -0.3372 | 47% |  |
| monitor_accuracy_wires | tt | at most 1.0 deg | 1.657 | 1.626 | -0.6565 | -0.6257 | 0.03087 | -63% | unmet |
| monitor_accuracy_wires | ss_hot | at most 1.0 deg | 0.9364 | 1.352 | 0.06356 | -0.3517 | -0.4152 | -35% | unmet |
| monitor_accuracy_wires | ff_cold | at most 1.0 deg | 0.688 | 0.9727 | 0.312 | 0.0273 | -0.2847 | 3% | under a quarter of its limit |
| power_wires | tt | at most 16 mW | 1.094 | 1.134 | 14.91 | 14.87 | -0.03935 | 93% |  |
| range_low_wires | tt | at most 4.0 GHz | 2.842 | 2.83 | 1.158 | 1.17 | 0.01263 | 29% |  |
| range_low_wires | ss_hot | at most 4.0 GHz | 2.321 | 2.312 | 1.679 | 1.688 | 0.00875 | 42% |  |
| range_low_wires | ff_cold | at most 4.0 GHz | 3.619 | 3.602 | 0.3806 | 0.3984 | 0.01781 | 10% | under a quarter of its limit |
| range_high_wires | tt | at least 5.0 GHz | 6.527 | 6.336 | 1.527 | 1.336 | -0.1907 | 27% |  |
| range_high_wires | ss_hot | at least 5.0 GHz | 5.398 | 5.238 | 0.3982 | 0.2375 | -0.1607 | 5% | under a quarter of its limit |
| range_high_wires | ff_cold | at least 5.0 GHz | 7.798 | 7.593 | 2.798 | 2.593 | -0.2041 | 52% |  |
| band_overlap_wires | tt | at least 30 % | 66.24 | 68.74 | 36.24 | 38.74 | 2.499 | 129% |  |
| band_overlap_wires | ss_hot | at least 30 % | 45.17 | 48.56 | 15.17 | 18.56 | 3.389 | 62% |  |
| band_overlap_wires | ff_cold | at least 30 % | 78.65 | 80.49 | 48.65 | 50.49 | 1.844 | 168% |  |
| isf_dc_wires | tt | stated | 0.09012 | 0.09286 | - | - | - | - |  |
| isf_dc_wires | ss_hot | stated | 0.03343 | 0.02782 | - | - | - | - |  |
| isf_dc_wires | ff_cold | stated | 0.15 | 0.1546 | - | - | - | - |  |
| random_jitter_wires | tt | at most 5.0 ps | 2.898 | 2.982 | 2.102 | 2.018 | -0.084 | 40% |  |
| random_jitter_wires | ss_hot | at most 5.0 ps | 3.212 | 3.16 | 1.788 | 1.84 | 0.052 | 37% |  |
| random_jitter_wires | ff_cold | at most 5.0 ps | 2.77 | 2.825 | 2.23 | 2.175 | -0.055 | 43% |  |

Margins under a quarter of their limit at the doubled load: monitor_accuracy_wires at ff_cold, range_low_wires at ff_cold, range_high_wires at ss_hot.
