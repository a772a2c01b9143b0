# core: common-mode loop margin lost to long load gates

## 1. Failure

With the first-stage common-mode loads lengthened to 8/4 for noise, the common-mode loops had 38 degrees of phase margin at tt and 37 degrees at ss_cold, against 59 before (stability bench, schematic).

## 2. Cause

The cmfb diode drives CMG, which carries the gates of both common-mode loads through the selector. An 8/4 load has four times the gate area of a 4/2 load, and with a 2/4 diode the CMG pole fell from about 50 MHz to under 10 MHz, close to the loop's crossover near 2 MHz. A first repair that kept the 4/2 loads and moved the rest of the current to fixed loads mirrored from a 2/4 diode found an operating point with both outputs at VDD at ss_cold. The narrow 2 um diode has a higher threshold than the 10 um loads, so they sank 19% more than their ratio and left the common-mode loop no room.

## 3. Fix

The common-mode loads are 4/2, twice the cmfb diode, as before. The fixed loads are 10/4 at 25 uA, mirrored from a 4/4 diode fed with 10 uA, so diode and loads have the same width class. The common-mode margin is 67 degrees at tt, 67 at ss_cold and 66 at ff_hot (stability bench, schematic, and 66.4 at tt on the extracted core).
