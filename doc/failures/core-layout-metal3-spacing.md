# core layout: metal3 trunk beside its own capacitor stub

## 1. Failure

The first drawn core had 135 errors in Magic's full rules (`python3 layout/core_layout.py --drc`). After two drawing slips were mended (capacitor stubs drawn away from their track, and metal4 covering only half of each via3), metal3 spacing errors (met3.2) remained near the top capacitors. Each was a trunk 0.05 um from the bottom-plate stub of a capacitor on the same net.

## 2. Cause

The column search for a trunk skipped every shape of the trunk's own net. Two pieces of one net that touch only through a metal2 track are still two metal3 shapes, and the spacing rule holds between them.

## 3. Fix

A trunk now either lands exactly on a stub of its own net, so that the two merge, or keeps the full metal3 spacing from it. The same run then reports no error, and `signoff run` passes drc with the kit's KLayout deck and Magic's full rules.
