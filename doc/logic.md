# Logic

The logic takes Sawquell from power-up to lock and keeps it locked as the temperature moves. It runs in three clock domains. The register block runs on the APB clock `pclk`. The sequencer, band search, lock detector and monitor filter run on the buffered 150 MHz reference `ref_clk`. The MASH 1-1-1 modulator runs on the retimed divider output `fdiv`. Every module is synthesisable SystemVerilog in `rtl/`, one module a file.

| Module | Clock | Function |
|---|---|---|
| `sawquell_logic` | all | top level, domain crossings, reset synchronisers |
| `sawquell_regs` | pclk | APB registers, ratio range check, sticky flags, shadow settings |
| `sawquell_seq` | ref_clk | start-up sequence, loop close, lock wait, monitor-driven band steps, failure |
| `sawquell_band_search` | ref_clk | binary search of the bank code with the fast counter, nearest-band choice |
| `sawquell_lock_detect` | ref_clk | lock and loss-of-lock detection from the detector outputs |
| `sawquell_mash111` | fdiv | modulator, p[3:0] straight from flip-flops |
| `sawquell_sync` | any | flip-flop synchroniser |
| `sawquell_bus_sync` | two | toggle-handshake word synchroniser for the status |

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| `ref_clk` | in | 1 | buffered 150 MHz reference |
| `fdiv` | in | 1 | retimed divider output, clocks the modulator |
| `rst_n` | in | 1 | power-on reset, asserted low, asynchronous |
| `pclk`, `presetn`, `psel`, `penable`, `pwrite` | in | 1 each | APB |
| `paddr` | in | 8 | APB byte address |
| `pwdata` | in | 32 | APB write data |
| `prdata` | out | 32 | APB read data, 0 while `psel` is low |
| `pready` | out | 1 | tied high |
| `pslverr` | out | 1 | asserted in the access phase to an unmapped address |
| `en` | out | 1 | analog enable (bias generator, VCO) |
| `pre` | out | 1 | precharge of vtune to vpre |
| `band` | out | 6 | bank code, a higher code gives a higher frequency |
| `p` | out | 4 | MMD modulus minus 16, 0 while the MMD is held |
| `count_en` | out | 1 | gate of the fast counter |
| `count_q` | in | 6 | fast counter state, read only while the gate is closed |
| `count_carry` | in | 1 | complement of `count_q[5]`, rises when the counter wraps |
| `mon_hi`, `mon_lo` | in | 1 each | vtune above 0.85 V, below 0.35 V (asynchronous) |
| `up_wide`, `dn_wide` | in | 1 each | lock window flags: the last up (down) pulse of the detector outlasted the window's delay chain (asynchronous) |
| `locked` | out | 1 | lock indication |
| `cal_fail` | out | 1 | calibration failure |

Every output to the analog part comes from a flip-flop. `rst_n` is released into the reference domain through a two-stage synchroniser.

## Registers

All registers are 32 bits wide at byte addresses. Unlisted bits read as 0 and ignore writes.

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | read/write | [0] enable, [1] band override | 0 |
| 0x04 | RATIO | read/write | [28:0] N as a 5.24 fixed-point word | 0x19E66666 (25.9) |
| 0x08 | BAND | read/write | [5:0] band used when the override is set | 0 |
| 0x0C | STATUS | read | [0] locked, [1] cal_done, [2] cal_fail, [3] ratio_err, [4] band_stepped, [13:8] band, [19:16] sequencer state | 0 |
| 0x10 | CLEAR | write | 1 in bit 2, 3 or 4 clears cal_fail, ratio_err or band_stepped | |
| 0x14 | COUNT | read | [15:0] count of the last band-search decision | 0 |

A RATIO write is accepted only when the whole 32-bit word lies from 0x19558107 to 0x1A999999, which is N from 25.334 to 26.600 with the decimal limits rounded inward. A refused write keeps the old value and sets ratio_err. For example, 25.8 (0x19CCCCCD) is accepted, while 25.2 (0x19333333) and 26.7 (0x1AB33333) are refused. Note that 26.6 rounded to the nearest word is 0x1A99999A and is refused, so software must round the upper end down.

