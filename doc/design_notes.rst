=====================
fusvern design notes
=====================

1 Design failures
=================

Each failure met while building the converter is listed with its cause and
fix. Figures name the run that gave them.

1.1 Trim DAC short by a fifth
-----------------------------

The first trim DAC made its binary bits of single nfet_01v8 devices 0.5 um
to 16 um wide at L = 8 um beside a 63 um reference. At tt the DAC's full
scale came out 19 % low (5.04 uA against 6.25 uA), so code 32 gave 11.9 uA
in place of 12.5 uA. The cause is the kit's narrow-width threshold term,
which raises the threshold of a 2 um device by several millivolts more than
that of a 23.5 um device. Every current of the bias block is now a count of
one unit device (W = 4 um, L = 8 um), and the bits below one unit are series
stacks of that unit. Code 32 then gives 12.473 uA against an ibs of 12.472
uA, and the step is 0.788 % against 0.794 % (bias block check at tt, run by
hand in the scratch folder).
