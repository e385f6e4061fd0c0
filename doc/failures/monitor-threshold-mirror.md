# vtune monitor thresholds moved with the mirrors

## What was seen

The first monitor took 10 uA sourced into an NMOS diode, copied it once more into a PMOS diode (8 um by 2 um) and from there into the two threshold strings. With the current from a V/R stand-in, the upper comparator tripped at 0.866 V at typical, 0.838 V at slow and 0.899 V at fast on a slow vtune ramp, against 0.858 V designed. Fast was outside 0.83 to 0.87 V. The resistors were not the cause: the 418 um and 325 um rppd strings moved by the same 1.259 between bcs and wcs.

## Cause

The copy into the upper string sits at 0.86 V, so its PMOS has only 0.28 to 0.36 V across it, while the diode it copies has 0.55 V. The NMOS copy had the same kind of mismatch in the other direction. The string current came out 4.3% above the input at fast and 1.7% below it at slow. Making the devices 8 um long at the same widths pushed them into strong inversion, and the string sources fell into triode (0.67 V at slow).

The bench's first stand-in was a 2 um by 2 um NMOS mirror like the bias generator's own sink units. At the monitor's pin voltage it sank 2 to 7% more than V/R, which moved the thresholds by as much again.

## Fix

The bias generator now sinks the current from a PMOS master, 32 um by 4 um. A 20 kohm rppd between its drain and its gate holds the drain about 0.2 V above the gate, close to the drain voltage of the copy into the upper string, and the copy into the lower string has 50 kohm in series for the same reason. The string currents are now within 0.3 to 1.8% of the input, and the upper comparator trips at 0.851 to 0.863 V over the corners and the four crossings at 0.847 to 0.864 V. A second 20 kohm between the gate and the `ibias` pin brings the pin down to 0.43 to 0.58 V, nearer the gate voltage of the generator's NMOS diode. The bench takes the current from a V/R current source through the bias line's resistance. The generator's output for the monitor must be about as accurate, which a plain 2 um by 2 um sink unit is not: at the new pin voltage it still sinks 1.3% too little at slow and 3.1% too much at fast.