Bits 0, 1 and the band and state fields of STATUS follow the reference domain. A change shows in STATUS within about eight reference and eight pclk cycles. cal_fail in STATUS is set when the sequencer enters its failure state and band_stepped when the monitor moves the band. These two and ratio_err stay set until they are cleared through CLEAR, and a flag that is set and cleared in the same cycle stays set.

### Starting the sequencer

Software writes RATIO and BAND, then writes CTRL with enable set. The write that raises enable copies RATIO, BAND and the override bit into a shadow set, and only enable itself is synchronised into the reference domain. The shadow changes only on the next write that raises enable, so later writes to RATIO or BAND take effect at the next start and never while the loop runs. To restart, write enable low and then high again. The low must last at least three reference cycles (20 ns), which two APB writes always do at a pclk of up to 100 MHz. Clearing enable stops everything at once: `en`, `pre` and `locked` fall and the MMD is held at 16.

## Start-up sequence

The sequencer's state is in STATUS[19:16].

| Code | State | en | pre | MMD | Leaves when |
|---|---|---|---|---|---|
| 0 | Idle | 0 | 0 | held at 16 | enable rises (to Bias) |
| 1 | Bias | 1 | 0 | held | 525 cycles (3.5 µs) have passed (to Precharge) |
| 2 | Precharge | 1 | 1 | held | 150 cycles (1 µs) have passed (to Search, or with the override to LockWait) |
| 3 | Search | 1 | 1 | held | the band search is done (to LockWait) |
| 4 | LockWait | 1 | 0 | running | lock is detected (to Locked), the monitor trips (band step, stays), the monitor trips at the end code or 1500 cycles (10 µs) without lock have passed since the loop closed (to Fail) |
| 5 | Locked | 1 | 0 | running | lock is lost (to LockWait), the monitor trips (band step, to LockWait), or it trips at the end code (to Fail) |
| 6 | Fail | 1 | 0 | running | only enable falling (to Idle) |

Enable falling sends every state to Idle. The bias wait covers the worst measured VCO start-up of 2.86 µs (slow, -40 °C). The loop closes when `pre` falls and the MMD is released in the same reference cycle, and cal_done is set from then until the next start. In Locked, `locked` is high. In Fail, `cal_fail` is high and the loop stays closed with the analog part enabled, so the failing state can be inspected.

A cold start at N = 25.9 takes 525 + 150 cycles to the search, about 1760 cycles of search and then the loop's own settling, so the loop closes about 16.2 µs after enable and `locked` follows the settling by 64 cycles (0.43 µs).

The lock wait's time-out counts the reference cycles spent without lock since the loop closed. A loss of lock sends Locked back to LockWait with the count where it stood, so a loop whose lock keeps coming and going still ends in Fail. A pump that gives no current is an example: vtune stays at the search voltage, the band's frequency error (up to half a band step) walks the phase through the lock window, and each pass inside it may last long enough to declare lock. Only a band step from Locked starts the count again, because the new band must settle from the step.

With the override set, the search is skipped. The band comes from BAND, the monitor never steps it, and a lock time-out still ends in Fail.

## Band search

The search runs with vtune precharged to vpre (0.6 V) and the MMD held at 16, so the fast counter sees ftap, the VCO frequency over 4. A count over 256 reference cycles is then 128 N when the VCO runs at exactly the target. Each decision goes as follows:

1. The trial code is put on `band`, and we wait 32 cycles. The bank's off switches are pulled up through 90 kΩ, about 20 ns with their capacitance, so 213 ns leaves about ten time constants for the tank to settle.
2. `count_q` is read (the gate has been closed for at least 37 cycles) and `count_en` is raised for exactly 256 cycles.
3. After `count_en` falls we wait 4 more cycles, so that a carry rising as the gate closes is still counted through its synchroniser, and read `count_q` again.
4. The count is 64 × (rising edges of `count_carry`) + `count_q` (end) − `count_q` (start). The trial is too slow when count × 2^25 < RATIO × 256, which compares with 128 N exactly, with no rounding of N.

