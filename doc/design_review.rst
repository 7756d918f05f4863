Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each fault below was shown
with a worked case, and the plan was changed. No limit was eased. A second
reading of the plan added cases C1 to C6, which were worked by hand. The first
schematic lane was then reviewed by reading its netlists, benches and
measurement code and by running its shortest benches (S1 to S14), and the
changed plan once more (T1 to T5). The drawn PI and the lane trained by the
logic were reviewed next (U1 to U13), and the plan changed after that review
was read again (V1 to V5).

A case whose part is not built yet, or whose test still misses, is kept in
``signoff/pending`` under its own key. "Logic bench" below means the command
bench ``logic`` (cocotb and Icarus around the behavioural lane of the model),
and its case names are those it prints.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Sweeping each bit's own deskew line cannot find both eye edges (the
       line spans 0.40 UI at fast, the eye is wider), so every code passes and
       a healthy bit is flagged.
     - Timing centring by a PI sweep over a whole period with the loop
       frozen, deskew codes from the window centres.
     - Logic bench cases ``corner_typ``, ``corner_slow``, ``corner_fast`` and
       ``stressed_byte`` (0.3 UI byte trains unflagged), ``over_range_typ``,
       ``_slow`` and ``_fast`` (flagged). Row overrange_flag on the model
       bench at every corner.
   * - R2
     - high
     - Common offsets (DQS to DQ about 40 ps, DQS sampler offset about 12 ps,
       PI edge-to-data error up to 111 ps) use up half the range of a DQ line
       held against an edge line fixed at code 16.
     - The edge line's code is trained for the byte, so the DQ lines keep
       their range for the spread between bits.
     - Logic bench case ``stressed_byte`` (163 ps common offset and 0.3 UI
       spread). The model bench prints the trained edge and DQ codes.
   * - R3
     - high
     - A loop latency of 3 or more clk cycles gives a limit cycle of 2D+1
       codes, so a 4-code lock window is never met.
     - Votes summed over 8 cycles, lock at two codes either way for 16
       updates, eighth-code steps in track.
     - Logic bench: lock within the time-out at each corner (35 to 47
       updates), code spread printed; ``doc/training_trace.png``.
   * - R4
     - high
     - Track mode running through writes and idle time walks the code on
       sampler offsets at the termination midpoint.
     - A read window, delayed with the votes, freezes code and integrator
       outside reads.
     - Logic bench case ``write_idle_read`` (DQS sampler offsets of opposite
       sign, code moved 0 over 600 idle cycles).
   * - R5
     - high
     - A missing or static DQS gives a zero net vote and passes lock.
     - Strobe check after lock, a quarter period each way, else "no strobe".
     - Logic bench cases ``strobe_high``, ``strobe_low`` and
       ``strobe_midpoint``, each flagged.
   * - R6
     - high
     - A binary code through a static decoder (31 to 32, 63 to 0) briefly
       shows codes half a period away, and the dividers count an extra cycle.
     - Gray code at the PI port, one weight unit a step, handover at full
       weight, decoder outputs retimed on the PI's own divided clock.
     - ``pi_step`` bench (``make pi_step``, outside the sign-off run): slips
       = 0 at typical. The ``pi`` bench steps the Gray code through every
       code and back to 0 in one transient at every corner.
   * - R7
     - high
     - A 4-entry receive FIFO read two entries at a time cannot carry the
       rate with two-flop pointer synchronisers.
     - gearbox_rx pairs 8-bit words into 16-bit entries at ck100_rx, 8 entries.
     - Logic bench case ``fifo_phase_sweep``: 4182 entries with the receive
       clock phase swept over 21 ns, none lost or repeated.
   * - R8
     - high
     - Nothing aligns the 16-bit read word, and a self-seeded checker passes
       at every rotation.
     - Dividers and the PI retiming have a reset. Word alignment against the
       sender's PRBS7 over 16 slip positions.
     - Logic bench case ``word_offsets`` (all 16 offsets aligned, 0 errors).
       The lane checks its alignment against the latency of its decks (S2).
   * - R9
     - high
     - The agreement row compared a 1e-12 model eye with the noiseless
       transistor eye, 36% apart even with both right.
     - A matched model eye with the lane's own patterns and no jitter terms.
     - Row model_agreement on the lane bench at every corner.
   * - R10
     - medium
     - A transistor Vref search on PRBS7 for 20 mismatch samples costs more
       CPU than the whole CI aim.
     - Static trip searches on transistors, the PRBS7 sweep on the model.
     - Bench ``offset`` (row residual_offset, 20 samples a corner).
   * - R11
     - medium
     - The deskew step ratio between slow and fast is about 2.6, and loads on
       nodes of one polarity add duty-cycle error.
     - Fast unit between 7.1 and 9.6 ps, loads in equal pairs on odd and even
       nodes, a duty-cycle term in the timing budget.
     - Rows deskew_range, deskew_step and deskew_monotonic; the deskew and pi
       benches print the duty cycle of their outputs at every code.
   * - C1
     - high
     - Deskew codes from a table measured at the corner, which a chip does
       not know. A fast table on slow silicon puts a bit 158 ps late.
     - train_seq measures each line's step on chip (see T1).
     - Logic bench cases ``corner_slow`` and ``corner_fast``: no table of the
       corner in the logic.
   * - C2
     - high
     - gearbox_rx can start a word at any of 16 bit positions, and a bit-slip
       of 8 positions misses half of them.
     - The bit-slip spans 16 positions across two entries, against a
       reference tied to the sender's word start.
     - Logic bench case ``word_offsets``.
   * - C3
     - high
     - The Gray bits change on clk while the PI's divided clock samples the
       decoder, so a decode can hold a code 7 steps away.
     - Two flops a Gray bit on the PI's divided clock, then the decoder, then
       retiming flops.
     - ``pi_step`` bench: the code moved at 8 phases against ph0, slips = 0
       at typical.
   * - C4
     - high
     - Votes reach the loop up to 4 clk cycles after sampling, so a window
       asserted at the pads accepts votes of idle DQS.
     - A valid mask of one bit a DQS sample, delayed with the votes.
     - Logic bench case ``bursts_every_alignment`` (see T4).
   * - C5
     - high
     - With a 52% DQS the loop can rest half a period away, and the strobe
       check then reads the inverse pattern and flags a good strobe.
     - On exactly the inverse pattern, move the code by 32 and repeat lock
       and check once.
     - Logic bench case ``strobe_half_period``: the check saw the inverse,
       moved 32 and relocked.
   * - C6
     - high
     - At slow the deskew range exceeds one UI, so a bit with 670 ps of skew
       trains on its neighbour's window and is not flagged.
     - After word alignment, one UI for each slip position by which a bit
       differs from the byte, then the range check.
     - Logic bench case ``over_range_slow`` (one bit 1.1 UI late, flagged).

