Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each fault below was shown
with a worked case, and the plan was changed. No limit was eased. A second
reading of the plan and the requirements added cases C1 to C6, which were
worked by hand and not simulated unless the table says so.

A case whose part is not built yet is kept in ``signoff/pending`` under its
own key, and the rule that fixes it is written into that part's description
below, so the part is built with it.

Findings
--------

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
     - Timing centring by a PI sweep with the loop frozen, 20 codes each way.
       A bit is flagged only when its deskew code falls outside 0 to 31.
     - Not built yet (train_seq and the logic bench). Pending under ``logic``
       and ``altstrobe:spec:overrange_flag``.
   * - R2
     - high
     - Common offsets (DQS to DQ about 40 ps, DQS sampler offset about 12 ps,
       PI edge-to-data error up to 111 ps) use up half the range of a DQ line
       held against an edge line fixed at code 16.
     - The edge line's code is trained for the byte, so the DQ lines keep
       their range for the spread between bits.
     - The lane bench chooses the edge line code from the strobe crossing and
       prints ``edge_deskew_code`` and ``edge_offset_ps``. The logic case with
       a 100 ps common offset is not built yet (``logic``).
   * - R3
     - high
     - A loop latency of 3 or more clk cycles gives a limit cycle of 2D+1
       codes, so a 4-code lock window is never met.
     - Votes summed over 8 cycles, lock at two codes either way for 16
       updates, eighth-code steps in track.
     - Not built yet (``logic``).
   * - R4
     - high
     - Track mode running through writes and idle time walks the code on
       sampler offsets at the termination midpoint.
     - A read-window input freezes code and integrator outside reads.
     - Not built yet (``logic``); see C4 for the window's reference point.
   * - R5
     - high
     - A missing or static DQS gives a zero net vote and passes lock.
     - Strobe check after lock, a quarter period each way, else "no strobe".
     - Not built yet (``logic``); see C5.
   * - R6
     - high
     - A binary code through a static decoder (31 to 32, 63 to 0) briefly
       shows codes half a period away, and the dividers count an extra cycle.
     - Gray code at the PI port, one weight unit a step, handover at full
       weight, decoder outputs retimed on the PI's own divided clock.
     - ``pi_step`` bench (``make pi_step``): the code crosses 31 to 32 and
       63 to 0 both ways with the clocks running, and ck200rx cycles are
       counted. At typical it printed slips = 0 and a largest phase change of
       3.98 degrees between periods over 8 updates. Not yet run at slow or
       fast, and not part of the sign-off run.
   * - R7
     - high
     - A 4-entry receive FIFO read two entries at a time cannot carry the
       rate with two-flop pointer synchronisers.
     - gearbox_rx pairs 8-bit words into 16-bit entries at ck100_rx, 8 entries.
     - Not built yet (``logic``).
   * - R8
     - high
     - Nothing aligns the 16-bit read word, and a self-seeded checker passes
       at every rotation.
     - clk_div and the PI retiming have a reset. Word alignment against the
       sender's PRBS7.
     - clk_div has an asynchronous reset (``clk_div`` bench prints
       ``reset_ok``). The lane compares the read bits with the bits sent at
       one alignment found once (``altstrobe.measure.align``, which raises
       when two alignments tie). The logic case is not built yet (``logic``).
   * - R9
     - high
     - The agreement row compared a 1e-12 model eye with the noiseless
       transistor eye, 36% apart even with both right.
     - A matched model eye with the lane's own patterns and no jitter terms.
     - Not built yet (``model``, ``altstrobe:spec:model_agreement``).
   * - R10
     - medium
     - A transistor Vref search on PRBS7 for 20 mismatch samples costs more
       CPU than the whole CI aim.
     - Static trip searches on transistors, the PRBS7 sweep on the model.
     - Not built yet (``altstrobe:spec:residual_offset``).
   * - R11
     - medium
     - The deskew step ratio between slow and fast is about 2.6, and loads on
       nodes of one polarity add duty-cycle error.
     - Fast unit between 7.1 and 9.6 ps, loads in equal pairs on odd and even
       nodes, a duty-cycle term in the timing budget.
     - ``deskew`` bench (rows deskew_range, deskew_step, deskew_monotonic,
       with ``duty_min_pct`` and ``duty_max_pct``); ``pi`` bench prints the
       duty cycle of its outputs.
   * - C1
     - high
     - Deskew codes come from a table measured at the corner, which a chip
       does not know. A fast table on slow silicon gives 252 ps where 94 ps
       was asked, 158 ps late, beyond the half eye.
     - train_seq measures each line on chip: the PI sweep is repeated at two
       deskew codes, and the window's shift gives the step in PI codes.
     - Not built yet (``review_deskew_step_on_chip``).
   * - C2
     - high
     - gearbox_rx can start a word at any of 16 bit positions, and a bit-slip
       of 8 positions misses half of them.
     - The bit-slip spans 16 positions across two successive entries, the
       checker compares with the sender's word start, and the logic bench
       runs all 16 starting offsets.
     - Not built yet (``review_bitslip_16``).
   * - C3
     - high
     - The Gray bits change on clk while the PI's divided clock samples the
       decoder, so a decode can hold a code 7 steps away (7 to 8 passes
       through 15).
     - Each Gray bit passes two flops on the PI's divided clock before the
       decoder, and the decoded outputs are retimed again.
     - Fixed in the PI (two flops a Gray bit on its divided clock, then the
       decoder, then the retiming flops). ``pi_step`` moves the code at 8
       phases 156 ps apart against ph0 (update period 10.156 ns) and printed
       slips = 0 at typical.
   * - C4
     - high
     - Votes reach the loop up to 4 clk cycles after sampling, so a read
       window asserted at the pads accepts votes of idle DQS.
     - The window is defined at the pads and delayed with the votes, each
       vote word carries its own valid flag, and updates wait for 8 valid
       cycles.
     - Not built yet (``review_read_window_latency``).
   * - C5
     - high
     - With a 52% DQS duty cycle the loop can rest half a period away, where
       both DQS samplers read 1, and the strobe check then reads the inverse
       pattern and flags a good strobe.
     - When the strobe check reads exactly the inverse pattern, move the code
       by 32 and repeat lock and check. Flag only other patterns or a second
       failure.
     - Not built yet (``review_strobe_half_period``).
   * - C6
     - high
     - At slow the deskew range exceeds one UI, so a bit with 670 ps of skew
       trains on its neighbour's window and is not flagged.
     - After word alignment, one UI is added to a bit's skew for each slip
       position by which it differs from the byte, and the byte is flagged
       when the total exceeds the line's range.
     - Not built yet (``review_overrange_after_slip``).