| Step | Cycles | Time |
|---|---|---|
| Settling wait | 32 | 0.213 µs |
| Gate open | 256 | 1.707 µs |
| Carry drain | 4 | 0.027 µs |
| Decision | 1 | 0.007 µs |
| One decision | 293 | 1.953 µs |
| Six decisions, from start to loop close | about 1760 | 11.7 µs |
| With code 0 counted as well | about 2053 | 13.7 µs |

The trials go from the top bit down. A trial sets the next bit on top of the bits kept so far, and the bit is kept when the trial is too slow. The last code found too slow (c) and the last code found too fast are always neighbours (c + 1), so their stored counts decide the nearest band without a further count. The upper code is taken when the target lies above the midpoint of the two counts, that is when count(c) + count(c + 1) < 256 N.

For example, at N = 25.9 the target is 3315.2. If code 22 counts 3296 and code 23 counts 3316, the sum 6612 is below 6630.4, so code 23 is taken, whose count is 0.8 away against 19.2 for code 22. One count is 0.03% of frequency, against a bank step of about 0.2%.

Two cases lie at the ends of the bank. When every trial is too fast, code 0 has never been counted, so one more decision counts it and the nearer of codes 0 and 1 is taken. When every trial is too slow, the search ends at code 63. In both cases the loop is closed as usual. Only the lock wait or the monitor can then report a failure, because the target may still be reachable away from 0.6 V (at the slow corner, code 63 reaches 7.991 GHz at the top of the tuning range but only 7.970 GHz at 0.6 V).

COUNT holds the count of the last decision, which is not always the count of the chosen code.

## Lock detection

The lock window is a leaf cell beside the detector (`lock_window`, described in the block document), not a part of the logic. Each detector output runs through a chain of seven kit delay cells into the clock of a flip-flop whose D is the output itself, so the flop holds whether its last pulse was still high at the end of the chain. In lock both pulses last the detector's reset delay, and the leading one lasts longer by the phase difference, so a flag is set when the two differ by more than the window, 1.33 to 1.35 ns at fast, 1.80 to 1.84 ns at typical and 2.59 to 2.64 ns at slow (schematic, `runs/tb_lock_window/CORNER`). A pulse that never ends, as with a divider that has stopped, sets its flag too. `pre` clears both flags with the detector.

The flags are timed by the pulses alone, so neither the reference clock's insertion delay nor its duty cycle moves the window. The logic brings `up_wide` and `dn_wide` through a two-stage synchroniser, and a reference cycle is inside the window when both are low. In lock the up pulse is the longer by 0.2 to 1.2 ns, depending on the corner and the modulator's pattern.

| Rule | Value |
|---|---|
| Lock declared | after 64 reference cycles in a row inside the window |
| Lock lost | after 4 reference cycles in a row outside the window |
| Latency | three cycles from the flag to `locked` (two synchroniser stages, sequencer) |

A flag changes 2 to 4 ns after its pulse starts, so the cycle in which the synchroniser takes it may be one earlier or later than the pulse's own. The detector is cleared outside LockWait and Locked and on every band step, so a new band must earn its own 64 cycles.

## Monitor and band steps

`mon_hi` and `mon_lo` pass a two-stage synchroniser and are then filtered. A trip is 256 reference cycles in a row (1.7 µs) with the same flag set, which is longer than the loop's overshoot after closing or after a step. The filter runs in LockWait and Locked and starts again after each step.

| Trip | Band below 63 or above 0 | Band at the end code |
|---|---|---|
| `mon_hi` (vtune above 0.85 V) | band + 1, relock | Fail |
| `mon_lo` (vtune below 0.35 V) | band − 1, relock | Fail |

A step from Locked drops `locked`, restarts the 10 µs lock wait and sets band_stepped. The loop is not precharged again, because the pump keeps running and the precharge switch cannot absorb its pulses. It pulls vtune to the new band's lock point by itself, about 0.25 V from the threshold toward the middle of the window. A step taken in LockWait leaves the lock wait's time-out running, so a band that keeps moving without lock still ends in Fail.

## Modulator

