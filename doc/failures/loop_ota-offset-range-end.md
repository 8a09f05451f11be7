# Loop OTA offset at the top of the CTRL range in the crossing runs

**Seen in:** `make crossings CORES=6` (benches/blocks/loop_ota_dc.sp through benches/blocks/crossings.py, schematic, no mismatch). With CTRL held at VDD - 0.65 V, the top of the amplifier's operating range, the input offset is -0.267 mV at ss, 125 C, 3.0 V, -0.291 mV at ss, 125 C, 3.6 V, -0.213 mV at ff, 125 C, 3.0 V, -0.242 mV at ff, 125 C, 3.6 V with wcs passives and -0.221 mV at ss, -40 C, 3.6 V. The crossing run judges it against the 0.2 mV offset budget of the block.

**Cause:** two parts add. The systematic offset at the nominal CTRL level (VDD - 0.95 V) grows from -0.081 mV at tt to -0.143 mV at ss and 125 C. Moving CTRL up by 0.3 V then costs another 0.08 to 0.15 mV, which is the finite gain of the folded cascode near the top of its swing (67.6 to 70.5 dB at the nominal level in these runs). In the closed loop CTRL sat near VDD - 0.95 V with the first core. With the 10u/8u mirror units it sits 1.2 to 1.26 V below VDD (loop_stability, tt, slow and fast), further from the range end, so the range end is a margin figure. The crossing run on the present core gives the same five misses (-0.213 to -0.291 mV), and its whole-sensor figures of the same cases are met (doc/corner_crossings.md).

**Fix:** none was made. A systematic offset is the same in every sample, so the one-point trim takes it as a slope error of about 0.25 C at 125 C for 0.14 mV. If the error row needs that margin, the folding sinks (XMS1_x, XMS2_x) can be matched more closely to the bias diode's current at high temperature, or the PMOS cascode mirror load can be given more overdrive headroom so that the top of the CTRL range keeps the full gain.
