# Behavioural loop

`behavioural.sp` closes the loop at N = 25.9 (3.885 GHz core clock) with a behavioural
model of every analog block and the RTL modulator co-simulated in Icarus. Each model is a
subcircuit with the ports of the transistor block it stands for, so the transistor cells
can be swapped in one at a time. The deck starts from a preset vtune and phase error and
runs until the loop has settled. The `loop` bench (`tools/bench_loop`) reuses the
oscillator-and-dividers model, fitted to the transistor VCO and dividers at its corner,
in its settling run around the transistor detector, pump, filter and bias generator.

## Models

| Subcircuit | File | Ports | Parameters |
|---|---|---|---|
| `osc_dividers_behavioural` | `osc_dividers_behavioural.inc` | `vtune b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 fdiv ftap vdd vss` | `tdiv` 1 ns, `tbuf` 65 ps, `tedge` 50 ps, `ftap_on` 1 |
| `mash_cosim` | `mash_cosim.inc` | `fdiv rst_n p3 p2 p1 p0 vdd vss` | `tedge` 50 ps |
| `pfd_behavioural` | `pfd_behavioural.inc` | `ref div up upb dn dnb vdd vss` | `treset` 150 ps, `tedge` 50 ps |
| `charge_pump_behavioural` | `charge_pump_behavioural.inc` | `up upb dn dnb out ibias vdd vss` | `icp` 0.8 mA, `offset` 0.1, `headroom` 0.1 V |
| `loop_filter_behavioural` | `loop_filter_behavioural.inc` | `in out vpre pre vss` | `r1` 9.65 kΩ, `c1` 80 pF, `c2` 1.3 pF, `r3` 28.7 kΩ, `c3` 0.22 pF |

The oscillator is an XSPICE `d_osc` at the core clock (half the VCO). Its control input is
10 V times the band code plus vtune, and its table, written by `vco_table.py`, holds every
band side by side, so one model covers all 64 codes. The d_osc sets the length of each
half period from its control input, read three quarters of the way through the half period
before it, and schedules each edge as an event at its own time; in the oscillator run
below its edges follow the analytic phase within about 0.01 ps. The core clock leaves
through a dac_bridge as node `core` for the lock judgement, and its edges force about nine
analog time points a core cycle. Those points also keep the kit buffer on fdiv accurate: a
settling deck with the core clock left digital ran 9 to 17 % faster, but the buffer's
delay came out 1.1 ps later and three times noisier, and time points put back on the
buffers' edges cost more than the core clock's (`runs/loop/ab-core-events`). The MMD is a
Verilator model (`sawquell_mmd_model.v`) that counts core edges, loads 16 + p at each
terminal count and drives fdiv through a kit `sg13g2_buf_1`. Its first terminal count
comes after 8 core edges, about as early as the transistor divider's, and the cycle after
it runs at 26, because p is still the modulator's reset value then. `ftap` is the core
clock divided by 2, which is what the first TSPC cell sees with the MMD held at 16.

The detector is made of continuous behavioural sources, not XSPICE gates, because an
adc_bridge adds up to a time step of jitter to every edge. In the loop run its
up-minus-down width follows the measured `div - ref` time within 0.1 ps rms (373 cycles
from 2.5 µs, the worst 1.3 ps), against 3.9 ps rms for a detector of XSPICE gates. The
timing noise that remains comes from the kit buffers on `ref` and `fdiv`, about 0.75 and
0.84 ps rms, through the placement of time points on their edges. The pump current
follows the differential drive linearly, so the charge is Icp times the pulse area
whatever the edge shape. The filter has R3 C3 at 12 times the 1.4 MHz bandwidth
(16.8 MHz) with C3 near C2/8, and a precharge switch to `vpre` on all three capacitors.

The modulator runs in Icarus through `d_cosim`, clocked by fdiv through an adc_bridge,
and its outputs leave through dac_bridges with 50 ps edges into kit `sg13g2_buf_1`
drivers. The deck defines its model, which carries the ratio and the clock-to-p delay:

```
.model sawquell_mash_vvp d_cosim simulation="ivlng" delay=350p
+ sim_args=["sawquell_mash111_cosim.vvp" "+ratio=25.9"]
```

## Build and run

| Step | Command |
|---|---|
| Build the .vvp and the MMD library into a folder | `benches/loop/build_cosim.sh build/cosim` (or `make cosim`) |
| Behavioural loop, built, run and measured | `benches/loop/run_behavioural.sh loop [RUN_FOLDER]` |
| Oscillator timing accuracy | `benches/loop/run_behavioural.sh oscillator [RUN_FOLDER]` |
| Modulator register to the MMD's p input at slow | `PDK=ihp-sg13g2 ngspice -b benches/loop/p_register.sp`, run in a folder that holds the kit's `.spiceinit` |

Builds go to `$SAWQUELL_BUILD` (default `build/`). A measured tuning table (the vco
bench's format: a `code` header with the vtune values, then the VCO frequency in Hz for
each code) is used instead of the straight-line bands when `VCO_TABLE` names it. Decks
run in a working folder that holds the kit's `.spiceinit`, `vco_table.inc`,
`sawquell_mash111_cosim.vvp` and `sawquell_mmd_model.so`, with `PDK=ihp-sg13g2` set.
The figures come from `sqmeasure` (`tools/measure`), the same code that judges the
`loop` bench.

## Results at typical

The loop starts with vtune at 0.62 V (20 mV, 185 ppm above lock) and the reference 0.5 ns
late, with the modulator started warm (`+warm=500`), and runs for 5 µs. The lock rule is
the project's own (see the README). These figures come from
`run_behavioural.sh loop` and `run_behavioural.sh oscillator` at typical, with the
modulator's clock-to-p delay at 350 ps.

| Figure | Value |
|---|---|
| locked, last 40 reference cycles | 1 |
| Mean frequency error, least-squares over the window | 1.3 ppm |
| Oscillator phase drift between the window's halves | 0.44 ps |
| Detector phase offset, divider after reference | 664 ps |
| vtune over the window | 0.561 to 0.629 V |
| Run time, one thread | 271 s |
| Oscillator run: core edges against the analytic phase, after the first four | within 0.013 ps of a constant offset, drift 0.0005 ps over 2 µs |

The offset of 664 ps matches the 10% offset current over a 6.67 ns reference period.
The oscillator run sweeps vtune by ±50 mV at 2 MHz and compares 7770 core edges with
the analytic phase of the table's straight line.

## Swapping in transistor blocks

The models share the electrical conventions of the cells: logic levels of 0 and `vdd`,
thresholds at `vdd`/2 and 50 ps edges. Points to watch:

- The pump's `ibias` sees a 5 kΩ load here. The deck sources 100 µA into it, as
  `bias_gen` does.
- `tbuf` must match the delay of the fdiv buffer at its load (65 ps with 5 fF on fdiv),
  so that the delay from the core clock to fdiv is `tdiv`.
- The modulator's p pins change about 80 ps after the model's delay at typical (half a
  bridge edge and the kit buffer). The delay is 350 ps, because a synthesised modulator's
  register (a kit `sg13g2_dfrbp_1` with about 100 µm of route) gets p to the MMD's
  input buffer 348 ps after the fdiv edge at slow (`p_register.sp`, recorded in
  `runs/loop/p_register`). The transistor MMD accepts p up to 0.68 ns after the fdiv
  edge at the slow corner (`tb_mmd`).
- Only one Icarus instance can run in an ngspice process, and a Verilator `d_cosim`
  beside it needs a distinct non-zero `irreversible` value (the MMD model uses 2).
- `+warm=K` clocks the modulator K times between 0.5 ns and 0.5 ns + 2K ps while its p
  output holds 0, so a run can start from the modulator's steady state. Reset must be
  released before 0.5 ns and the first divider edge must come after the burst.
- With the modulator running, the divider phase moves by up to ±0.44 ns around its mean,
  so the lock rule reads the oscillator's phase, not the divider's.
