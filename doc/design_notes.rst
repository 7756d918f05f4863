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

Phase interpolator bench
------------------------

Unit sources collapse while their weight moves
   In each PI unit the steering gates on ``le`` and ``ld`` both sit low for a
   moment while a retimed weight changes, because ``le`` is made from ``ld``
   through an inverter. The unit's drain falls to 4 to 6 mV and its current
   stops, about 240 ps after the divided-clock edge at typical and for over
   400 ps at slow. The weight pair breaks before it makes. The fix belongs to
   the PI's layout work: drive ``le`` and ``ld`` make-before-break from their
   own flop outputs. Outside these moments the smallest drain voltage is
   0.108 V at typical and 0.078 V at slow (bench pi, ``unit_drain_min_v``), so
   the headroom finding of the review (S6) stands.

Slow phase settling at slow
   At slow, ck_data still moves 0.4 to 0.5 degree in the second period after
   a code update and about 0.1 degree in the fourth, and code 0 takes about
   15 ns from power-up to settle within 0.05 degree. The stepped sweep reads
   each code one divided period after its update, so its steps at slow carry
   up to 0.5 degree of settling. A hold of two periods a code would double
   the bench's cost. The converters' AC coupling at 125 C is the suspected
   cause and was not isolated.

Stepped sweep cost
   One transient that steps the code through all 64 codes costs 26 to 28
   CPU minutes a corner, against 38.5 for the 64 static runs at slow. The PI
   retimes once a divided period, so 64 codes need at least 160 ns, and the
   two deskew lines that load its outputs are a third of the cost. A 20 ps
   step cap saved nothing, because the truncation error sets the step (about
   7 ps with an edge every 78 ps from the eight phases).

Split and drawn PI
------------------

Converter duty on one inverter's trip point
   The first converters sliced each mixer output single-ended at an
   inverter's trip point, which gave 57.7 to 60.8% duty at slow and -40 C.
   Each converter now has two 5-transistor amplifiers of opposite polarity
   on the mixer pair, so every output edge is made by one rising and one
   falling amplifier output. A weak cross-couple (0.3u/0.6u against the
   gain inverter) left one gain node at 52% at slow while the crossing of
   the two nodes sat at 49.95%. The cross-couple is now 0.65u/1.3u against a
   0.6u/1.5u gain inverter, strong enough to pull both nodes onto their
   crossing.

Converter delay bowing the interpolation
   The amplifier's delay grows as the mixer slope falls, and an interpolated
   code has the lowest slope, so with the 7x7 load capacitor the steps over
   an octant ran 12, 10, 9, 6, 4, 3.3, 2.9 and 4 degrees at typical. A
   slower load (rppd 2u/7u with a 12x12 cap_cmim, about 0.25 ns) and a
   converter four times stronger (tail 64u/0.5u, pair and mirror 4u) made
   the steps even. A 14x14 load made the duty follow the code.

Unit sources in triode
   The 2u/0.5u unit source needed 0.32 V of overdrive at slow against a
   drain minimum of 0.09 V (S6). At 24u/0.5u, with 6u steering devices and
   2u unit switches, the overdrive is 0.079 V and the drain minimum 0.179 V
   at slow on the schematic (bench pi, margin +0.100 V with one period a
   code, +0.111 V with two). On the extracted PI the bias node sits 24 mV
   higher (0.349 against 0.325 V) and the margin is -0.009 V; this is open
   (``pi_crossed_corners``).

Make-before-break weight lines
   ``le`` was made from ``ld`` through an inverter, so both switches of a
   unit were off for an inverter delay and the unit's drain fell to a few
   mV at each weight move. A handshake of two NANDs added six stages and
   moved the second line 530 to 860 ps after the clock at slow. Each line is
   now driven by an inverter that rises fast and falls slowly (wn=2u,
   wp=8u) from complementary flop outputs. The decoder check counts no
   error, and the higher line of each pair stays above 0.64 V at slow.

Phase lines too heavy for their buffers
   The drawn phase lines carry 28 to 36 fF each, because each crosses both
   mixers. With the 0.5u/1u input buffers they swung only 0.11 to 1.06 V at
   slow with 330 to 360 ps edges, and the duty read 42.5 to 59.8% with the
   code. The buffers are now 1.5u/3u and the mux output inverter a symmetric
   1u/2u (a 4u pull-up, chosen for the unit headroom, skewed the steering
   duty once the lines were slow).

Steering gate lines coupled across pairs
   In the first layout the four steering gate lines ran side by side, with
   2.6 fF between neighbours and 3.9 fF from gon to the odd tail against
   1.4 fF from gop. The duty read 53.8% at code 4 and 49.7% at code 44 at
   slow and -40 C on the extraction. Moving only those couplings to ground
   in the netlist gave 49.6 to 51.0%. Each gate line now has a vss shield on
   both sides (0.06 to 0.15 fF between lines).

Unequal extracted loads
   Outer and inner phase lines first carried 42 and 59 fF, the mixer outputs
   49.4 and 40.3 fF and the mux inner nodes 7.5 fF each, and 7.5 fF on each
   mux node alone moved the slow duty from 48.7 to 45.2%. Shields between
   the phase lines, equal output runs, mux nodes kept inside their row on
   Metal2 and a mirrored right half of each converter brought them to 34 to
   36 fF, 24.5 and 23.9 fF, 2.2 to 2.7 fF and halves within 0.4 fF.

Layout slips caught by DRC and LVS
   Metal2 tracks with one pin were 0.4 um long (M2.d, now at least 0.8 um).
   The mux row and the steering row drew separate pieces of each steering
   gate track that never met (LVS; each track is now drawn over all its
   pins). The nbias line had a via at one end only and left the converter
   tails floating (LVS; that slip is now the planted layout fault). A vss
   strap stopped 0.1 um short of its via row (M3.b) and stray vias sat on
   gate pads without Metal1 (V1.c1, 8 errors).

Backward step read too soon after a code change
   The first sweep held each code one period and read it in that period.
   On the extracted PI it read a step back next to each pure phase (codes 14
   to 15, 30 to 31, 46 to 47 and 62 to 63): -0.86, -0.80 and -0.19 degree at
   typ, slow and fast, with steps of 13 to 15 degrees after them. The
   schematic read 4.94 and 1.47 degrees at typ and slow. Taking the
   steering-gate, gate-to-tail and tail-to-output couplings and the wiring
   capacitance on the tails, gate lines, phase lines and mux nodes out of the
   extracted netlist one group at a time, a 0.5u/1u mux inverter, 10u
   steering devices and 12u unit sources each moved it by less than a
   degree. Held codes on the same extraction at typ stepped 4.66, 4.83, 6.76
   and 7.20 degrees from code 13 to 17 (schematic 4.81, 4.88, 7.18 and
   7.05): the pair that has just lost or gained its last unit was still
   settling when the code was read. The sweep now holds each code for two
   periods and reads it in the second.

Sweep cost with the code path
   Trap with reltol 1e-3 saved nothing on the old sweep (1659 against
   1662 CPU s at typical, figures within 0.003 degree), because the step cap
   and the eight phase edges set the step. The sweep now drives the weights
   from bench sources one 800 MHz period a code (86 ns of about 900
   MOSFETs) and checks pi_dec's decoding of all 64 codes in its own run at a
   40 ps step cap: 739 CPU s at typical on the schematic against 1659.

Statistical model
-----------------

Behavioural lane ahead of its data
   The measured data clock sits 1.43 ns after ph0 at code 0 (typical), so
   near code 63 the falling sampler's instant needed UIs that the call had
   not launched yet, and the strobe check failed after a PI wrap. The lane
   now works out from its tables the whole periods of decision latency that
   keep every instant causal (one period at every corner).

Clock-path run cost
   The PI, a deskew line and clk_buf cost 8 to 11 CPU s a simulated ns, and
   a new PI code needs 2.5 to 5 ns through the PI's synchronisers, so four
   codes cost 190 CPU s. The model bench runs one 8 ns clock run with the PI
   at code 0 and the data line stepped from code 0 to 31 (its code acts at
   once), and takes the PI's step as nominal. The PI's INL is therefore not
   in the model.

Clock windows across a code change
   A deskew code acts at once, but an edge takes up to 1.25 ns (slow) to
   cross the line, so the first schedule read a 32% duty cycle at code 31.
   The second window now opens 1.4 ns after the change and stays open 1.5 ns.

