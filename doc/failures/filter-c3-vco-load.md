# Third filter pole lower than designed: the VCO loads vtune with more than 60 fF

## What was seen

The model bench measures the filter by small signal at 200 kHz, with the pump node held and the VCO's tuning input on vtune (`filter.sp`). At typical, the capacitance at vtune is 213 fF with the VCO left out and 377 fF with the VCO at code 0, so the VCO adds 164 fF. At codes 16, 32 and 48 it adds 134, 106 and 100 fF. The filter was drawn for a total C3 of 262 fF, of which 60 fF was allowed for the VCO (`cvco` of `loop_filter`). With R3 at 34.5 kOhm the third pole sits at 12.2 MHz in the lowest quarter of the bank instead of 17.6 MHz, 8.7 times the 1.4 MHz bandwidth instead of 12.

## Cause

The tuning input of each selected varactor block is its switch pair plus the channel side of six varactors, whose gates face the tank through the bias capacitors, and their junctions to the substrate. Block 3 (ng=4, 4.6 um), which follows vtune in every band, gives about 100 fF together with the off switches of the other blocks, and the blocks that the lower quarters add give 6 to 30 fF each. The 60 fF allowance counted the varactor capacitance in series with its bias capacitor only.

The figure is taken with the tank at rest at its operating point. With the tank swinging, the varactors move over their C-V curve and the mean differs. That is not measured.

## Fix and what is left

The model takes C3 from this measurement, the largest value over the four band quarters, so its margin rows judge the filter as it is loaded. The filter is not changed here. If the margin rows fail on it, the MIM part of C3 can shrink by the VCO's excess (the `cvco` parameter of the `loop_filter` instance set to the measured load), which holds R3 C3 at 12 times the bandwidth in the lowest quarter and gives a little more in the upper quarters.