The MASH 1-1-1 is described in its source. Here it is held in reset while the MMD is held. The sequencer's hold asserts the modulator's reset at once and releases it two `fdiv` edges after the hold falls, so `p` is 0 (modulus 16) while held and the modulator starts from its reset state. `p` comes straight from the modulator's output flip-flops. The MMD reads p3 on the next a2 edge, so `p` must settle at the MMD's inputs within 0.68 ns of the MMD's own `fdiv` output at the slow corner. At the macro's `p` pins, against its `fdiv` pin, the budget is shorter by the delays of `xfdiv_buffer` and of the `p` pins' kit buffers, and 0.68 ns there fails. The flow constrains these four outputs against its `fdiv` port, so its budget must leave out those delays.

## Clock-domain crossings

| Signal | From | To | Handling |
|---|---|---|---|
| CTRL enable | pclk | ref_clk | two-stage synchroniser |
| Shadow RATIO, BAND, override | pclk | ref_clk | quasi-static, change only on the write that raises enable and are read two or more cycles after the synchronised enable |
| Ratio into the modulator | ref_clk | fdiv | quasi-static, taken at the start while the modulator is held in reset |
| Hold of the modulator | ref_clk | fdiv | reset synchroniser, asserted at once and released on `fdiv` |
| Status word | ref_clk | pclk | toggle handshake, holding register static whenever it is copied |
| `count_carry` | ftap | ref_clk | two-stage synchroniser and edge detector (carry period 29 ns or more, over four reference cycles) |
| `count_q` | ftap | ref_clk | quasi-static, read only after the gate has been closed for 4 cycles or more |
| `mon_hi`, `mon_lo` | analog | ref_clk | two-stage synchroniser |
| `up_wide`, `dn_wide` | lock window | ref_clk | two-stage synchroniser |

For the flow this means false paths from the shadow registers and from the modulator's ratio, from `count_q`, and into the first stage of every synchroniser, and a maximum delay of one pclk period from the status holding register. No flip-flop uses the falling edge of `ref_clk`.

## Tests

| Command | What it checks |
|---|---|
| `tests/rtl/synth_check.sh` | Yosys (`read_slang`, `synth`) with `check -assert`, no latch and no process left |
| `tests/rtl/run_logic.sh` | Icarus testbench around a behavioural VCO, fast counter, MMD, lock window and monitor: register range and flags, cold start timing, nearest band both ways, both bank ends, failure by monitor and by time-out, the time-out through a lock that comes and goes, band steps up and down (also before lock), loss of lock, restart during a search, override |
| `tests/rtl/run_reset.sh` | Icarus reset test, prints `reset_unknowns = N`, the number of output bits that were ever unknown after reset |
| `tests/rtl/run_mash111.sh` | the modulator against a reference model |
| `make mash-test` | the Verilated modulator's spectrum against (1 − z^-1)^3 shaped noise |

`make logic-test` runs the first three and requires `reset_unknowns = 0`, and `make test` runs them all.

The spectrum test takes 2^21 moduli after reset and compares the spectrum of modulus − N with that of uniform noise of variance 1/12 shaped by (1 − z^-1)^3, in bands of a sixth of a decade from 0.001 to 0.5 of the clock. The output's power rises as f^6, about 150 dB over that span, more than any window's sidelobes can keep apart. We therefore pass the sequence through three leaky integrators (pole 0.95) before a Welch estimate (four-term Blackman-Harris window, 65536-point segments, half overlap) and divide the integrators' response out again. Every band must be within 1.0 dB of the expected power.

| N | Word | Worst band |
|---|---|---|
| 25.9 | 0x19E66666 | −0.28 dB |
| 25.8 | 0x19CCCCCD | +0.12 dB |
| 25.9999 (fraction 0.9999) | 0x19FFF972 | +0.38 dB |
| 26.0001 (fraction 0.0001) | 0x1A00068E | +0.38 dB |
| 25.334 (lowest word) | 0x19558107 | −0.20 dB |
| 26.6 (highest word) | 0x1A999999 | −0.14 dB |

A fraction with a short period, such as 0.5, gives a few tones instead of noise and is not compared. The same comparison refuses a first-order modulator's output, the real output with every eighth sample replaced by the one before it, white noise and twice the expected power, and the test checks that it does.
