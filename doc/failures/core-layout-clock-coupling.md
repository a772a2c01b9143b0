# core layout: phase lines coupled more into one side of each pair

## 1. Failure

The offset bench without mismatch read -10.57 uV at tt and -8.31 uV at ss_cold on the extracted core (`signoff sim signoff/bantam.toml offset --corner tt --samples 0`, and at ss_cold, commit 6c368ef, other blocks schematic). A symmetric netlist should read close to zero, and the output record showed a steady offset from the first window on, with a spike at every update of the low-pass.

## 2. Cause

The extracted capacitance of each phase line to the two nets of each differential pair was compared line by line. It differed by up to 3.4 fF (E1B to N1A and N1B), 2.3 fF (E2 to GPA and GPB), 1.7 fF (RST to N1A and N1B) and 0.76 fF (AZB to INA and INB). The router had placed one metal3 trunk per net at the column nearest the median of its pins and packed the metal2 tracks from the left edge. A trunk of a phase line therefore ran beside the trunk of one side's net only, and the two nets of a pair sat on tracks at different distances from the lines around them.

Copies of the extracted netlist in which the capacitance between the phase lines and one group of pairs was replaced by the mean of both sides located the offset. With every wiring capacitance mirrored, the bench read 0.009 uV at tt and 0.013 uV at ss_cold. Balancing only the lines' coupling to VGP/VGN, CFP/CFN and INA/INB moved the tt offset by 14.0 uV, and to HP/HN by -3.2 uV. Balancing N1A/N1B, the outputs and the second stages, or every capacitance that touches no phase line, changed it by less than 0.1 uV.

## 3. Fix

layout/core_layout.py now draws side B as the mirror image of side A. Side B's devices and capacitors are flipped, and so is the right half of the input pair's A B B A row. A net and its mirror net get mirrored trunks and mirrored track segments. A net shared by both sides gets a trunk either side of the axis and a segment symmetric about it. Where both nets of a pair cross the axis in one channel, they change tracks there (one on metal3, the other on metal2), so each net runs half its length on either track. Only the input pair's own nets cross the A B B A row on metal3, and only shared nets cross the bias row's centre, whose single devices have no mirror.

After the change, at commit 3a90ae6, the largest difference is 6.87 aF (AZ to VGP and VGN), against 3384 aF before (layout/coupling.py on `signoff extract signoff/core.toml core`). The same offset bench without mismatch reads -0.033 uV at tt and -0.041 uV at ss_cold, and the output record is flat from the first window on. The core grows from 169.9 to 178.4 um in height. signoff/core.toml holds the difference to 10 aF in the row core_coupling, which on a line swinging 1.98 V is 1 uV at the input across the 20 pF input capacitor, and the planted fault tests/faults/shared_trunk_one_side.patch (1793 aF) shows that the row catches a shared line routed on one side only.
