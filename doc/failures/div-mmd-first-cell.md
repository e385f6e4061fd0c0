# First MMD cell: clocking and swallow

## Clocking

The first version of the CML 2/3 cell used tail-less latches like the divide-by-2, with the clock ac-coupled from the divider output. On the hand-run MMD level bench at typical the A latch never toggled. The divider output gave only about 0.12 V per side at the clock gates after the coupling caps, and at that drive the 3 um clock devices did not switch. The cell now uses tailed latches with the clock dc-coupled from the divider output, 6 um clock pairs, 6 um data pairs and 8 um cross pairs.

The ss transistors with bcs passives at 125 C then showed the A latch toggling at only 75 mV on tb_mmd. The tail mirror sat at 0.2 V, in triode, with 2 um units. The unit is now 4 um wide, every latch takes 0.6 mA and the loads are 1.15 kohm.

## Swallow

The swallow needs d = not a or (m and p) in the A master. Three forms failed on tb_mmd:

| Form | Failure |
|---|---|
| 16 um device on m, in parallel with the data pair | CML low of m (0.78 V) leaked, 7 and 9 miscounts at slow and fast, and 6 ps of pattern-dependent fdiv delay at slow |
| 12 um device on m that steals the tail from the track clock device | took only half the tail, no swallow at any corner |
| or against the mid level of outp and outn, m slave with 1.6 kohm loads | m too slow at ss with bcs passives, 7 miscounts |

The cell now takes the or of not a and m against the mid level of outp and outn, made by two rhigh resistors, and the m latches have the same 1.15 kohm loads as the others. The override on modin in the M master went from 16 um to 10 um, because its drain load made the M master too slow at the same crossing. With these changes tb_mmd counts every interval correctly at the three corners and at the four crossing corners, and the fdiv edge moves by at most 0.004 input periods with the modulus.

## Bench

At the slow corner with -40 C the MMD bench stopped in the operating point, because the symmetric first cell drives the converter and the TSPC loops to mid-rail. A nodeset on the first cell output fixes it.
