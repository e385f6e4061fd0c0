# Second co-simulation instance in one ngspice process

The behavioural loop runs the modulator in Icarus and the behavioural MMD in a
separate `d_cosim` instance. Two attempts failed before the working arrangement.

A second Icarus instance cannot run: ngspice printed "This VVP simulation has already
run and can not be reused" and no output edge came out of either instance. The Icarus library keeps one
simulation per process.

An Icarus instance together with a Verilator instance crashed ngspice (exit 139, a
segmentation fault) right after "Duplicate value 1 in cm_irreversible()". Both
instances passed the default `irreversible=1`.

## Fix

The MMD model is built with Verilator (`build_cosim.sh`) and its model sets
`irreversible=2`. The modulator keeps the default. With `irreversible=0` the Verilator
instance produced no output, so a distinct non-zero value is needed. Any further
co-simulated logic must go into the same Icarus top as the modulator or into another
Verilator library with its own `irreversible` value.
