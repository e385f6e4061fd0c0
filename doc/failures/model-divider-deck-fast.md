# Model bench divider deck at fast

## What was seen

At fast the model bench's divider deck (the analog top level on transistors with the MMD held at 26, band code 31, filter nodes started at 0.6 V) stops before its first step. With KLU the operating point was not found. With the default solver source stepping finds it, but the transient then stops at its start with "too many iterations without convergence". The deck wrote no data, so the bench writes no parameter file at fast and every model row is unmeasured there. At typical and slow the same deck runs.

## Cause

Not found yet. The `loop` bench's probe, which is the same top level with the band and vtune of its band search and the modulator acting, does run at fast with the default solver.

## What is left

The model rows at fast stay on the pending list until the deck runs there.