First schematic lane
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - The eye took width from threshold crossings and height from samples
       sorted by their own voltage, so 160 PRBS7 bits with isolated ones at
       0.5 V against 0.6 V read as 1.000 UI and 400 mV.
     - The waveform is folded against the aligned sent bits. Height is the
       lowest sent one less the highest sent zero, width the span of phases
       where it stays positive.
     - ``tests/test_measure.py`` (the review's case reads closed). The read
       and write eyes and the model's matched eye use this measure.
   * - S2
     - high
     - Aggressors were shifts of the victim's PRBS7, and the aligner took any
       offset, so an aggressor sent to the DRAM read 0 errors.
     - Aggressors on PRBS15. The lane prints the offset it finds and fails
       when it departs from the latency its decks set.
     - ``tests/test_lane.py``: an aggressor stream fails to align, a one-word
       late read and a two-bit late write fail the latency check.
   * - S3
     - high
     - At slow and -40 C the nmos-input sampler decides nothing at 0.40 V
       and gets 2 mV steps wrong at 0.57 V.
     - Complementary input stage.
     - Sampler bench at the DAC's end points and mid code at every corner and
       slow at -40 C. See ``signoff/pending`` for what still misses.
   * - S4
     - high
     - A Vref sweep on PRBS7 finds no eye edge inside the DAC span.
     - Offset search at the idle pad (termination midpoint), binary, with a
       dwell for the DAC.
     - Bench ``offset`` (row residual_offset); logic bench case
       ``vref_offsets`` (30 mV trained to 2.2 mV, a 250 mV offset flagged).
   * - S5
     - high
     - The PI's single-ended converter gives 57.7 to 60.8% duty at slow and
       -40 C.
     - Differential converter front end.
     - Mended: two 5-transistor amplifiers of opposite polarity in each
       converter. Row ``pi_duty`` of ``signoff/pi.toml`` holds both outputs
       within 48 to 52% on held codes on the extracted PI at typ, slow,
       fast, slow_cold and fast_hot. The sampler-clock duty after deskew and
       clk_buf is read by the ``pi`` sweep: 48.53 to 51.57% at slow on the
       extracted PI after clk_buf's rising-input path was matched to its
       falling one (datasheet, Phase interpolator and Crossed corners).
   * - S6
     - medium
     - The PI's unit sources lose saturation margin at slow.
     - Lower saturation voltage or wider steering devices.
     - Unit sources 24u/0.5u, steering 6u, switches 2u, make-before-break
       weight drivers. The ``pi`` bench prints ``unit_margin_v`` against a
       knee copy of the drawn unit (three 4 um fingers since U2): +0.124 V
       at slow on the extracted PI. The earlier -0.009 V came from a knee
       copy of one 24 um finger (U2).
   * - S7
     - medium
     - PI benches fed ideal phases exactly 45 degrees apart and loaded the
       outputs with 3 fF.
     - Phases from kit inverter chains with a few ps of spacing error, the
       real deskew line on each output.
     - ``pi`` bench (one stepped transient a corner) and the lane's read
       deck, both through ``benches/parts/phases.spice``.
   * - S8
     - medium
     - The reference DAC's gate tree settled in about 1.7 us at slow and
       -40 C, and a search that reads too soon lands on a wrong code.
     - An R-2R from a fixed ladder (48 MOSFETs in place of 528), and a dwell
       of 300 clk cycles in the sequencer.
     - ``vref_dac`` bench prints settling at each corner and at slow and
       -40 C; the ``offset`` bench runs the search with the sequencer's dwell
       and prints what is left unsettled.
   * - S9
     - medium
     - The sampler gates sat on the pad behind the primary diodes only.
     - Secondary ESD stage (series rppd and small kit diodes).
     - ``esd_secondary`` in the lane's read and strobe decks; the read eye is
       measured at its output.
   * - S10
     - high
     - CI took 359 CPU minutes, which cannot finish on 2 cores in 120 minutes.
     - Trap and reltol 1e-3 in the lane decks (comparison recorded in the
       design notes), the DQS path in its own short run, one stepped PI
       transient, 5 ps caps, block benches that hold no row outside the
       sign-off run, a smaller DAC.
     - ``.ci/run`` prints its CPU and wall time: 136.3 CPU minutes in the
       CI run of 24a94d9, against 170 with the drawn PI.
   * - S11
     - medium
     - The lane's measurement code had no known-answer tests.
     - Synthetic waveforms with ideal clocks, a known PRBS, 1 mA an ammeter.
     - ``tests/test_lane.py`` and ``tests/test_measure.py`` (0.75 pJ/bit a
       block, swapped pair, stuck output, missing or garbled file).
   * - S12
     - medium
     - The sign-off lane read ``ALTSTROBE_BEHAVIOURAL`` from the
       environment and could run on stand-ins.
     - Stand-ins only through ``make lane-behavioural`` and a configuration
       outside ``signoff/``, with figures under other names.
     - ``tests/test_lane.py``: the sign-off lane exits non-zero with the
       variable set.
   * - S13
     - high
     - ``make lane`` on a second machine ran past the bench's own time limit.
     - The read's cost cut as in S10, the project's time-outs in seconds
       removed, the sign-off's minutes kept as the outer guard.
     - ``make lane`` at typical; its CPU figures in the datasheet.
   * - S14
     - medium
     - ``make test`` on a fresh clone stopped at "No module named pytest".
     - ``requirements.txt`` and one pip step that ``make lane``,
       ``make pytest`` and ``make test`` depend on.
     - ``.ci/run`` calls ``make test`` with an empty HOME.

Changed plan
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - high
     - A step measured from two deskew codes wraps modulo one UI at slow and
       reads to one PI code at fast.
     - Five codes (0, 8, 16, 24, 31), each move under 16 PI codes, a fitted
       line; the edge line's step from where the DQS samplers change.
     - Logic bench cases ``corner_slow`` and ``corner_fast``: steps within
       10% of the model's. See ``signoff/pending`` for the fast case.
   * - T2
     - high
     - A sweep of 20 codes each way sees no window whole with 163 ps of
       common offset; a 111 ps PI edge-to-data error eats a DQ line's range.
     - Sweep a whole period; 30 ps design target for the PI's edge-to-data
       error.
     - Logic bench case ``stressed_byte``; the ``pi`` bench prints the
       edge-to-data error at every code (at most 5.9 ps on the extracted
       PI, at slow).
   * - T3
     - medium
     - With the loop frozen at the lock code, every DQ sampler sits the
       byte-wide offset from its centre through word alignment.
     - Centring ends by moving the PI code by the byte-wide offset and the
       edge line the same time the other way.
     - Logic bench: each bit's centre error after training printed, within
       one PI code (``corner_*`` and ``stressed_byte``).
   * - T4
     - medium
     - A burst straddling two vote words either loses its votes or lets idle
       samples vote, and the code walks.
     - A valid mask of one bit a DQS sample, and a read gate that finds the
       preamble's first rising edge.
     - Logic bench case ``bursts_every_alignment``: 1000 bursts at every
       alignment with idle DQS and one-sided sampler offsets, largest code
       move 1.
   * - T5
     - medium
     - The CPU table did not close.
     - Rebuilt on measured rates.
     - ``.ci/run`` prints CPU and wall time; CPU by bench and corner in the
       datasheet. Within the ceiling since the run of 24a94d9 (136.3 of 170).

Drawn PI and trained lane
-------------------------

The lane as landed (extracted PI, codes from the logic on the model, 17 of
21 locked items met) was reviewed by two reviewers, one for the circuits and
one for the logic. They read its netlists, layout script, RTL and benches,
and ran the PI core deck with and without its extracted wiring, the sampler
at slow and -40 C, logic bench cases of their own, a trial synthesis of the
RTL in the stock flow, and the lane on a fresh clone as a new user would.
The figures below come from those runs. Circuit figures are from the
schematic with the extracted PI unless a row says otherwise, and logic
figures are from the behavioural lane of the model.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - U1
     - high
     - The extracted PI stretches its 800 MHz CMOS lines across the block
       (eight phase buses of 34 to 36 fF, and eight steering-gate lines of
       28 fF drawn to the full span to match them) and drives them with
       schematic-sized gates (1/2 um inverters behind two transmission gates
       in series). At slow and code 0 the steering-gate edge is 140 ps
       against 50 ps with the wiring removed, the phase-line edge 110 against
       40 ps, and the tail node's minimum 0.126 against 0.179 V. The wiring
       costs 0.70 mW at typ (3.21 mW extracted, 2.51 without wiring), and the
       smallest step at slow falls from 3.72 degrees on the schematic to
       0.52.
     - Compact floorplan with the phase buffers between the two mixers and
       each phase mux beside its steering pair. Lines are matched by symmetry
       rather than by length, and the mux output gates are sized for the
       drawn load.
     - Compact floorplan (``layout/pi.py``): 11,284 um2 against 27,836, and
       228 fF on the 800 MHz CMOS nets against 622 (``altstrobe.netcap`` on
       the extraction, datasheet Drawn PI). The ``pi`` bench gives the
       power at typ and the smallest step at slow, extracted against
       schematic (datasheet Phase interpolator). The smallest step at slow
       is 1.96 degrees extracted against 4.18 on the schematic, outside the
       one degree aimed at, and stays open (``pi_drawn_step``).
   * - U2
     - high
     - The PI schematic does not describe the drawn devices. It gives the
       unit sources and the converter tails as one finger each (24 um and
       64 um), where the layout draws 4 um fingers, so the drawn unit's
       threshold at slow is 0.254 V against 0.202 V, and a converter tail at
       typ carries 174 uA drawn against 256 uA in the schematic. LVS passes
       because it compares total width. The ``pi`` bench builds its knee copy
       from the schematic, so unit_margin_v (-0.009 V at slow) is about
       52 mV optimistic, and the bias node 24 mV higher (S6) is not the
       cause.
     - The schematic carries the drawn fingers (ng), the knee copy takes
       the drawn geometry, and the datasheet gives the corrected cause.
     - ``cells/pi.spice`` gives every device its drawn fingers (unit
       sources w=12u ng=3, tails w=32u ng=8), and the ``pi`` bench's knee
       copy takes w, l and ng of the unit source and prints unit_margin_v
       at every corner (0.124 V at slow, extracted). The extracted PI
       draws 14.5% more than the schematic at typ in the ``pi`` bench
       (10.4% in ``pi_core``), all of it wiring on the same bias, and that
       stays open (``pi_drawn_power``).
   * - U3
     - medium
     - Of the extracted PI's 3.21 mW at typ, 2.11 mW is bias (16 unit
       sources at 64 uA and four converter tails at 167 uA). The PI takes
       2.0 of the lane's 2.99 pJ/bit, and energy per bit is the design
       concern.
     - Unit current halved, with the load resistor doubled and its capacitor
       halved to keep the swing and RC. Converter tails sized from a duty
       run at slow and -40 C. With U1 the PI budget is 2.2 mW and the read
       about 2.35 pJ/bit (V5).
     - Unit sources at about 30 uA with the load rppd doubled and the load
       capacitor halved, tails from a duty run at slow_cold (eight 4 um
       fingers, 2u converter pairs). The ``pi`` bench, the lane's read
       energy at typ and ``pi_duty`` at five corners (``signoff/pi.toml``)
       cover it. Figures in the datasheet (Phase interpolator, Read energy
       by block).
   * - U4
     - medium
     - At slow and -40 C the sampler resolves 5 mV in 727 ps at mid-rail and
       715 ps at 0.40 V, against 625 ps. Near threshold at mid-rail the
       1/0.5 um latch regenerates with a time constant of 74 to 99 ps, qb
       follows q 80 ps later through the stacked pmos of the SR latch, and
       the reset devices kick the pmos preamplifier to -0.11 V, where it
       still sits 200 ps later.
     - NAND-type SR latch without stacked pmos, wider clocked tail and latch
       devices, smaller reset devices on the preamplifier.
     - Push-pull output latch with a keeper, wider input pairs at the same
       gate area, 4 um tail, 0.7 um latch nmos. Rows ``sampler_resolve`` and
       ``sampler_errors`` of ``signoff/sampler.toml`` at typ, slow, fast and
       slow_cold (548.5 ps worst at slow_cold), run in CI.
   * - U5
     - medium
     - Case ``corner_slow`` (a listed miss, centre error -15.5 to -25.5 ps)
       fails on its own reference. The behavioural lane's output latency
       jumps from one period to two when the reference shifts the data by
       -265.6 ps, so every line's early edge reads -265 ps against a true
       -280 to -295 ps. With the latency held, the same codes sit 2.5 to
       15.5 ps late of centre, inside one PI code.
     - The case's reference holds the latency (or moves the clock rather
       than the data), and has a known-answer test of its own.
     - Logic bench case ``corner_slow``, and a pytest of the case's
       reference on a lane with a known eye centre.
   * - U6
     - high
     - Strobe lock swept over one period at typ in 40 ps launch steps times
       out at 4 of 32 phases (-500, -300, +20 and +460 ps). At +20 ps the
       code cycles 34, 37, 34 without end, because the lock reference is
       reset to the code that left the window, which is an extreme of a
       limit cycle 4 codes peak to peak.
     - Lock declared on the spread of the last 16 updates, taken modulo 64
       (V2). The reason the limit cycle exceeds one code either way with
       burst-fed votes is to be found.
     - Logic bench case ``lock_every_phase``.
   * - U7
     - high
     - The sequencer does not own the loop mode. A re-alignment requested
       without the mode override leaves the loop frozen (0 codes moved
       against 9.9 of drift, and errors follow). A retrain with the track
       override written back to the register centres with the loop
       tracking and ends in deskew_fail, and FAILED then leaves every line
       at 31 and every reference at 52 (+115 mV).
     - The mode override is ignored while busy, the mode in force before a
       partial step is restored after it, and FAILED restores the lines and
       references.
     - Logic bench cases ``mode_partial_steps`` and
       ``retrain_with_override``.
   * - U8
     - medium
     - At slow a bit skewed by 603.6 ps, one step inside the line's range of
       623.7 ps, is flagged over range. Step 5 folds each offset into one
       UI, and the range check then adds the skew to a mid-range code, so
       any bit between about 0.65 and 1.0 of the range is flagged. The same
       case trains at fast.
     - After word alignment the spread of the unwrapped skews (slips
       included) is checked against the measured range by arithmetic alone,
       and the lines stay where centring put them (V4).
     - Logic bench cases ``range_edge_slow`` and ``range_edge_fast``.
   * - U9
     - medium
     - A reset pulsed during centring with train_en held makes the
       retraining flag no_strobe at the read gate after 192 cycles. Reset
       clears the stream state without sending a stream stop, and the
       command toggle falling from 1 to 0 looks like a stray burst.
     - INIT sends a stream stop and waits the read latency, and the command
       toggle is safe across reset.
     - Logic bench case ``reset_every_step``.
   * - U10
     - high
     - On a fresh clone with an empty HOME, ``make lane`` (the README's main
       command) stops at once on the missing PI layout, because only
       ``make test`` builds it. After ``make layout`` the same command ran at
       typ in 14.7 minutes (19.5 CPU minutes) and gave the CI run's figures.
     - Every make target that simulates the PI depends on the layout.
     - ``make lane`` on a fresh clone with an empty HOME. Its CPU and wall
       time are in the README.
   * - U11
     - high
     - The training arithmetic is wide and combinational. The INL-corrected
       fits of nine lines are 40-bit multiply chains evaluated in parallel in
       one always_comb block of the sequencer. In the trial synthesis ABC
       ran for more than an hour of CPU without finishing, against a flow
       budget of 25 CPU minutes, and a 40-bit product chain in one 10 ns
       cycle is unlikely to close at slow.
     - One shared multiply-accumulate stepped over lines and points across
       cycles (training has thousands of cycles to spare), with widths sized
       to the values.
     - ``make synth`` (cells, flops, area in mm2 and CPU seconds, in the
       datasheet). The flow bench, which is later work.
   * - U12
     - high
     - The lane cannot be simulated at slow, 1.14 V and -40 C, a point
       inside the specification's ranges. The model and the logic train and
       the write passes (0 of 128 bits wrong), but the DQS run's operating
       point fails ("timestep too small" at the initial timepoint in a pad
       diode, node voltages NaN). The decks go straight to source stepping,
       with gmin stepping and the direct attempt turned off for speed. At
       fast, 1.14 V and 125 C the whole lane passes (0 errors, read eye
       0.900 UI and 388 mV, 3.09 pJ/bit).
     - Lane decks that start at every corner of the specification's ranges,
       for example with the supplies ramped inside the transient in place of
       an operating point.
     - A ramp inside the transient stalled at typ (design notes, Lane start
       and read power). The receive decks now shunt every node with
       10 Gohm, and source stepping starts them at every corner tried.
       ``make lane-crossed`` runs the whole lane at ss 1.14 V -40 C and
       ff 1.14 V 125 C (datasheet, Crossed corners).
   * - U13
     - low
     - The datasheet's energy table labels deskew, clk_buf, sampler and
       demux4 as the data path, but each of these rows already holds the DQS
       path's share, and the DQS path is then listed again. The column sums
       to 5.36 mW against the 4.78 mW (2.99 pJ/bit) that the lane measures.
       Integrating the ammeters of the CI run of 24a94d9 over the compared
       windows gives 4.779 mW, so the lane's figure is right and the table
       is not.
     - Rows split into data path and DQS path, summing to the total.
     - The lane prints each path block's data and DQS shares and the shared
       blocks, which sum to ``read_power_mw`` (pytest on the arithmetic).
       The datasheet's energy table is taken from them.

