# cmfb: error pair without headroom at 1.62 V and -40 C

## 1. Failure

At ss_cold (ss, 1.62 V, -40 C) the chop common-mode loop lost control and the core's operating point settled with both outputs at VSS. After a first repair, tt settled with both outputs at VDD. Both came from .op runs of the stability testbench (schematic).

## 2. Cause

The chop loop compares the output common mode with VREF_CHOP, 0.81 V at 1.62 V. A standard-threshold NMOS pair with its degeneration in series with a shared tail left the tail device in triode at ss_cold. With tails of 10 uA each, the degenerated pair could not steer the reference device below 5 uA, so the loop had no authority left with the outputs at a rail and a second DC state existed.

## 3. Fix

The pair is nfet_01v8_lvt. Each side has its own 5 uA tail and the degeneration resistor (40 kOhm) joins the two sources, so it carries no bias current and costs no headroom, and a 0.2 V input step steers the whole tail current.
