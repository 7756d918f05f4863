Design notes
============

Each entry is a try that failed while the lane was brought up, with its cause
and the fix. Figures are from ngspice runs at the typical corner unless an
entry says otherwise.

Channel and bench
-----------------

Ladder too short for the skin branches
   Putting the whole 4 dB into a 0.2 ns ladder gave a line whose Z0 at
   100 MHz was 71 - j23 ohm and whose S11 was -13 dB. The skin branches carry
   about 8 nH of internal inductance at 800 MHz, more than the ladder's whole
   Z0 times its delay. The ladder now carries 0.6 ns in 32 sections and the
   lossless T line the remaining 0.195 ns, and S11 is -15.4 dB.

Six channel copies in one .ac deck
   One copy for each driven port took 43 s for 2000 points because the matrix
   cost grows faster than linearly. One copy is now simulated and the source is
   moved between ports with ``alter`` between .ac runs (2.4 s for six ports).

Complex vectors in wrdata
   ``wrdata`` writes a complex vector as two columns under one name, so the
   reader kept only the imaginary part. The .ac decks now write ``real()`` and
   ``imag()`` as vectors of their own.

Transient cost of the channel
   48 sections with 8 skin and 6 dielectric branches cost 7.3 s a 5 ns
   transient. 32 sections with 6 and 5 branches cost 3.9 s and stay within
   2% (about 2 ps on an 80 ps edge) of a 400-section reference.

T lines without rel
   The first behavioural lane used a scratch channel of plain T lines. The
   read run slowed from 0.15 s a ns to a halt near 22 ns, because every
   reflection between the terminations adds breakpoints at each line delay.
   Every T line now has ``rel=10``.
