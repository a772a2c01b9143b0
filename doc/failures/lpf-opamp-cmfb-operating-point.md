# lpf-opamp: switched-capacitor CMFB has no operating point

## 1. Failure

The sense node CMS of the switched-capacitor common-mode loop is connected only to capacitors, switch junctions and a gate. The operating point in ngspice then left CMS at the level set by junction leakage (0.05 V to 0.39 V depending on the corner, schematic, plain ngspice .op), with the outputs at a rail. A transient started from that point needs about 40 us before the refresh capacitors bring the output common mode to VCM.

## 2. Cause

The refresh capacitors set the DC level of CMS by charge transfer over many clock periods, which an operating point cannot represent.

## 3. Fix

A long NMOS with its gate and source on VBN (XMLK) is placed between CMS and VBN, so that the node has a defined conductance. It leaks far less than the refresh capacitors transfer and does not change the loop. The stability testbench sets CMS through a 1e12 H inductor from an ideal common-mode loop, which is open from 10 Hz up.

## 4. Open

XMLK does not pull CMS up to VBN against the other leakage, so the operating point of lpf_opamp at unity gain still has both outputs at VDD and CMS 0.24 V to 0.38 V below VBN (tt, ss_cold and ff_hot, plain ngspice .op, schematic). A transient from that point needs about 30 us to bring the output common mode within 10 mV of VDD/2 and 40 us to come within 2 mV (tt, scratch transient). The top-level testbenches must allow for that before they read the low-pass output.
