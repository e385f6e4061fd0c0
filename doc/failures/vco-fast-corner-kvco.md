# K_VCO below 60 MHz/V at the fast corner

## What was seen

With the bank first trimmed for 7.27 to 8.36 GHz at typical, the corner runs on codes 0, 15, 16, 31, 32, 47, 48 and 63 gave K_VCO down to 59.3 MHz/V at code 48 at fast, and the highest frequency at fast was 8.17 GHz while slow reached 8.51 GHz.

## Cause

The MOS capacitance of the core and the varactors falls at slow and rises at fast by more than the MIM capacitors move the other way. The fast corner is therefore the low-frequency corner, not the high one that the MIM alone would suggest. For a given varactor swing K_VCO scales with f^3, so the corner with the lowest frequencies also has the lowest gain.

## Fix

The fixed capacitor of the bank went from 6 um to 4.65 um a side, which raises every band by 1.25% and every gain by about 4%. The full sweeps then gave 61.0 to 68.1 MHz/V at fast and 70.8 to 83.1 MHz/V at slow. In transients settled for 16 ns the lowest frequency at slow is 7.369 GHz, 3.0% below 7.60 GHz, and the highest at fast is 8.271 GHz, 3.6% above 7.98 GHz.
