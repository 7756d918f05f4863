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

Write serialiser
----------------

Slow divider
   The first clk_div had 260 ps from clock to q at typical (365 ps at slow)
   and 20 ps between q and qb, from a small clock buffer, small slave pass
   gates and a 2:1 output ratio that slowed the nmos fall. Larger buffers and
   pass gates and nmos 2.0u / pmos 3.2u outputs give 221 ps (309 ps at slow)
   and under 10 ps of skew.

Uneven mux2 edges
   Rising din edges came 15 to 17 ps after falling ones, because the pmos stack
   of the select clocked inverter was too weak at 1.2u. At 1.5u the spread is
   6 to 9 ps over the corners.

Too many latches
   The 2:1 stages were first a flip-flop, a flip-flop and a latch (five latches
   each). A latch for a and a flip-flop for b, sampling on the same edge, does
   the same with three and saves 12 latches a ser4.

Gearbox stand-in on the load edge
   The lane bench first changed the ser4 inputs half a word after the ck200tx
   rising edge, which is the falling edge on which ser4 loads. The stand-in now
   changes them 0.7 ns after the ck800tx edge that raises ck200tx, so the load
   edge sits near the middle of each word at every corner.

Driver and reference
--------------------

Pre-driver order
   The first pre-driver gated data with a NOR2 ahead of the pmos-gate inverter.
   The pull-up turned off 285 to 330 ps after din and after the pull-down had
   turned on (fall 116 ps, rise 43 ps). The static enables moved into NAND2 and
   NOR2 last stages with large turn-off devices, and the edges are 34 and 37 ps.

Leg MOS share
   With the MOS at a quarter of the 240 ohm leg, the termination read 70 ohm
   because the nmos saturates with 0.9 V across the leg. At a sixth of the leg
   (56u pmos, 18u nmos, 202 ohm of rppd) it reads 61 ohm.

Sampler and demultiplexer
-------------------------

Kickback offset
   With the reference fed through 1 kohm and 200 fF, every decision at
   +-2 mV came out 1. The input pair's gate charge pulls the reference about
   10 mV down for some 200 ps when the tail turns on. A 0.6u/0.3u nmos dummy on
   each input, with source and drain on ck, returns that charge, and the trip
   point is within 1.5 mV of zero at every corner. A 2.2 fF cap_cmim to ck
   over-cancelled, and the kit's smallest MIM is no smaller.

Latch hysteresis
   The NAND SR gates loaded the StrongARM outputs directly, and their input
   capacitance followed the held state, so the trip point moved from -10 to
   +16 mV with history. Small equal inverters between the two cut it to 0.6 mV.

Word load in the wrong window
   A long-channel delay of about 700 ps on ck200 put the word load after the
   shift of the demux on y_d, giving 11 bit errors. The delay was removed and
   the shift clock delayed by about 120 ps instead.

Reference at 0.45 V
   The sampler resolves 2 mV in 446 ps at a 0.6 V reference at typical, but in
   703 ps at 0.45 V and not at all within the period at slow. The nmos input
   pair is nearly off there, and wider pairs, a larger tail or a larger latch
   gained under 10%. The lane trains its reference near 0.57 V, so this case
   stays open (``sampler_low_reference``) until the input stage is made
   complementary.

Deskew and clock buffer
-----------------------

Switch network as decoder
   Each load first returned to vss through a row switch in parallel with a
   series pair, whose top device was on in every unit of the active row. Its
   channel loaded the floating bottom plates, and the steps at codes 8, 16 and
   24 were 43 ps at fast against 7.5 ps. One select gate a unit and a single
   switch a capacitor fixed it.

Off-state load
   With 1.2u of switch drain on each bottom plate, an off unit still loaded the
   line with about 1.2 fF, and the code-0 delay was 944 ps at slow, past a
   period. A single 0.3u switch and 1u/2u line inverters brought it to 454 ps
   at slow before wire estimates.

Crossing skew in clk_buf
   The transmission gate of the phase splitter passed the rising edge 10 ps
   late with a 0.5u pmos, so y rose after yb fell and the duty cycle was
   48.6%. A 1u pmos brought the worst crossing to 0.9 ps at typical.

Phase interpolator
------------------

Converter stuck after its first edge
   The weak cross-coupled keeper sat on the first inverters of the CML-to-CMOS
   converter and overpowered the AC-coupled input of about 0.13 V, so the
   outputs stopped after one edge. The keeper moved behind a second inverter
   stage, where the swing is full.

Measuring too soon after the retime
   After reset the code jumps from 0, up to 180 degrees, and the converters'
   AC coupling recovers with a time constant of about 0.5 ns. Measured 1 ns
   after the retime, this showed as a 20 degree edge-to-data error and a
   code-dependent duty cycle of 50 to 55% at typical, and at 2.5 ns as a
   0.69 degree smallest step at slow. Stronger keepers, a resistor-loaded
   preamp and an OTA front end were tried on codes 0 and 32 and none helped,
   because the cause was the bench timing. The sweep now measures 4 ns after
   the retime edge.

Sweep cost with real deskew loads
   With a deskew line on both outputs a code cost about 70 s, and the bench
   was stopped at its time limit after 43 codes. Each output now carries a
   3 fF equivalent of the line's input inverter. A code still costs 35 to
   50 CPU s (about 700 PSP devices and the synchroniser latency), some 45 CPU
   minutes a corner, so the sweep runs at lower priority than the lane's read.

Bench cost
----------

Device cost in ngspice
   A PSP device costs about 10 to 15 us an iteration here, and the read lane
   holds some 2750 transistors (PI 667, reference DAC 528, each deskew line
   286, four demux4 560). The first code search ran two 40-bit runs of the
   whole read lane, some 10 minutes each. The search now simulates the clock
   path alone (twice), the pads alone and the DAC's operating point, in
   parallel, in about a minute, and only the final read carries every block.

ngspice step limit
   ``tran 1p`` limits ngspice's largest step to 1 ps, so quiet stretches cost
   as much as edges. The benches give the largest step explicitly (5 to 10 ps)
   and let the truncation error control refine the edges.

Phase wrap in the code search
   At slow the edge clock sits about 630 ps from the data clock at edge code 0,
   past half a period, so the edge line's delay between codes 0 and 31 came out
   negative and the search stopped. The line spans less than a clock period, so
   its delay is now taken forward around the circle (``forward`` in the lane
   bench), which has a test for this case.

Lane runs past the bench limit
   The first read with every block in transistors at typical ran past the
   40-minute limit of the bench and was stopped, as were the first fast and
   slow runs. A read of 176 bits costs some 45 to 60 CPU minutes. The limit is
   now 100 minutes, and the lane's write and the PI sweep run at lower priority
   so that the read keeps a core.

Stand-in netlist written by every worker
   The first transistor swap (pad_esd and dq_drv) failed with an unknown
   dq_drv in one of the two probe runs. Each worker rewrote the same netlist of
   cells and stand-ins while another was reading it. The bench now writes that
   file once, before the workers start.

Order of the swaps
   The stand-ins were replaced in three steps, each closing write and read at
   typical before the next: the driver, pad and write chain (pad_esd, dq_drv,
   ser4, mux2, clk_div); the capture path (sampler, demux4, deskew, clk_buf);
   and last the pi and vref_dac, whose full read is the one in the sign-off
   run. A first step with pad_esd and dq_drv alone stopped on the race above
   and was folded into the next.
