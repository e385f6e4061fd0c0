# The pump fault on the model bench

`tests/faults/pump_up_fingers.patch` draws the pump's up source with 80 fingers instead of 96. It is caught on the pump's DC bench (`tb_pump`, up against down current). This run shows what it does to the model's rows.

Made on a clone of commit c20aa93 with the patch applied (`git apply tests/faults/pump_up_fingers.patch`), by `signoff sim signoff/sawquell.toml model --corner typical` with the processor time of each ngspice run logged. `figures.txt` holds its figures and `signoff.txt` the tail of its output. `compare.md` lists every figure that moved by more than 0.1 % against the design's record in `runs/model/typical` (commit a0f0087); `compare.py` here writes it (`runs/faults/pump_up_fingers/compare.py runs/model/typical/figures.txt figures.txt`). Between those two commits the model bench differs only in the divider deck's initial conditions, which moved the divider delay from 162.0 to 161.4 ps.

The fault takes 10.6 % of the up current at 0.6 V and 7 to 8 % of the delivered charge gain. Through the model the bandwidth falls by 6.7 % at its lowest (1.244 to 1.161 MHz) and 7.4 % at its highest (1.822 to 1.688 MHz), the phase margin rises by 1.1 degrees, the modulator's jitter share falls by 8.4 %, and the cold start grows by 0.1 µs. No row fails: `loop_bw_low` still has 16 % to spare at typical, so the fault is caught by its short bench, not by the model's rows.