The sampler clocks' 52.02% duty at slow (S5) came from clk_buf, whose rising
input reached y 12 ps and yb 17 ps later than a falling one. Its split nmos
and transmission-gate pmos were widened, with the same power.

Plan after the drawn PI
-----------------------

A further reviewer, given the specification, the changed plan and U1 to
U13, worked the changes by hand. Each fault was fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - high
     - Searching the sixteen samplers one at a time to save registers takes
       16 x 6 x 184 = 17,664 cycles of DAC dwell, 4.3 times the time-out of
       step 6, so every byte is flagged at every corner.
     - The sixteen Vref searches stay side by side.
     - The logic bench's training time in cycles for each step, against its
       time-out, in the datasheet.
   * - V2
     - high
     - A lock spread taken as the largest less the smallest code fails at
       the wrap. A limit cycle of 63, 0, 1, 0 reads as a spread of 63, so a
       healthy byte times out at the 2 or 3 launch phases whose lock code
       sits at the wrap.
     - Spread on signed differences modulo 64.
     - Logic bench case ``lock_every_phase``.
   * - V3
     - high
     - A running sum of centres over a 64-code sweep can mix the two passing
       windows, which lie 32 codes (one UI) apart. Four bits at 10 and four
       at 42 average to 26, which puts every bit 16 codes (312 ps) from its
       centre against about 120 ps of line.
     - Each centre is folded to within 16 codes of the first bit's before
       the sum.
     - Logic bench cases ``corner_typ``, ``corner_slow``, ``corner_fast``
       and ``stressed_byte``.
   * - V4
     - high
     - Placing the lines on the unwrapped skews after word alignment moves a
       bit at 603.6 ps (slow) by 30 codes. It then samples one UI later, its
       slip is wrong and 64 of 127 bits fail, while the other seven bits sit
       0.48 UI from centre.
     - The over-range check is arithmetic only, and the lines stay where
       centring put them.
     - Logic bench cases ``range_edge_slow`` and ``range_edge_fast``.
   * - V5
     - medium
     - A 1.6 mW PI does not add up. Halving the units saves 0.61 mW, but the
       converter tails (0.80 mW) hold the duty repair of S5 and 250 fF of
       800 MHz wiring adds 0.29 mW, so the PI comes to about 2.2 mW and the
       read to about 2.35 pJ/bit.
     - PI budget of 2.2 mW at typ, with the tails sized from a duty run at
       slow and -40 C.
     - The extracted PI draws 1.68 mW at typ in the ``pi`` bench
       (1.47 mW on the schematic), and the lane reads at 2.13 pJ/bit at typ
       (CI run of 93d41bc, datasheet Read energy by block).

