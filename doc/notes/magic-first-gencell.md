# Magic's first generated device is empty

In a batch session (`magic -dnull -noconsole`), the first `magic::gencell` call wrote an empty cell,
whichever device it asked for. Magic printed "Box tool must be present" and "Cell identifier not
changed", and the GDS held only the empty wrapper. Every later call in the same session drew its
device.

## Cause

Not found. The messages point at the box tool, which a session without a layout window may lack
until the first call has run.

## Fix

`layout/sisbar_opamp.py` asks for a throwaway 1/1 nfet first, in a cell that it never writes. It then
checks that each written cell holds exactly one generated device with four met1 strips, and stops
with an error otherwise.
