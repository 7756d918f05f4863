Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each fault below was shown
with a worked case, and the plan was changed. No limit was eased. A second
reading of the plan added cases C1 to C6, which were worked by hand. The first
schematic lane was then reviewed by reading its netlists, benches and
measurement code and by running its shortest benches (S1 to S14), and the
changed plan once more (T1 to T5).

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
       clk_buf is read by the ``pi`` sweep: 48.1 to 52.02% at slow on the
       extracted PI, just over the 52% target; pending under
       ``pi_crossed_corners``.
   * - S6
     - medium
     - The PI's unit sources lose saturation margin at slow.
     - Lower saturation voltage or wider steering devices.
     - Unit sources 24u/0.5u, steering 6u, switches 2u, make-before-break
       weight drivers. The ``pi`` bench prints ``unit_margin_v``: +0.100 V
       at slow on the schematic (+0.111 V read in the second period),
       -0.009 V on the extracted PI, whose bias node sits 24 mV higher. Pending under ``pi_crossed_corners``.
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