The area bound was also worked and is tight but met, by the reviewer's
estimate of at least about 2,800 flops (1,152 of them in the receive FIFO)
and about 0.17 mm2 with the FIFO's multiplexers.

The flow's budget did not hold in practice. The logic synthesises to 4,008
flops and 0.549 mm2 (``make synth`` on commit e2aa41e), and on this kit
the stock flow spends about 27 ms of CPU an instance finding access points
and about 100 ms an instance in each detailed-route pass, so at about 38,000
instances it took 314 CPU minutes (``make flow`` on commit e30be18, design
note Flow cost on this kit).
At the plan's 0.25 mm2 it would still take more than the 25 CPU minutes
given to it. The flow rows were met by that run outside CI, and both stand open under
``logic_size`` and the flow rows.

Lean logic
----------

The landed lane (17 of 21 locked rows met, the flow met outside CI in 314
CPU minutes) was reviewed by reading the changed PI, sampler and clk_buf
netlists and decks, by a review deck of the DQS sampler into demux4 at slow
and at slow and -40 C, by the lane at two more crossed corners, and by a run
of the stock flow on train_datapath with sweep_windows alone (10,332 cells,
116 CPU minutes, 92 of them in the detailed router). The logic's plan was
then rewritten for at most 6,500 cells, and a fresh reviewer worked cases
through the rewritten plan by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - high
     - In lane_dqs each DQS sampler (on y_e, yb_e) shifts into a demux
       clocked by y_d or yb_d a quarter period (312.5 ps) later. At ss,
       1.14 V, -40 C a sampler takes 542 ps for 5 mV, and the review deck
       captured period-old decisions at -10, +5 and -5 mV. A locked loop
       holds the DQS samplers at the crossing, where inputs are smallest.
     - The DQS demuxes shift on the data clock half a period later.
     - Not repaired yet: pending key ``dqs_capture``, with the case in
       ``signoff/sampler.toml`` that must fail on today's clocking.
   * - W2
     - high
     - Centring on the mean of the centres leaves an outlying bit off
       centre: at fast, bit 0 at +93.75 ps and seven bits at -93.75 ps give
       bit 0 code 36, held at 31, 40 ps off, while step 8 passes the byte.
     - The midpoint of the earliest and latest folded centres goes to line
       code 15.5 (running maximum and minimum).
     - Logic bench cases ``outlier_early_slow``, ``outlier_late_slow``,
       ``outlier_early_fast``, ``outlier_late_fast`` and
       ``range_edge_fast``, each printing every bit's centre error. The
       four outlier cases pass (-15.5 to 16.3 ps, logic bench on the RTL
       of commit e7eb69b); ``range_edge_fast`` is a listed miss, its bit one
       step inside the range flagged over range.
   * - W3
     - high
     - The receive dividers count the PI clock, so each whole PI turn that
       the data does not share moves the framing and the DQS vote words by
       two bits. Four centring sweeps in one direction turn the PI four times,
       and the read gate's mask then selects idle samples beside each burst.
     - Centring sweeps alternate direction (no net turn), and the loop keeps
       a signed count of whole turns.
     - Logic bench case ``bursts_after_training``: 8 of 8 strobe samples
       of each of 1,000 isolated bursts in the window, code move at most 1.
   * - W4
     - high
     - A retraining that fails after rx_reset restores slips found under
       another framing, so every word is wrong while only the failure is
       flagged. Centring asked for alone moves the framing by 8 bits.
     - rx_reset only in the first training after reset. A failed training
       or a step asked for alone returns the PI to the code and turn count
       that it found.
     - Logic bench cases ``failed_training_restores`` (a training failed at
       each step in turn, then reads against the sender, 0 errors) and
       ``centring_alone`` (PI code and turns restored, 0 errors).
   * - W5
     - medium
     - With 16 slip positions a bit skewed 603.6 ps at slow needs the byte's
       slip plus one, which is 16 at byte slip 15, so a byte that step 8
       passes is flagged in 1 of 16 divider starts.
     - Slips take 18 positions (-1 to 16) from two FIFO entries and the last
       bit of the entry before them.
     - Logic bench cases ``range_edge_slow_late_starts`` and
       ``range_edge_slow_early_starts`` (all 16 divider starts, trained
       unflagged), and the slip test of gearbox_rx in pytest (all 18 slips
       on every lane).
   * - W6
     - medium
     - At fast the edge line reaches -128 / +120 ps from code 16, so a
       163 ps common offset stops it 25 to 52 ps short, and track mode then
       moves every DQ sampler that far off centre.
     - Where the edge code would pass 0 or 31 it is held, the remainder
       moves the DQ lines' mid code, and step 8 checks spread plus remainder
       against the range.
     - Logic bench cases ``common_offset_fast_8p0`` and
       ``common_offset_fast_7p4``. The 7.4 ps case is flagged over range.
       The 8.0 ps case trains unflagged but with bits -34.2 to 25.8 ps off
       centre, a listed miss: with the edge line held the remainder moves
       every DQ line, so the byte needs spread plus twice the remainder
       (design notes, Remainder of a held edge line).
   * - W7
     - high
     - The lane at ss, 1.26 V, -40 C trains and writes, but the read deck
       stops at its operating point in the DQ pad's ESD diode, although the
       shunt and source stepping start it at 1.14 V.
     - A start of the receive decks that does not depend on the corner.
     - Not repaired yet: pending key ``lane_start`` (``make lane-start``
       over every combination of ss and ff, 1.14 and 1.26 V, -40 and 125 C).
