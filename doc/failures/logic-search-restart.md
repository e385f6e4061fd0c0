# Band search left running when enable drops during the search

## What was seen

In the first version of `sawquell_logic`, clearing enable during the band search sent the sequencer to Idle but left `sawquell_band_search` counting. A search lasts up to about 2050 reference cycles, while a new start reaches the search again after 675 cycles of bias and precharge. A restart within about 1400 cycles therefore sent its start pulse to a search that was still busy, the pulse was lost, and the sequencer waited in Search with no time-out. This was found by reading the two state machines together, before any run showed it.

## Cause

The search had a start input but nothing that stopped it, and the sequencer's Search state relies on the search's done pulse alone.

## Fix

The sequencer drives an abort input of the search whenever it is not in Search, which returns the search to idle with the gate closed. The logic testbench now drops enable after the second count of a search, raises it again 20 cycles later, and checks for a whole new search of six counts and lock.
