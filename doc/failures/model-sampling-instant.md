# model: the switched op-amp stage read at the start of LA

## 1. Failure

The model's gain matched the transistors' within 0.0013 dB at tt in CI (run D), but its record against the transistors' record of the same bench (model_gain at tt, the chain testbench's first 110 us) differed by up to 210 mV of output in the two half-periods after the -30 mV step, while the levels before and after the step agreed within 1 mV. The model followed the step one half-period later than the transistors.

## 2. Cause

The input ramps from +30 to -30 mV between 70 and 71 us, inside LA of the half-period that starts at 68.6 us. The low-pass's sampling capacitor tracks the switched op-amp while LA is high and keeps what it held when LA falls, so the transistors' low-pass took most of the ramp in that half-period. bantam_amp.sv read its input once, at the rising edge of LA, when the ramp had hardly begun. The gain rows read settled levels, so they could not see this.

## 3. Fix

bantam_amp.sv reads the stage at every clock edge while LA is high. The last read is the one at the clock edge where LA falls, which Verilog's scheduling runs before the low-pass's update on that fall, so the low-pass takes the value at the end of LA as the circuit does. On the same transistor record and the same parameters (tt, run D) the difference after the step fell to 10 mV, and elsewhere it stays within 1.2 mV, the model's own seeded noise. The network fit already read the transistors at cycle 14, the end of LA.

The same work found that the model's testbench summed its sampling instants, so a record whose stop fell on the sampling grid could lose its last sample by rounding, which failed the 10 kHz tone of the rejection sweep of `make model`. The testbench now computes each instant from its index (tests/test_model.py, test_model_record_ends_on_its_stop_and_reads_its_offset).

The first complete `make model` run also read the model's linearity as 5190 ppm of full scale at tt, where its third-order term of -0.0157 /V^2 gives under 10 ppm. The -60 mV level, first of the thirteen, was read 40 us after the start, while the low-pass was still settling from the reset and the first autozero window, and two other levels were read during autozero windows, where the output holds one chop state's value. The record now holds the first level for 100 us more, gives each level 60 us, and runs with AZ_SEL = 11 so that no window falls in it. It then reads 8.6 ppm at tt (doc/model.md). tests/test_model.py checks the record against the known deviation of a cubic.
