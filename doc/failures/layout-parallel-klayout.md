# Parallel layout builds raced on the kit's temporary file

## What was seen

A clean-clone CI of the drawn blocks stopped after 11 s in `make -j all`: the KLayout run of `varactor_small0` failed at start-up with `FileNotFoundError: /tmp/bondpad_code_pre.py`, raised in the kit's PCell library, and then failed on a PCell that had not been registered. An earlier clean-clone CI of the same Makefile had passed.

## Cause

At start-up the kit's PCell library (its `__init__.py`) preprocesses some PCell modules into a file of a fixed name in the temporary folder (`tempfile.gettempdir()`), imports it and deletes it. The five layout scripts run at once under `make -j`, and all five use the same file: one run deleted it while another was importing it. Whether it fails depends on timing, so one CI passed and the next did not.

## Fix

The Makefile gives each KLayout run a temporary folder of its own (`TMPDIR=build/tmp/CELL`). Five clean `make -j8 layout` builds in a row then passed.
