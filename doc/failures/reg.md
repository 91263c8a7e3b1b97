# reg: design failures met and fixed

## Crossover moved 3x with load
The first compensation was a fixed poly resistor and MIM from the first-stage output to vss. The pass device is driven through a 1:64 mirror, so the loop's transconductance follows the pass device's gm, and the crossover went from about 25 MHz at 0.2 mA to 120 MHz at 1.4 mA. A compromise value left either under 30 MHz of bandwidth at light load or 10 to 25 degrees of margin at heavy load (ff, slow-cold). Fix: the zero resistor became a triode nmos gated by the first-stage output (the drive transistor's gate) in series with a 2.7 kohm poly floor. Its resistance falls as the drive transistor's gm rises, so the crossover stays within about 1.7x over load and corners, with 43 to 61 degrees of margin.

## Supply rejection stuck at 33 to 35 dB
Cause: the top pmos mirror ran in triode and the pmos cascodes were short, so the first-stage output branch had about 1 uS to vdd and 1 MHz ripple moved the stage output by 0.19 V/V; the pass device at L = 0.15 um added gm/gds of only 5. Fix: cascode bias re-sized (std pfet top mirror with 0.15 V or more of margin, lvt cascodes at L = 1 um) and the pass device at L = 0.2 um. Supply rejection at 1 MHz and 1.4 mA is now 46 dB at tt.

## lvt top mirror out of saturation hot
With pfet_01v8_lvt in the top mirror its threshold falls to about 0.1 V at ff, 125 C, and the mirror-side pmos cascode had no drain-source voltage left. Fix: pfet_01v8 for the top mirror.

## Fold sinks set the noise
At L = 1 um the nmos fold sinks gave 27 nV/rtHz each at the output at 1 MHz (21 of it flicker). Fix: sinks at L = 4 um with a separate high-Vov bias line, the nmos tail on its own low-Vov line, and 15 uA tails. Output noise at 1 MHz went from 48 to 29 nV/rtHz.

## Light-load gate pole from the mirror ratio
At L = 0.15 um the pass device (Vds near 1 V at light load) and its diode (Vds = Vsg) differed so much in DIBL that the mirror ratio was 100 instead of 32 at 0.2 mA, and the pass-gate pole fell to 25 MHz at ff, 125 C. Fix: L = 0.2 um for both.

## Pole at fb
The wide input pairs put 0.3 pF on fb behind the 13 kohm divider, a pole near 50 MHz. Fix: a MIM divider across the resistors in the same 1.4 ratio.

## Slow clamp entry
With a 2.5 uA clamp amplifier and 1 pF on its output, vreg reached 1.62 V on a 1 V/us vctrl ramp before the clamp took hold. Fix: 5 uA tail and 0.46 pF. The peak is now 1.51 V at tt for 1 V/us and 1.47 V for 0.3 V/us (the pump's slew on C1), against a held clamp of 1.435 V.