Pulse sum off by a picosecond a UI
   A 625 ps UI is 312.5 samples of the 2 ps grid, so shifting the response by
   whole samples misplaced each repeated pulse. The step response is now
   summed on the simulated waveform by interpolation.

Probability lost in the ISI distribution
   Each two-bin split of a cursor reaches one bin past its value, and up to
   7e-5 of the distribution fell off the grid. The grid is sized by the reach
   of every split, and a test checks mass, mean and spread.

Flagged training aborting the bench
   A flagged training of the lane's own case ended the model bench with an
   error, which a planted fault turns into a crash rather than a missed row.
   The bench prints ``lane_flagged`` and goes on; only the lane refuses
   flagged codes.

Responses behind the secondary ESD stage
   Taking the pulse responses at the sampler input, behind esd_secondary,
   cost 111 CPU s in place of 27 for 1.9 ps and under 5 mV of difference, so
   they are taken at the pad with 10 fF of sampler load.

Sampling phase against transistors
   The margin scan (``make margin-scan`` at typ, commit 097238e) read five
   points on transistors around the trained PI code, and three disagreed
   with the model's eye at 1e-12: clean 16 codes early where the model
   gives 0.22, 30 of 128 bits wrong 13 codes late where it gives 2e-24, and
   clean at reference code 63 seven codes early. The transistor eye sits two
   to three codes earlier against the trained code than the model places
   it. About one code is the 21.9 ps by which the data clock trails the eye
   centre at PI code 1; the rest is not explained yet, and may lie between
   the clock edge and the sampler's decision, which the model does not hold.
   Eye widths still agree (2.26% at typ). No fix yet; it stands in
   ``signoff/pending`` (model_sampling_phase).

Training logic
--------------

Lane sampling past its launched UIs
   After whole PI turns, or at large clock phases, the behavioural lane
   needed UIs it had not been given, and every sweep point failed. The bench
   keeps the lane within half a turn of code 0 and carries each whole turn
   into the decision stream, as the dividers see it.

Repeated period from an empty queue
   A turn backwards repeats a period that was already handed over. Taken
   from an empty queue, it slipped the words by a period, and the aligned
   checkers lost the stream. The last period is now kept apart, and a later
   forward turn takes the repeat back.

Read gate fooled by an idle strobe
   With DQS sampler offsets of opposite sign, an idle strobe reads 1, 0, 1, 0,
   and postamble plus idle matched a 6-sample preamble pattern. The gate now
   matches the whole 11-sample burst.

Stray vote from a split burst
   An update boundary can cut a burst and leave one sampler's vote over,
   which pushed the loop out of the half-period zone of a 52% strobe. A net
   vote of one either way now counts as none.

Eye edges between PI codes
   The model's eye is nearly a whole UI wide, so at mid-scale references an
   edge often fell between two codes unseen. Centring sweeps run with the DQ
   references 115 mV above mid scale, and each line's map is folded onto
   one UI.

Stale and short sweep points
   The first settling entry after a code change still held the previous
   code, and 96 bits missed rare worst-case patterns. Each point now waits 14
   entries and counts 128 bits, one whole PRBS7 period.

Byte centre against the lock code
   The byte-wide centre was first taken against the lock code, which carries
   the loop's dither. It is now taken against the strobe edge measured in
   the same sweeps.

Raised-reference bias and PI INL
   The raised reference and the PI's INL bias each window's centre. After the
   Vref search the loop tracks for 32 updates, the lines are measured once
   more 20 codes either side of the code where it holds the clocks, and each
   line moves by what it found. This last pass runs ahead of word alignment,
   because a line moved after alignment can carry its bit into the next UI
   and undo its slip.

Self-synchronising checker past an eye edge
   The last pass has no sender's sequence to compare with, and past an eye
   edge a self-synchronising checker passes again on the neighbouring UI. At
   the trained references the crossing can fall between two codes, so some
   windows ran to the ends of the sweep. The pass now counts errors from
   each code load, and the bit dropped or repeated as a sampler crosses into
   the next UI fails that point. The window's left edge is then the first
   point past the crossing, so its centre is taken one point earlier. Raised
   references for this pass were tried and left the lines 5 to 25 ps early
   (logic bench on the model, corner_typ and corner_fast, a trial build).

Last Vref choice
   64 samples could not choose between two neighbouring codes near the
   middle of a step. The last choice of the binary search counts 1024. It
   runs for samplers 0 to 7 and then 8 to 15 (Logic over its size
   targets).

Centring time-out
   Five sweeps take about 9000 cycles, past the 4096 of the other steps, so
   timing centring has its own time-out of 12288 cycles.

Line fits in one clk cycle
   The first sequencer evaluated the nine INL-corrected line fits as parallel
   40-bit products in one cycle, and the stock flow's synthesis never
   finished on it. The fits, the INL gain, the byte centre, the deskew
   divisions and the over-range check now run in train_datapath on one
   35-bit adder. A product adds one radix-4 Booth digit a cycle, which keeps
   every cycle short at the slow corner. Each line's fit is rebuilt from its
   five stored centres whenever a step needs it. Centring now takes about
   11,200 of its 12,288 cycles (logic bench on the model, corner_typ).

Pass maps
   The pass map of each line and the two strobe maps are gone. One scanner
   walks the eight lines and two strobe samplers after each sweep point and
   keeps each one's longest run; the run from the first point is held apart
   until the circle closes. For the fold, each line's window in the first UI
   is kept and the second UI's points count only inside it. A point that
   arrived while the scanner was still closing the first UI was lost, and
   the edge line's step read 6% high (logic bench on the model, corner_typ,
   a trial build), so each point now waits for the scanner.

Over-range check with the skew folded into one UI
   Step 8 first checked each line's code plus its skew against codes 0 to
   31, with the skew folded into one UI, so at slow a bit one step inside
   the range was flagged. Each bit's skew is now its fitted centre at line
   code 16, folded to within 16 codes of line 0's and moved one UI for every
   slip position by which it differs from the byte's. A line can move its bit
   15 of its own steps later and 16 earlier, and the byte is flagged when the
   latest bit less its reach lies beyond the earliest bit plus its reach. The
   check is arithmetic only, and the lines stay where centring put them.

Deskew step read through the PI's INL
   At fast a line's five centres move only about 13 PI codes, less than one
   period of the PI's 16-code INL (about 1.2 codes peak), so a straight-line
   fit read the steps up to 15.5% off (7.02 to 8.77 ps against 8.04). A sine
   of 16-code period, with one gain shared by the nine lines, is now fitted
   together with their slopes and taken out of each slope. The worst error
   is 3.2% (logic bench, ``corner_fast``).

