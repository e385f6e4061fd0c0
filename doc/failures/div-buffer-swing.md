# Output buffer short of 300 mV

## What was seen

A single differential pair with a 4 mA mirrored tail and 108 ohm loads, dc-coupled to the divide-by-2, gave 262 mV at typical and 207 mV at slow on the out_buffer bench (tb_out_buffer). The tail node sat at 0.2 V, so the tail was in triode, and the pair did not switch fully with the 0.3 V single-ended swing that the divider delivers.

Every later step missed at the slow corner first. The record of the attempts, all at 3.99 GHz into 200 fF:

| Attempt | Slow corner swing |
|---|---|
| single stage, 40 um pair, gates ac-coupled at 0.92 vdd | 175 mV |
| pre-amplifier 1 mA and 840 ohm, ac-coupled 3 mA driver, 30 fF on the divider | 307 mV |
| the same with the first MMD cell on the divider instead of 30 fF | 267 mV |
| three stages of 0.5, 1 and 2.5 mA | 268 mV |
| pre-amplifier 1.1 mA, driver 3.2 mA with 200 ohm loads | 301 mV |
| the same with the bias following V/R on rppd, 90 uA at slow | 256 mV |
| divide-by-2 diode 0.9 um and master clock devices 6 um, pre-amplifier 1.4 mA and 690 ohm, driver 2.9 mA with 225 ohm loads | 312 mV |

## Cause

Three things add up at the slow corner. The divider output carries both the buffer and the first MMD cell, so it swings only about 0.26 V single-ended. The pre-amplifier is limited by the driver gates behind the coupling caps. With the bias current set by V/R on rppd, as the bias generator makes it, the currents drop by 10% at the slow corner while the loads rise by 10%.

## Fix

The buffer is a 1.4 mA pre-amplifier dc-coupled to the divider, followed by a 2.9 mA driver whose gates are ac-coupled and biased at 0.92 vdd so that its tail keeps its headroom. The divide-by-2 gives the slave latch a third more clock width than the master and takes about 3.0 mA at typical. Now the buffer gives 459 mV at typical, 312 mV at slow and 523 mV at fast at 3.99 GHz, and at least 338 mV at the four crossing corners. Every block bench now takes its bias from an rppd stand-in for the bias generator.
