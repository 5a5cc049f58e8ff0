# Magic's device generator in batch mode

The first mirror layout script had Magic generate each MOS into a wrapper cell, save the wrapper and
write its GDS. The first run worked. Every later run wrote empty GDS files, and the layout script
stopped on "Stream has unknown format".

## Cause

Without a display, `magic::gencell` needs a box (`box 0 0 0 0`) before it places the device. The
generated device cell lives only in memory, and `save` wrote the wrapper's `.mag` without it. On the
next run `load` read that stale wrapper, could not read its child, and `gds write` gave up.

## Fix

The layout script writes the GDS straight from memory, saves no `.mag`, deletes the old GDS files
before Magic runs, and stops if any device file is missing afterwards.
