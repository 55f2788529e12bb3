# Hand-worked noise case

`tests/cases/liberty_noise_hand.lib` is the text that `write_liberty` must give for `noise_hand_library()` in `tests/liberty_cases.h`.
It is the inverter of the timing hand case (`liberty_hand.lib`) at `tt_0p60V_27C`, with one arc and one point in each of its six noise tables.
The model holds SI units, and the library's units are `time_unit : "1ns"`, `voltage_unit : "1V"` and `capacitive_load_unit (1,pf)`.
The values are test inputs chosen for the conversion and are not simulated.

| group | index_1, input_noise_width | index_2 | value |
|---|---|---|---|
| `noise_immunity_low` | 0.25e-9 s = 0.25 ns | total_output_net_capacitance 3.4e-15 F = 0.0034 pF | immunity height 0.2955 V = 0.2955 |
| `noise_immunity_high` | 0.5e-9 s = 0.5 ns | total_output_net_capacitance 3.4e-15 F = 0.0034 pF | immunity height 0.3172 V = 0.3172 |
| `propagated_noise_height_low` | 0.25e-9 s = 0.25 ns | input_noise_height 0.33 V = 0.33 | output peak 24.66e-3 V = 0.02466 |
| `propagated_noise_height_high` | 0.5e-9 s = 0.5 ns | input_noise_height 0.39 V = 0.39 | output peak 34.15e-3 V = 0.03415 |
| `propagated_noise_width_low` | 0.25e-9 s = 0.25 ns | input_noise_height 0.33 V = 0.33 | output width 27.85e-12 s = 0.02785 ns |
| `propagated_noise_width_high` | 0.5e-9 s = 0.5 ns | input_noise_height 0.39 V = 0.39 | output width 33.77e-12 s = 0.03377 ns |

Both immunity tables have one width and one load, so they share the template `noise_template_1x1`, whose index is that of the first table written (`noise_immunity_low`: 0.25 ns and 0.0034 pF).
The four propagated tables share `propagation_template_1x1`, whose index is that of `propagated_noise_height_low` (0.25 ns and 0.33 V).
Each table still writes its own `index_1` and `index_2`, so the high tables carry 0.5 ns and 0.39 V under the same template.
The noise tables follow the four timing tables inside the `timing ()` group, low before high, heights before widths.