Centre error at slow
   ``corner_slow`` was a listed miss with every bit 15.5 to 25.5 ps late of
   its eye centre, against one PI code (19.53 ps). The fault was in the
   bench's reference, not in the training. The reference finds each eye by
   moving the DQ data against the clocks in 10 ps steps, with a new
   behavioural lane for every step. Each lane worked out its own output
   latency from its earliest line, and at slow that grew from one period to
   two at a shift of about -265 ps. The decisions then moved by a period and
   read as an early eye edge, where the true edges lie at -280 to -295 ps.
   Every lane of one reference is now held at the latency of its earliest
   shift. A pytest checks the reference against a scan that moves the clocks
   in 0.5 ps steps and leaves the data alone, and the old reference fails it.

   At the codes that training reaches the bits now sit 0.5 to 15.5 ps late,
   so ``corner_slow`` passes. Bits 3 and 4 are the latest, 4 ps inside the
   limit. The figures below are each bit's eye centre less its sampling
   instant, from the logic bench (RTL in Icarus on the model's behavioural
   lane). Before is the whole bench on the logic and model of commit 1a2ba92.
   After is each case run alone with ``--only`` at commit e44e373.

   =============  ===========================  ===========================
   case           before (ps)                  after (ps)
   =============  ===========================  ===========================
   corner_slow    -25.5 to -15.5, miss         -15.5 to -0.5, pass
   corner_typ     -5.5 to 4.5, pass            -5.5 to 4.5, pass
   corner_fast    -15.5 to 4.5, pass           -15.5 to 4.5, pass
   stressed_byte  -4.4 to 10.6, pass           -4.5 to 10.5, pass
   =============  ===========================  ===========================

   Run alone, the typ, fast and stressed cases place one to three lines one
   line step away from the whole bench's codes (``corner_fast`` alone at
   1a2ba92 gives the same codes as at e44e373). At those three corners the
   old and new references give the same figures on either set of codes, and
   ``corner_slow`` trains to the same codes in both runs.

   With the sequencer of the shared datapath the PI settles one code earlier
   at slow and every line one step later, and the bits sit -21.1 to -1.1 ps
   from their centres (line 4 at -21.1), so ``corner_slow`` is a listed miss
   again. The last centring pass places each line to one line step, which
   is about one PI code at slow. Three attempts moved the centre that the
   last pass measures (logic bench on the model, the first row from the
   whole bench and the others from the four corner cases run together with
   ``--only``):

   ===============================  =================  ================  ================
   last pass centre offset          corner_slow (ps)   corner_fast (ps)  corner_typ (ps)
   ===============================  =================  ================  ================
   as built                         -21.1 to -1.1      -8.5 to 16.5      -8.5 to 11.5
   one half code later              -21.1 to -1.1      -13.5 to -3.5     -18.5 to -3.5
   two half codes later             -36.1 to -21.1     -23.5 to -13.5    -28.5 to -18.5
   one half code earlier            -6.1 to 18.9       -3.5 to 21.5      -3.5 to 11.5
   ===============================  =================  ================  ================

   No single offset in half codes holds slow and fast within one PI code, so
   the pass is kept as built and ``corner_slow`` stays in
   ``signoff/pending``. A centre measured in quarter codes is the next step.

Lock limit cycle of four codes
   With burst-fed votes an update comes every 16 cycles, and the first vote
   sampled at a new code reaches the loop 9 cycles after the update, so 9 of
   the 16 entries of every window were sampled at the code before. At the
   strobe edge such a window sums to about 16 votes, past the loop's dead
   zone, and the loop took one step beyond the edge each time (35, 34, 35,
   36, 37, 36 at typ, logic bench ``lock_every_phase`` on the RTL before the
   fix). Lock was also taken against a reference reset to the code that
   left a two-code window, which could land on an extreme of that cycle, and
   11 to 15 of 64 strobe phases never locked. The loop now drops votes for 8
   cycles after every code step, and lock is a spread of at most four codes
   over a block of 16 updates, taken on differences modulo 64. Every phase
   then locks at every corner, and the code toggles between two neighbours
   once it has arrived.

Override acting on a busy sequencer
   The register's mode override acted at every cycle, so a retraining with
   the track override written back ran its sweeps with the loop tracking. The
   override now holds only while the sequencer is idle. A step asked for
   alone puts back the loop mode it found and restarts a read stream that was
   running. A stream restarts from its seed, so after a Vref search alone the
   checkers are aligned to it again.

Retraining with aligned checkers
   With the override held off, a second training still failed in centring
   with every window width zero. The checkers were still aligned to the
   sender's sequence from the first training, so no sweep point passed. A
   whole training now starts with the self-synchronising checkers.

Codes lost when a training failed
   A training that failed left every line at code 31 and every reference at
   code 52 (115 mV above mid scale), where its last sweep had put them. The codes, the
   slips, the read gate, the PI code and the loop mode in effect at the start
   are now kept and put back when a training fails. A sampler whose trip
   lies outside the DAC span is flagged, and the training goes on, so a
   stuck line is no failed training. The logic bench fails a training on an
   over-range byte to check the restore.

Stream left running across reset
   Reset cleared the sequencer's stream flag without a stop, so the DRAM kept
   streaming and the read gate after reset found no burst. The command toggle
   going back to 0 also read as a stray burst. A training now starts with a
   stream stop and waits out the read latency, and the command kind resets
   to a stream stop, so a toggle that reset takes back reads as a stop.

Clock buffer fault absorbed by training
   The planted slip on the data clock buffer (yb driver a tenth wide) closed
   the stressed eye at fast with the earlier sequencer. With the last
   centring pass at the trained references its 53.5 to 56.0% clock duty
   leaves the eye at 0.49 to 0.53 UI (model estimate, fault run of the CI
   run of df3f5df), and the fault run found no row moved.
   Four other slips on the clock buffer, driver and pad left the row met as
   well (datasheet, Planted faults). The slip kept as the model's circuit
   fault ties the odd-node deskew load switches to vss, which halves the
   line's range so that the stressed byte no longer fits it at fast. The
   clock buffer fault stays in as a listed miss.

Word framing drifting over retrainings
   Every centring sweep turns the PI once, and each turn slips the receive
   words by one period against the DRAM, so a training moved the read
   latency by 10 UIs. After two retrainings the regate in centring timed out
   with "no strobe" (logic bench, four trainings in a row on one behavioural
   lane). The receive dividers and the FIFO now restart at the start of every
   training, with the PI at its start code, as the plan's first step has it.
   The bench restarts its word framing on the same signal.

