| Bench | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| `tb_vco` | pass | pass | pass | pass |
| `tb_varactor` | pass | pass | pass | pass |
| `tb_div2` | pass | pass | pass | pass |
| `tb_out_buffer` | pass | pass | pass | pass |
| `tb_mmd` | pass | pass | pass | pass |
| `tb_pump` | pass | pass | pass | pass |
| `tb_pfd` | pass | pass | pass | pass |
| `tb_bias` | pass | pass | pass | pass |
| `tb_monitor` | pass | pass | pass | pass |
| `tb_counter` | pass | pass | pass | pass |
| `tb_counter_rate` | fail | pass | fail | pass |

Rows missed or not measured at a crossing:

- row counter_rate, not measured: 1 of 1 runs gave no value: at slow_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 19 more; see build/signoff/crossings/slow_cold/tb_counter_rate/spec/tb_counter_rate/slow_cold/run.log
- row counter_rate, not measured: 1 of 1 runs gave no value: at slow_bcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 19 more; see build/signoff/crossings/slow_bcs/tb_counter_rate/spec/tb_counter_rate/slow_bcs/run.log
