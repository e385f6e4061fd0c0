# Fast counter bench: gate edges on top of ftap edges

## What was seen

The first counter bench ran ftap at 2.2 GHz against the 150 MHz reference. At slow, two gates of three had an en edge within 100 ps of an ftap edge at each end, so the bench could only hold their counts to a range of three (28 to 30 edges). An earlier hand run had read the count before any clock edge and found it off by two.

## Cause

The gate's latch samples en at the ftap edge, give or take its own delays, so an edge that close may be counted or not. At a ratio of 14.67 the en edges meet ftap at three different phases, and at least one of them is always that close. The earlier error came from reading the state straight after the operating point, where the keeper and the ripple flops had started near their balanced points.

## Fix

The bench runs ftap at 2.25 GHz, exactly 15 times the reference, so every en edge meets ftap at the same phase, and a -120 degree phase puts it 166 to 319 ps after an ftap edge, so at least 125 ps before the next (the period is 444 ps), over the corners and crossings. Every gate's count is then exact. The first gate opening only sets a known state and is not judged.