Logic over its size targets
   The stock flow's synthesis of the logic gave 4,315 flops and 0.578 mm2
   (``make synth`` on commit ec743d4) against the plan's 3,000 flops and
   0.25 mm2. We took out copies and registers that other registers already
   hold, where the behaviour stays the same:

   - the receive FIFO writes a pair's second word at the falling edge of
     ck100_rx, so the 72-bit word register on ck200_rx is gone
   - word alignment reads the previous entry from the gearbox
   - each PRBS checker keeps one register, its sequence state when aligned
     and the last received bits when self-synchronising
   - the datapath selects each Booth digit and shift from operands that hold
     still during a product, in place of two shift registers
   - the sequencer shares one counter between its steps, keeps the strobe
     check's late reading as two bits and derives the sweep range from the
     pass

   On these changes alone the logic bench gave the same codes, figures and
   cycles as before in the eleven cases it ran: the three corners, the
   stressed byte, the Vref offsets and the five cases that follow
   corner_typ (logic bench on the model, commit 912e8cb, run with
   ``--only``). The last Vref choice then moved to two halves of eight samplers, whose
   12-bit counts are the search's 6-bit counts joined in pairs. That takes
   two more DAC dwells, so step 6 grew from 2,752 to 3,612 of its 4,096
   cycles at typ, the trained codes moved by at most one code, and
   corner_slow's bits stay -21.1 to -1.1 ps from their centres (logic bench
   on the model, whole bench, commit 9fa707b against ec743d4). The
   synthesis now gives 3,948 flops and 0.550 mm2 (``make synth`` on commit
   9fa707b).

   Running sums in place of the stored centres would cost more flops here.
   A line's fit needs its sums of y, s, Xy and Xs (about 52 bits) until its
   fifth sweep is in, against five 6-bit centres (30 bits).

   The rest is held by what the logic must keep. Flops counted per register
   after Yosys's proc and opt passes on commit 9fa707b (3,953, against the
   flow's 3,948):

   ===============================================================  =====
   group                                                            flops
   ===============================================================  =====
   receive FIFO (8 x 144), its output entry and the entry before     1,441
   codes: register overrides, trained codes, codes kept for a
   failed training                                                     536
   write gearbox (word held at clk, half word at ck200_tx)             194
   PRBS checkers (states, error counts, bit count)                     225
   sweep windows                                                       369
   stored centres (nine lines, five sweeps)                            270
   rest of the datapath (sums, slopes, gain, divisions)                344
   Vref search counts                                                  110
   strobe loop                                                         107
   sequencer and registers, other                                      357
   ===============================================================  =====

   The first four rows take 2,396 flops before the sequencer and its
   datapath. At 3,000 flops the flops alone would map to 0.147 mm2, which
   leaves 0.103 mm2 for the gates and ABC's fanout buffers. These take
   0.357 mm2 now (the buffers 0.0995 mm2), so neither target can be met
   without dropping registers or behaviour that the plan and the register
   map ask for. The cuts left each change behaviour:

   - the output entry read in place from the FIFO (144 flops), which leaves
     the writer one slot less before it overwrites a slot in use
   - the entry before read from the FIFO as well (128), two slots less
   - the register overrides kept in the codes kept for a failed training
     (173), so that an override written before a training is lost by it
   - the write words sent from the held word without the ck200_tx register
     (64), half a word earlier at the serialisers

   Together they would leave about 3,440 flops. With the flow's ABC area script in place of the
   speed script (``ABC_AREA=1``, run outside the project's flow settings)
   the same commit maps to 0.520 mm2 (40,260 cells, 79 CPU s).

Setup at slow through the line select
   The stock flow on commit ded40fb missed setup by 0.105 ns at the slow
   Liberty corner with the 5% derate (global route, global-route
   parasitics, propagated clocks). Every failing endpoint was in
   train_datapath. The worst path left the line register through its
   fanout buffers and decode, took the current line's centres through a
   9:1 select, unwrapped them and went through the operand mux and the
   35-bit adder into the accumulator, about 9.7 ns of logic and buffering.
   A second family reached range_bad through the line's offset.

   Every value that line selects is now registered: the five centres, the
   offset, the slope, the slip gap and the last pass's centre error. They
   follow line one cycle late, and every phase reads them at least two
   cycles after line moves. Two reads came sooner and were moved without
   adding a cycle:

   - the offset's range (offset_low, offset_high) is taken in a line's
     first FIT_POINT in place of FIT_LINE
   - a line's division numerator adds the shift term in DIVIDE_FIRST and
     the offset in DIVIDE_SECOND, the reverse of before, so the sum is the
     same

   No path from line reaches the adder now. The figures below are from
   OpenROAD's static timing of ``make synth``'s netlist at the slow
   Liberty, with the project's constraints and ideal clocks and no wires.
   Before is commit 1ea6966 (the logic of ded40fb) and after is commit
   69be3fa.

   ==========================================  ==========  ==========
   worst setup slack (ns)                      before      after
   ==========================================  ==========  ==========
   clk group (u_cdr_loop from user_stream)     1.486       1.026
   train_datapath, any endpoint                2.324       2.811
   line register to the accumulator            2.487       no path
   line register to range_bad                  2.870       6.859
   ==========================================  ==========  ==========

   The clk group's worst path is the loop's input path, which the change
   does not touch. ABC maps the whole top again for each run, and that
   path moved by 0.46 ns with it. The registers add 59 flops, for 4,007
   flops and 0.5506 mm2 against 3,948 and 0.5500 mm2 (``make synth`` on
   the same two commits). The logic bench printed the same codes, figures
   and cycles as on the unchanged logic, ``failures = 1`` and
   ``reset_unknowns = 0`` (logic bench on the model, whole bench, commit
   69be3fa against 1ea6966).

   The datapath's worst paths now start at phase and run through the
   operation decode and the adder into line, phase, gain and the
   accumulator. The flow has not been run again,
   so the margin after routing is not known. On the paths that failed,
   placement, wires and the clock tree added 2.4 to 2.6 ns to the estimate
   without wires. With the same addition the new worst path would keep
   0.2 to 0.4 ns, short of the 1.5 ns aimed for. A registered operation
   decode is the next step.

Checker bit count that never held
   Each checker's bit count was to hold at its top, but it stepped by 16
   and stopped only at all ones, which a multiple of 16 never reaches, so
   it wrapped after 2^32 bits (about 2.7 s of reading). Found while writing
   the register table. It now holds at all ones once fewer than 16 counts
   are left.

Stock flow
----------

Flow cost on this kit
   The plan gave the flow 25 CPU minutes for a logic of 0.25 mm2. The logic
   as it stands (0.55 mm2, about 38,000 cells) takes more than five CPU
   hours, nearly all of it in routing. We ran the stock flow five ways:

   ====================================  =========================================================
   run                                   result
   ====================================  =========================================================
   ABC speed script, timing-driven       synthesis 147 CPU s, placement 866, clock tree 129, global
   placement (commit ec743d4)            route 1,216, of which 909 went to finding the cells'
                                         access points; the detailed router found them again
                                         (925 CPU s) before its first pass; stopped there
   ABC area script, placement neither    0.543 mm2 (41,745 cells) and placement in 380 CPU s, but
   timing- nor routability-driven        the clock tree stage took 615 CPU s repairing 338 setup
                                         endpoints and left -0.106 ns at slow; global route ran
                                         38 CPU minutes before it was stopped
   detailed route of the first run's     first pass 80 CPU minutes, 14,763 violations
   global route, access points reused
   ``make flow`` (commit ded40fb,        synthesis 189 CPU s, floorplan 81, placement 781, clock
   access points reused)                 tree 153, global route 1,205; detailed route reached 0
                                         violations in five passes (14,837, 6,530, 6,118, 162,
                                         0), then crashed rerouting after its antenna repair;
                                         222 CPU minutes in the detailed-route stage, 262 in all
   ``make flow`` (commit e30be18, the    synthesis 142 CPU s, placement 566, clock tree 162, global
   stock access point search)            route 1,285, detailed route 16,547 (five passes to 0
                                         violations, two antenna reroutes); setup slack 0.562 ns
                                         at slow, hold 0.118 ns at fast, 0 violations; 314 CPU
                                         minutes and 57 minutes of wall time on 8 cores
   ====================================  =========================================================

   Finding access points costs about 27 ms of CPU an instance on this kit,
   and a detailed-route pass about 100 ms. The first pass leaves mostly
   Metal2 spacing violations beside cell pins, as it does on a small design
   with the same tracks (the flow's own small example, 400 cells, left 53
   after its first pass). In the third and fourth runs the detailed router
   reused the access points of global routing (``-no_pin_access``), to
   save one search.

   Reusing global routing's access points did not last. After the fifth
   pass reached 0 violations, the flow's antenna repair placed diodes and
   routed again, and the router stopped on an assertion in its guide
   processing (an access point index past the end of a diode's list),
   because the new diodes had none. The detailed router now finds its own
   access points again, as the stock flow does, which cost 941 CPU s in
   the fifth run.

   So the flow does not fit CI at this size. CI must finish within 200 CPU
   minutes in all, and the benches without the flow take 160 to 195. The
   flow is the make target ``make flow``, judged by the flow rows in
   ``benches/longer.toml``, and the rows stay in ``signoff/pending``. The
   flow would fit with about a fifth of today's instances, which the cuts
   listed under Logic over its size targets do not reach.

Router cost of the lean logic
   Most of the detailed router's first-pass violations are Metal2 shorts and
   spacing beside cell pins, and a lower density alone did not cure them. We
   measured settings on the first design's cdr_loop as its own top (1,828
   flow cells, 250 um die, two threads; runs in the flow bench's form):

   ====================================  ===================  ===========
   setting                               first-pass           flow CPU s
                                         violations
   ====================================  ===================  ===========
   stock settings                        714                  395
   the same at four threads              714 (same layout)    396
   one free site beside every cell       482                  321
   two free sites                        621                  243
   no padding, PLACE_DENSITY 0.55        617                  342
   two sites, Metal2 adjustment 0.6      457                  208
   two sites, Metal2 0.7 and Metal3 0.5  418                  275
   ====================================  ===================  ===========

   The layout and the CPU were the same at one, two and four threads, and
   the CPU varied by about 20% between two runs of one setting on the
   shared machine. We took two free sites and a Metal2 adjustment of 0.6
   (vertical runs move to Metal4) with two threads. On the whole lean logic
   the first pass then left 0.25 violations an instance against 0.43, and
   the flow cost about 0.13 CPU s a placed instance: 1,940 CPU s for 14,411
   instances, of which detailed route took 1,559 (first pass 3,593, then
   533, 467, 38, 1 and 0), against 5,244 CPU s for 20,364 instances with
   the stock settings and the unregistered error count.

Lean logic
----------

The logic was rebuilt for the stock flow in CI: a 4-entry receive FIFO, one
committed set of codes with a training's scratch set, four centring sweeps
with one line gain for the byte, side-by-side Vref searches and slips tried
for all bits at once. The figures below come from runs of the logic bench
(RTL in Icarus on the model), the RTL unit tests, Yosys mapping and the flow
bench, each named where it is given.

FIFO depth against a long phase sweep
   The reader takes at most one entry a clk cycle, so what a receive clock
   that runs earlier costs it can never be caught up: a sweep of 21 ns later
   and back leaves 2.1 more entries queued whatever the reader does. A slot
   is busy from its write until the reader has used it as the previous
   entry, so 4 slots hold about 5 ns of drift towards an earlier receive
   clock and 6 slots 25 ns. Six slots pass case ``fifo_phase_sweep`` but
   cost 2,558 more cells and 306 more flops (gearbox_rx alone, flow
   synthesis). We kept the plan's 4 entries, which hold 4 ns either way
   (case ``fifo_phase_range`` and the gearbox_rx unit test). The long sweep
   stays a listed miss.

Reads with no margin
   Writing an entry's two words into its slot 5 ns apart left the read 0 to
   10 ns after the second word, which spent the whole 10 ns that the SDC
   gives the crossing. A pairing register now holds the first word, the
   entry is written whole at the falling edge of ck100_rx and its count is
   published 15 ns ahead, so reads come 15 to 25 ns after the write.

FIFO flag inside the design range
   Raising ``fifo_error`` as soon as the reader fell one entry behind also
   fired inside the 4 ns range at some phases, where a phase that crosses a
   synchroniser boundary and comes back leaves the reader one entry behind
   with the data still good. The flag now rises at two entries behind. The
   unit test then found a band outside the design range where the slipped
   words are spoiled with the flag clear (pending ``fifo_error_band``).

Slow receive gearbox in Icarus
   Functions with loops inside continuous assignments (slot decode, the
   slip rotation) made Icarus about 50 times slower, 20.3 s against 0.42 s
   for 3,000 idle cycles of gearbox_rx, and a training cost about 5 ms a
   cycle. They are now registered indices and one shift a stage, with the
   same cell count, and a training costs about 10 s.

Cells of mux trees in the flow's synthesis
   ABC's speed script maps mux-heavy logic to about twice the cells of plain
   Yosys and duplicates shared trees. Registering each lane's rotation and
   the read slot index took gearbox_rx from 4,065 to 3,246 flow cells, and
   gated slot clocks (the select moves while ck100_rx is high, so the OR
   gate cannot glitch) from 3,516 to 2,622. The register block's code groups
   are clocked the same way from a falling-edge load (AND with clk).

Setup at slow on the error count
   The first whole flow (18,962 cells) left -0.33 ns at slow on the path from
   the FIFO entries through the slip, the lane compare, the lane select, the
   bit count and the 16-bit saturating add, and repair_timing spent about
   1,000 CPU s on it. The selected lane's mismatch word is now registered a
   cycle before the count, and prbs7 went from 1,716 to 1,293 flow cells.

Lost sweep end
   The datapath takes commands only when idle, and the sweep-end pulse came
   while it was still walking the last point, so the windows were never
   closed. The sequencer now waits for the datapath before it ends a sweep.

Vref tallies cleared early
   The tallies were cleared during the decision walk, one sampler a cycle,
   so only sampler 0 decided on its own samples. They are now cleared when
   each dwell starts.

Edge move not folded by a UI
   The edge line was held at 31 and every DQ line went to code 0. The data
   windows repeat every UI, so the edge move is now taken within 16 codes of
   the middle of the edge line's range, and the folded UIs go into the
   lines' base rather than the PI target.

Stream left running
   After one word alignment the read stream was left running and hid the
   next read-gate search's bursts, so every even word offset failed in case
   ``word_offsets``. The gate search now stops the stream, and its 16-code
   move outlasts the read latency.

Centring alone at mid-scale references
   The raise of the references reached the Vref block while it was still
   loading the committed references, so centring asked for alone swept at
   mid scale and failed with deskew_fail. It now waits for the load, and the
   DAC dwell counts from the end of the write.

Edge gain through one strobe crossing
   The edge line's gain taken from the one strobe crossing carries the PI's
   nonlinearity (about 16 to 23 ps, repeating every 16 codes): at fast it
   read 13.6% low against 4% for the eight DQ lines together, and the byte
   sat 16 ps late. The edge line now takes the byte's DQ gain (the lines are
   the same cell), and the point where track mode will hold the PI is read
   off the measured strobe crossings between the two sweeps that bracket
   the edge code. Each line's centre at line code 0 is the mean of its four
   sweeps, each moved back by gain times line code.

Read gate on an idle strobe that reads noise
   With DQS sampler offsets near zero (the model bench's stressed byte at
   typ, 1.3 and -1.5 mV), the idle strobe between bursts reads noise that
   often matches the burst pattern ahead of the burst. The gate demanded
   that each burst's first match fall on the candidate, so it never agreed,
   and the stressed and over-range trainings of the model bench at typ
   failed with no_strobe in step 2. A burst now agrees wherever it shows the
   pattern at the candidate, as the first design's gate did. Case
   ``stressed_quiet_strobe`` (that byte at typ) failed on the earlier gate
   and passed on this one when run alone, and the stressed and over-range
   trainings of the model bench then trained as they should. In the CI run
   of e7eb69b, where the case follows three other trainings in one
   simulation, it missed again: no_strobe from the read gate after
   centring. A burst's first match still picks the new candidate, so a
   chance match ahead of the burst can take the candidate's place in every
   burst. Not repaired yet: a candidate that moves only forwards, to the
   burst's first match after the present candidate, cannot pass the real
   position, which matches in every burst. The case is a listed miss.

Centre error at slow without the last pass
   The plan drops the first design's last centring pass (after the Vref
   search, around the tracked code). Without it and without an INL fit the
   centre error at slow is about 20 ps, against one PI code (19.53 ps).
   Case ``corner_slow`` after three attempts: line codes rounded to the
   nearest code at the byte gain, 19.7 ps on bit 7 (the others within
   9.7 ps), the rounded codes equal to the first design's; each line
   interpolated between its own bracketing sweeps, 20.5 ps; a longer measure
   a point, no better. The raised sweep references (20 codes above mid
   scale) leave a window's centre 6 to 8 ps late on the model, and half the
   raise made slow worse.

   At typ every bit now sits 19.0 ps early (case ``corner_typ``, within one
   PI code but further off than the first logic's -8.5 to 11.5 ps), with six
   lines two codes from the first logic's, because the unrounded codes sit
   near 16.5 and all round the same way. At fast the worst bit improved
   (14.3 against 16.6 ps) with codes up to 4 apart, since the edge line
   trains to 11 in place of 13.

Remainder of a held edge line
   In case ``common_offset_fast_8p0`` (163 ps common offset, 0.3 UI of skew,
   8.0 ps a line code) the edge line is held at 0 and the remainder moves
   every DQ line up, so the latest bit needs line code 34 and is clamped at
   31, 26 ps off, while the others sit 24 to 34 ps early. The plan's check
   of spread plus remainder passes this byte; a held edge line needs spread
   plus twice the remainder. Not repaired: the case is a listed miss.

Lean logic size
   ``make synth`` of the lean logic (the flow bench's synthesis) gives
   13,322 cells, 2,488 flops and 0.251 mm2, against 6,500 cells and 2,100
   flops. Three recorded cuts: registered rotation and slot index in
   gearbox_rx (4,065 to 3,246 flow cells), gated slot and code-group clocks
   (about 1,100 cells), and the registered error count (1,716 to 1,293). The
   training engine maps to about 5,700 cells and 1,122 flops (Yosys to the
   kit's typical Liberty, before buffering) against 2,100 and 610: its
   scratch codes (189 flops), a ring of ten sweep slots (370 flops) and the
   per-sampler Vref logic are the largest parts. At this size the flow
   meets its rows in 32 CPU minutes (flow bench), so the size no longer sets
   CI's cost.

Reference DAC and offset search
-------------------------------

Tree of transmission gates too slow and too large
   A mid-rail gate of the 64:1 tree measured 51 kohm at slow and -40 C. Wider
   gates towards the output brought a 16-code move to 358 ns there, but the
   tree kept its 528 MOSFETs, a quarter of the read deck's devices. The DAC
   is now a fixed rhigh ladder with a 6-bit R-2R (100 kohm) for each output,
   48 MOSFETs in all. It settles more slowly behind its 1.9 pF hold capacitor
   (1.70 us full scale at slow and -40 C), so the sequencer waits 300 clk
   cycles after each code change.

Dwell too short for the R-2R
   With the first dwell of 80 cycles the R-2R was still 0.42 to 0.45 LSB short
   after a 16-code move at typical, and the offset bench would have trimmed
   to a wrong code. At 300 cycles it is within 0.0004 LSB at every corner. The
   offset bench reads the dwell from the sequencer's RTL.

Control vectors lost with their plot
   Vectors made with ``let`` in an ngspice control loop belong to the plot of
   the last analysis and vanished with the next one. The offset deck copies
   them to the const plot after each analysis.

Comparison operators in control lines
   ``>`` and ``<`` in a control ``let`` are redirections, and one run wrote a
   file named ``half)``. The decks use ``gt``, ``lt`` and ``le``.

Held clock sources still set breakpoints
   A pulse source held at 0 V still puts a breakpoint at every edge, so an
   800 ns dwell took 14,600 time points. Its first edge and period now lie
   past the end of the dwell, which takes 80 to 190 points.

Late decisions near the trip at slow
   Near its trip point the sampler's q was at 0.89 of 1.14 V 1 ns after the
   clock edge at slow. Decisions are read just before the next clock edge,
   and only a mid-rail level counts as no decision.

CI cost
-------

The whole CI must stay within 150 CPU minutes so that it can finish on two
cores (170 with the drawn PI). The first schematic lane took 359. Five
rounds of cuts were made, each measured, and the CI run of 24a94d9 took
136.3 CPU minutes. PSP device evaluation sets the cost: about 1.4 ms a
time point for the read deck, 29 of 36 s of a PI transient in the matrix
load.

1. Lane decks. Trap in place of gear and reltol 1e-3 in place of 1e-4 cut
   the typical read from 1909 to 1584 CPU s, the write from 364 to 272 and
   the DQS run from 474 to 379. Figures of the same decks at both settings:
   0 errors in 128 bits each way, read eye 0.9200 against 0.9204 UI and
   419.1 against 419.0 mV, read-deck energy 1.5973 against 1.5974 pJ/bit,
   sampling and edge offsets within 0.2 ps, write eye 0.9104 against
   0.9134 UI. The DQS capture path left the PRBS read for a 21 ns run of its
   own, and the read carries 128 compared bits in 91.3 ns.
2. Sweeps. The PI sweep became one transient that steps the code through
   all 64 codes (26 to 33 CPU minutes a corner against about 38 for 64
   static runs), block decks got a 5 ps step cap (clk_buf 171 to 68 CPU s,
   clk_div 30 to 8, demux4 326 to 205), and the block benches that hold no
   row moved out of the sign-off configuration to ``benches/blocks.toml``.
3. Devices and decisions. The reference DAC went from 528 MOSFETs to 48 (the
   typical read from 1584 to 1247 CPU s), and the offset bench takes one
   clocked decision a trial with a 10 ps cap (85 to 28 CPU s a sample).

Two whole CI runs after these cuts took 216 and 253 CPU minutes. The PI bench and the three reads remain the bulk. The PI cannot take more
than one code a divided period, so its sweep needs at least 160 ns.

4. Solver, model and sweep. ngspice ran its Sparse 1.3 solver in every deck;
   KLU gave the same time points and figures to six digits and cut the
   typical write from 329 to 217 CPU s and the model's block decks from 124
   to 86. The read and DQS decks stay on Sparse, because their operating
   point fails under KLU (a singular matrix at a PSP noise node in the PI
   mixer), and every KLU run that fails its operating point is repeated on
   Sparse and says so. The stressed eye works out the error rate outward
   from the trained instant (39 to 14 CPU s with the same margins). The PI
   sweep drives the weights from the bench and checks pi_dec alone, 739
   against 1659 CPU s at typical for one period a code.

The drawn PI then made the run dearer: with the extraction in the lane the
typical read took 1949 CPU s (1130 on the first schematic PI), and the sweep
holds each code two periods (1349 CPU s at typical). The CI run of a05d12f
took 281.4 CPU minutes, against 170 with the drawn PI.

5. Operating point, phase sources and step caps. A profile of the DQS run
   (647 CPU s at typ) put 97 s in its operating point and two thirds of the
   transient in device evaluation, with 3295 time points in 21.3 ns.

   - The read and DQS decks' operating point failed its direct and gmin
     attempts before source stepping found it. They now go straight to
     source stepping, which gives the same node voltages within 1 mV in
     22 CPU s. KLU still fails there, with or without rshunt, gmin, pivrel
     or a transient operating point.
   - The eight phases came from pulse sources, whose four breakpoints a
     period each restart the step. They set close to half the time points
     of every deck that holds the PI. The phases are now tanh of a sine with
     the pulse's mid-level crossings and 20-80% time, low until a quarter
     period before the first rise (DQS run: 1268 time points against 2271,
     kit-chain outputs within 0.1 ps of rise time and 0.02% of duty).
   - Step caps of 20 ps in the lane decks and the model's clock and pad
     runs, 10 ps in the PI sweep, the PI core deck and the deskew bench
     (5 ps before in the last two), and KLU in the PI sweep and decoder runs.

   Effects measured at typ: the PI sweep's codes moved by 0.87 degree, all
   within 0.05 of each other, with the smooth phases; a 20 ps cap on the
   sweep moved codes by up to 0.37 degree more, so it stays at 10 ps. The
   DQS run's clocks came about 7 ps later (3 ps from the sources), the
   read eye stayed within 0.006 UI and the read energy within 0.1%. The
   deskew steps moved by at most 0.18 ps and the PI core duty by 0.004%.
   Design runs at typ took: read 473 CPU s (1949 in the a05d12f CI run),
   DQS 134 (605), write 97 (260), the lane's codes 52 (157), the PI sweep
   386 with a 20 ps cap and about 760 with 10 ps (1349), decoder check 86
   (234), model bench 147 (235). The deskew fault is aimed at the step row,
   which runs at slow alone.

   With the new phase sources and caps, the clk_buf fault (yb driver a tenth
   wide) no longer left the over-range byte unflagged at slow in the CI run
   of 182d809 (flagged at every corner), but it closed the stressed byte's
   trained eye at fast (0 UI, data clock duty 53.5%; 0.49 UI at slow and
   0.53 at typ). Its entry now names model_eye_width. The catch at slow had
   been narrow before: only slow failed, by one flag.

   CPU seconds depend on how busy the machine is: the same write deck took
   178 CPU s beside seven other simulations and 97 beside four.

   The CI run of 24a94d9 took 136.3 CPU minutes and 26.3 minutes of wall
   time on 8 cores, with nothing else running.

Lane bench
----------

Receive window with the extracted PI at slow
   In the CI run of a05d12f the lane at slow stopped on its own check: 15
   word edges fell in the read window, where the deck's timing gives 16.
   With the extracted PI the receive dividers start one data-clock edge
   later at slow, and the first word edge came at 15.36 ns, so the sixteenth
   (90.36 ns) fell past the window's end at 90 ns. The windows now close 3 ns
   after their last word edge is due in place of 2 ns, which holds exactly
   16 (or 2) edges for any first edge from 13 to 16 ns, and the read runs
   1 ns longer.

Read latency taken on the first word at slow
   In the CI run of 182d809 the lane at slow stopped on its latency check
   (bits found 10 into the sent stream, 9 expected) with 0 of 128 bits
   wrong. Its first word edge came at 14.1 ns, so the y_d edge four back
   from it, which the check took as the first word's first sampling
   instant, fell near 8.4 ns, just after the PI's move to its code at slow,
   where the edge count no longer follows the word. The latency is now
   taken on the last word of the window and counted back by whole words;
   the same run's read then aligns at 10 bits with 0 errors, and a test
   with an extra y_d edge before the first word covers it.

PI code loaded after reset
   The PI leaves reset at code 0 and loads its code two divided periods
   later, which moves the data clock by up to a period near 7 ns (8.3 ns at
   slow). At slow, with code 46, the first read word was sampled partly
   before the move and 2 of 128 bits were wrong. The latency check caught it
   (alignment found 2 bits off the deck's timing). The compared windows now
   open at 13 ns, which costs 5 ns of every receive run.

Write latency constant
   The write analysis first assumed that bit 0 leaves five ck800 periods
   after the ck200tx edge, and the new latency check put the eye centre
   402 ps after the bit left against 1162 ps expected. The serialiser takes
   four periods, and mux2 with the driver about 0.5 ns at typical. Both are
   constants of the bench now and are checked on every run.

Eye against the sent bits
   The crossing-based eye gave 0.933 UI and 421 mV on the typical read, the
   fold against the aligned sent bits 0.920 UI and 419 mV on the same run.

Sampler and secondary ESD
-------------------------

Kickback through the secondary resistor
   With the pad fed through 60 ohm, pad_esd and the 108 ohm secondary
   resistor, the sampler's kickback peaks at 13 to 19 mV at its input and
   moves its trip point by up to 14.5 mV, worst at a 0.80 V reference. The
   input dummies cancelled it only with the old 1 kohm and 200 fF reference
   feed. Vref training removes the static part, and the sampler bench finds
   the trip point before it steps 5 mV about it. A 202 ohm first version gave
   22 mV peaks and was dropped.

Double-tail latch
   A double-tail sampler with a complementary first stage resolved in 550 to
   620 ps at slow and -40 C, but at a 0.80 V reference the hold devices'
   coupling from the fast-falling first stage reversed every decision. The
   sampler is now an nmos StrongARM with a pmos dynamic preamplifier into its
   integration nodes.

Latch near threshold at 1.14 V and -40 C
   At slow and -40 C the latch regenerates near 0.6 V, where both latch
   pairs sit close to threshold (Vtn plus Vtp is about 1.05 V), which takes
   250 to 300 ps of the 727 ps resolve time. This case stays open
   (``sampler_low_reference``).

R-2R switch size
   Small R-2R switches gave 0.67 LSB of DNL. Switches of 4u (pmos) and 2u
   (nmos) bring it to 0.18 LSB.

DAC bench power
   Samplers clocked high at the DC operating point sit balanced and draw
   current, which inflated the DAC bench's ladder power. The DAC has its own
   ammeter now.

Control-language vectors
   In an ngspice control block, ``vector(n)`` holds 0 to n-1, not zeros, and
   an index with spaces inside the brackets is misread.

Input stage starved at 1.14 V and -40 C
   With the 2.4/0.3 um input pair and a 2 um tail, dp and dn took about
   250 ps to fall at a mid-rail reference, and xp and xn followed them down
   to about 0.6 V with only 40 to 60 mV between them. There both latch pairs
   sit near threshold and the split grew with a time constant of 75 to
   100 ps, so a 5 mV step took 727 ps. The input pairs are now 3.6/0.2 um (nmos) and
   2.7/0.2 um (pmos), which keeps their gate areas and sigmas and about
   doubles their current, and the tail is 4 um. The latch now splits further
   before it reaches its slow region, and ``signoff run signoff/sampler.toml``
   (schematic) gives 549 ps at slow and -40 C. A 6 um tail was no faster and
   added clock load and kickback. The wider pairs raise the kick at the
   secondary clamp from 14.9 to 20.2 mV at typical, and the trip point at a
   0.80 V reference moves from 11.5 to 16.5 mV, which the Vref training
   takes out.

Wider latch devices
   Latch nmos of 1.5 and 2 um resolved later than 1 um, and at 2 um a step at
   mid-rail was read wrong, because the latch's own capacitance is most of
   the load on xp and xn. A 1 um latch pmos was slower too. The latch nmos is
   0.7 um, which resolved 15 to 30 ps sooner than 1 um at slow and -40 C.

Smaller preamplifier reset devices
   Reset devices of 0.15 um in place of 0.4 um gained nothing at slow and
   -40 C (3 ps later at mid-rail), so they stay at 0.4 um. At a mid-rail
   reference the pmos pair charges ap and an too slowly to help within the
   first 300 ps, whatever their starting level.

NAND SR latch
   A NAND SR latch behind a second inverter on each side removed the stacked
   pmos, but its stacked nmos put q 82 ps behind qb at slow and -40 C. Each
   output now has its own pull-up from the second inverter and pull-down from
   the first, with a 0.15/0.3 um keeper, and q and qb cross within 30 to
   60 ps of each other.

Sampler bench run time
   With the new sampler's first sizes the bench took 222 CPU s at typical,
   most of it in the demux and its two dividers. q drives only the demux's
   first shift flop, so that flop and its clock chain now stand in for the
   demux. At typical the worst resolve time moved by under 1 ps and single
   cases by up to 5 ps, and the four corners of signoff/sampler.toml take
   about 250 CPU s.

Data clock duty
---------------

Rising input slower through clk_buf
   At slow the pi bench read the sampler clocks at 48.1 to 52.0% while the
   PI's own outputs read 49.0 to 50.3%. In a run of the pi sweep deck held
   at PI code 0 and deskew code 16 (schematic PI, slow), ck_data at 49.35%
   left the deskew line at 49.1% and reached y_d at 48.5%, and y_d rose
   51.7% of a period after yb_d. The line moved the duty by less than 0.3%.
   clk_buf passed a rising input 12 ps (y_d) and 17 ps (yb_d) later than a
   falling one, through the split inverter's 0.5u nmos and the transmission
   gate's rising transfer. In this kit a pmos of twice the nmos width is the
   stronger device: a 1u/2u inverter trips 8 to 26 mV above mid-supply over
   the five corners, and a 1u/1.4u one within 3 mV of it. A 0.6u split
   nmos and a 1.4u gate pmos take the difference out at no cost in power.
   The same held run then gave y_d 49.4% and a yb_d to y_d spacing of
   50.7%.

Stand-in source of the deskew bench
   The deskew bench drove the line from a 1u/2u inverter, from which the
   line and buffer added 0.3 to 0.6% of duty at slow (codes 0 and 31),
   against -0.2 to 0% from a 1u/1.4u source like the output stage of the
   PI's converter. A 2.4u pmos in xo1 centred the line on the 1u/2u source
   and left it 0.7% low behind a 1u/1.4u one, so the line was kept and the
   bench's source now copies the converter's output stage. Its own duty
   (near 49.5% at slow) is printed beside the sampler clocks'.

Code 16 reads high
   The deskew bench reads each code two periods after it is set. At 16 all
   five code bits move, and the sampler clock duty reads 0.3 to 0.55% above
   its neighbours at every corner. Held at code 16 from the start with the
   bench's loads, the line and buffer gave 49.6% at slow against 50.3% in
   the stepped bench (both with the 1u/2u source and the former clk_buf),
   so the step reads a
   transient, not the held duty.

Lane start and read power
-------------------------

Supplies ramped inside the transient
   To start the lane decks at every corner without an operating-point
   search, we tried an operating point with every supply and source at 0 V,
   supplies and control levels that rise over 0.2 ns inside the transient,
   and every stimulus moved 0.5 ns later. The reference DAC's hold
   capacitors were started at their levels from the model's block runs with
   ``.ic``, because the R-2R outputs settle with a time constant of about
   190 ns. At ss, 1.14 V and -40 C the DQS deck started and ran its first
   3 ns in 76 s. At typ the same deck stalled about 0.25 ns after the
   supplies were up. Near 0.45 ns, while pi_dec's registers and the DQS
   demuxes left their power-up levels, the step fell to 10 to 40 fs, and a
   5 ns run had reached 0.47 ns after 900 CPU s. Gear, phases running from
   time 0, a 1 Gohm shunt on every node and a 1 ns rise (stalled near
   0.97 ns) all stalled the same way. The decks went back to their
   operating point by source stepping, which at first failed at ss,
   1.14 V, -40 C (below) until every node was shunted.

Other operating-point searches at ss, 1.14 V, -40 C
   The DQS deck with ngspice's whole search (direct, gmin stepping, source
   stepping) was still in dynamic gmin stepping after 200 s. ngspice's
   transient operating point (``.optran 0 0 0 10p 1n 0``) gave the same
   state as source stepping at typ (vref_a 605.2 mV, vref_s 600.0 mV), but
   the DQS deck took 90 CPU s to 0.3 ns with it, and at ss, 1.14 V, -40 C
   it had not finished after 250 s. In ``make lane-crossed`` on 7c3ea4a
   both receive decks failed at slow_cold: source stepping failed, and
   ngspice's own transient operating point then stopped with "timestep too
   small" at the initial point in the DQS pad's diodevdd_2kv, with node
   voltages NaN. The write passed there, and the whole lane passed at
   fast_hot.

Shunt on every node
   At -40 C the leakage of an off device is orders of magnitude below its
   value at typ, so nodes held only by off devices (transmission-gate
   middles, switched deskew loads, idle latch nodes) leave the matrix close
   to singular while source stepping lowers the sources. With a 1 Tohm
   shunt from every node to ground (``rshunt``) source stepping still
   failed on the DQS deck at slow_cold. With 10 Gohm it found the operating
   point of the DQS deck in 46 CPU s and of the read deck in 38, and at typ
   the DQS deck's in 19 CPU s, where without it source stepping fails there
   too and ngspice falls back to its transient operating point. The shunt
   draws 0.1 nA a volt a node, far below a microwatt over the whole deck.
   Both receive decks now carry it, and the whole lane at slow_cold passed
   on 6f87048 (old PI, new sampler and clk_buf, 0 errors in 128 bits each
   way, read eye 0.922 UI and 417 mV).

Read power counted twice
   The datasheet's energy table took each block's power as the sum of the
   read and DQS decks' ammeters and then listed the DQS path again, so its
   column came to 5.36 mW against the 4.78 mW behind read_energy_pj. The
   lane now prints each path block (deskew, clk_buf, sampler, demux4) as a
   data share from the read deck and a DQS share from the strobe deck. The
   PI with pi_dec, the receive dividers and the reference DAC are printed
   as shared, because one copy serves both paths and only the read deck
   charges it. The shares add up to ``read_power_mw``.

Halved PI bias
--------------

We halved the unit current (three 4 um fingers, about 30 uA at typical),
doubled the mixer load resistor and halved its capacitor, and sized the
converter tails from duty runs at slow_cold. The entries below are the
failures met on the way.

Schematic fingers against the drawn ones
   The schematic gave the unit sources 24u ng=1 and the converter tails
   64u ng=1, while the layout draws 4 um fingers, and LVS compares only the
   total width. The drawn finger's threshold at slow is about 50 mV higher,
   so at typical a schematic tail carried 256 uA against 174 uA drawn, and
   the knee copy in bench pi, built from the schematic line, placed the knee
   about 52 mV too high (``unit_margin_v`` -0.009 V at slow on the
   extraction). Every device in the schematic now carries the drawn finger
   count, junction areas are left to the model so that they follow ``ng``,
   and the knee copy takes ``w``, ``l`` and ``ng`` from the unit source line.
   A unit source line without ``ng`` stops the bench.

Converter too slow for the smaller tails
   With eight 4 um tail fingers (63 uA at slow_cold), the old 4u input pairs
   and mirrors and a 1.2u output pull-up, the schematic's worst duty was 49.7
   to 50.4% at typ, fast, slow_cold and fast_hot, but the extracted PI read
   58.4% on code 44 at slow_cold (bench core). After the jump from code 4 to 44 the data
   mixer loses a crossing and its first half period is short (0.55 ns), and
   with about 0.5 ns of converter delay the edge pair that the bench reads
   still fell on it. Pairs and mirrors of 2u ng=2 halve the load on each tail
   and on the mixer. With the pull-up back at 1.4u the extracted duty is
   48.6 to 50.8% at the five corners. Twelve tail fingers with the 4u pairs also passed (49.3 to 51.0%
   at slow_cold) but cost 0.19 mW more at typical.

Edge clock stepping back at slow_cold
   The stepped sweep on the extracted PI at slow_cold gave a smallest data
   step of 0.92 degree but an edge-clock step of -0.83 degree (codes 30 to
   31), with 13.3 degrees of INL and steps up to 16.3 degrees beside the pure
   phases. We held codes 12 to 18 for five periods each and read them one,
   two and three periods after the change. The edge stepped 14 to 15 by
   -0.17, 1.34 and 2.40 degrees and 17 to 18 by -0.73, 1.07 and 2.28, so the
   code is still settling when the sweep reads it. The unevenness left after
   three periods (steps of 2.3 to 12.3 degrees) is the converter's delay
   following the mixer slope. Twelve tail fingers moved the two one-period
   steps to +0.65 and +0.10 degree at 0.19 mW more at typical, which we did
   not take. The crossed corners hold no row of the specification, and this
   stays open.

Schematic against extracted power
   With the drawn fingers in the schematic, both PIs sit on the same bias
   (the knee copy reads 0.0648 V at typical on both), yet the extracted PI
   draws 1679 uW in bench pi at typical against 1466 uW for the schematic
   (14.5% more), and 1666 against 1510 uW in bench core (10.4%). The
   difference is the drawn wiring that the 800 MHz lines charge, about
   185 fF at 1.2 V. A drawn block carries no estimated wire loads in its
   schematic, so the gap can only shrink in the drawing, and it stays open.

Compact PI floorplan
--------------------

Phase lines across both mixers
   The first drawing placed the two mixers side by side under one phase
   bus, so every phase line crossed both mixers (34 to 36 fF) and the
   steering gate lines were drawn to the full span to match (28 fF each).
   The 800 MHz CMOS nets carried 622 fF in all. The mixers are now stacked,
   the upper one mirrored, about a channel that holds the eight phase
   buffers. Even phases feed only the first two mux columns and odd phases
   only the last two, so an even and an odd line share each of four tracks
   and every line is about 30 um long. Each steering device sits under its
   own mux output, and the four gate lines are alike by construction. The
   CMOS nets now carry 233 fF (``python3 -m altstrobe.netcap`` on
   ``signoff extract``, commit 2f74295).

Phase drops through the select tracks
   With the select tracks above the mux row, every phase drop crossed them
   on its way to the channel, and the CMOS nets came to 254 fF. The selects
   now run under the mux row, between it and the gate track, which brought
   the total to 237 fF and the block to 11,836 um2.

Mixer outputs side by side
   The two load lines first rose 0.8 um apart at the right end of the rows
   and the converter inputs ran 30 um across to them. Their mutual
   capacitance was 10.6 fF, which a differential signal sees twice. The
   lines now rise 2 um apart in a gap between the third and fourth mux
   column, straight above the loads, and the converter sits beside the
   loads. The mutual capacitance is 4.1 fF.

Overlapping vias at a phase buffer
   A buffer output placed 0.05 um from a mixer drop of the same line gave
   two overlapping Via2 cuts (V2.a, V2.b). The buffer search now accepts a
   drop of the same net only at the same x or at least 0.45 um away.

Notch in TopMetal1 at the load islands
   The load caps' top plates come down to their resistor heads, and the
   strap left a 0.33 um notch against the plate's own TopMetal1 (TM1.b,
   four errors). The strap is drawn up to the plate.

Smallest step on the extracted PI at slow
   With the new sizes and 1u/2u phase buffers the schematic reads a smallest
   step of 4.42 degrees at slow (INL 5.81 degrees), and the extraction of
   commit 2f74295 reads 2.17 degrees (INL 8.56), so the target of one degree
   is not met. At typ the two read 4.70 and 3.05 degrees. With the 2u
   converter pairs (commit f354559) the extraction reads 1.96 degrees at
   slow (INL 8.37). The small steps sit just after a pure phase (codes 8 and 13
   to 14), and the steps across it are 10 to 12 degrees against 8.4 on the
   schematic. On the first 20 codes, removing all wiring capacitance from
   the tails moved the smallest step from 2.17 to 1.65 degrees, and from the
   mixer outputs to 2.33 degrees. The converter reads 446 ps of delay
   against 325 ps on the schematic, and removing the converter's or the
   CMOS nets' wiring moved the edges out of the sweep's read windows, so
   those two groups were not measured. This is open.

Data clock duty after the jump to code 44 at slow_cold
   On the extraction of commit 2f74295, pi_core reads ck_data at 57.0% at
   slow_cold for code 44, which it reads 1.75 ns after the change from code
   4 (the other four corners read 49.1 to 50.6%). The same deck with the
   schematic PI reads 50.4%. Read again one period later, the extraction
   gives 51.1% and stays there. The data mixer's outputs carry a mean
   differential offset of 0.14 V in the period after the change and 0.10 V
   in the next, and ck_edge loses a pulse near 9.5 ns. Removing the wiring
   capacitance of any one group (static lines, CMOS nets, mixer outputs and
   tails, or the converters) brings the read to 50.4 to 51.0%, so the
   recovery after a large code step ends just after the read. With the
   converter's pairs and mirrors at 2u (commit 5889c92) the whole pi
   configuration passes on commit f354559, with duty cycles of 48.6 to 50.7%
   at the five corners.
