.. ---------------------------------------------------------------------------
.. design_review.rst   failing cases found in the plan and their cover
.. ---------------------------------------------------------------------------

=========================
bantam-chop design review
=========================

1. Result
=========

The plan was reviewed before design work began, by working concrete cases
through it at the worst corner with real loads. Each case below was shown to
fail in the plan as first written. The design now carries the fix, and the
last column names the run that covers it. Project rows are rows of
signoff/bantam.toml that are not in the locked limits. A project row that
misses is listed in signoff/pending with its figure.

The first review gave the cases below.

+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| #   | Failing case                               | Severity | Fix                                    | Covered by                              |
+=====+============================================+==========+========================================+=========================================+
| R1  | Baseband network floated for a whole       | blocks   | Network and op-amp inputs reset at the | chain, project row gain_drift (gain at  |
|     | autozero period, and CHP1 carrying the     | gain     | start of every half-period             | two times 180 us apart within 0.01%)    |
|     | op-amp input capacitance between VGP and   |          |                                        |                                         |
|     | VGN decayed the DC signal (gain 12.4)      |          |                                        |                                         |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| R2  | Chopper charge mismatch accumulated on the | blocks   | Same reset. CHP1 and CHP2 change state | offset, project row offset_drift (below |
|     | floating network, tens of mV per period    | offset   | in the guard cycle before the reset    | 1 uV/ms)                                |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| R3  | kT/C of each chopper edge random-walked on | blocks   | Same reset, so the reset kT/C of 22 pF | noise prints vn_ktc_nv and vn_fold_nv   |
|     | the floating network (DR near 50 dB)       | noise    | a side is white                        | beside vn_nv                            |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| R4  | Off output buffers with grounded gates had | blocks   | Off buffer: PMOS gate to VDD, NMOS     | idd row, chain                          |
|     | their PMOS fully on (mA of current)        | function | gate to VSS, both cut from the second  |                                         |
|     |                                            |          | stages                                 |                                         |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| R5  | Outer Miller capacitor on a fixed output   | blocks   | Outer Miller capacitors switched with  | stability, pm_chop (lower of PH1 and    |
|     | became negative capacitance in the other   | stability| the buffers at their first-stage end   | PH2) and pm_az                          |
|     | chop state, and the window had none        |          |                                        |                                         |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| R6  | Standard pfet_01v8 input pair left the     | blocks   | pfet_01v8_lvt input and nulling pairs, | stability prints tail_vsd_v, project    |
|     | tail 60 mV at ss, -40 C                    | ss_cold  | LVT input transmission gates           | row tail_headroom (0.2 V at ss_cold)    |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| R7  | Noise estimate ignored the folding of the  | blocks   | Estimate carries the factor 2 NBW / fs | noise prints vn_fold_nv                 |
|     | wideband op-amp noise at 400 kHz           | noise    |                                        |                                         |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| R8  | Output devices at gm/ID of 10 compressed   | erodes   | Output devices of both op-amps at      | function at ss_cold                     |
|     | the loop gain at full scale at 1.62 V      | function | gm/ID of 18 or more at -40 C           |                                         |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| R9  | Common-mode step or overload left the      | blocks   | Reset at every half-period, recovery   | recovery, project rows recovery_cm and  |
|     | amplifier wrong until the next reset       | function | in one half-period                     | recovery_overload at ss_cold            |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| R10 | Resistive CM sense leaked the held charge  | blocks   | Reset at every half-period, CM loops   | window, project row window_gain at      |
|     | while the buffers were off                 | ff_hot   | hold their outputs                     | ff_hot                                  |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| R11 | psrr transient is the critical path of CI  | erodes   | Kept, every bench log records its time | CI log                                  |
|     |                                            | CI time  | points and CPU time                    |                                         |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+

A second review of the plan and the specification gave the cases below. They
were found by reading, not by simulation. S1 changed the sequencer. S2 and S3
named gaps in the verification, and the rows added for them pass on the
schematic (az_hold and psrr runs of 2026-12-24, signoff sim, 2 samples each).

+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| #   | Failing case                               | Severity | Fix                                    | Covered by                              |
+=====+============================================+==========+========================================+=========================================+
| S1  | Reset release and buffer turn-on on one    | erodes   | Buffers off in cycle 3, on in cycle 4, | sequencer bench checks the cycles of    |
|     | clock edge, so skew could freeze a wrong   | offset,  | Cin back on INP in cycle 5             | RST, E1 and INS                         |
|     | charge on Cf                               | gain     |                                        |                                         |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| S2  | A failed or drifted autozero passes every  | blocks   | None needed. With the hold capacitors  | az_hold bench, project row              |
|     | row, because chopping hides it at zero     | ss_cold  | moved by -151 mV common mode and 15 mV | az_hold_fs_gain at ss, 1.62 V, 125 C    |
|     | input and full-scale runs have no offset   |          | differential, full-scale gain is 19.87 | with 2 mismatch samples                 |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
| S3  | psrr without mismatch reads high for any   | blocks   | None needed. Chopping moves the        | project row psrr_mismatch, 2 samples at |
|     | symmetric netlist                          | psrr     | mismatch-coupled tone out of the band, | tt                                      |
|     |                                            |          | 99.8 dB worst against 117.8 nominal    |                                         |
+-----+--------------------------------------------+----------+----------------------------------------+-----------------------------------------+
