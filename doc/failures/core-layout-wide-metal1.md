# core layout: gate stubs of long devices as wide metal1

## 1. Failure

After the first-stage loads and their bias diode were lengthened to l = 4 um, the drawn core had four metal1 spacing errors (KLayout m1.3ab, Magic met1.3b) at the 4/4 bias diode XMB2 (`signoff run signoff/core.toml --only drc,lvs`).

## 2. Cause

Each gate rose to its metal2 track on a metal1 stub as wide as the gate contact. For a 4 um gate the stub was 3.96 um wide and 3.46 um tall, which makes it wide metal1 that must keep 0.28 um from other metal1. The drain and source strips of the same device were 0.16 um away.

## 3. Fix

A gate stub is at most 1 um wide (GATE_STUB in layout/core_layout.py), centred on the gate. DRC then passes with both decks.
