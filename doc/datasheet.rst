altstrobe datasheet
===================

altstrobe is one DQ bit of a x8 DDR-style DRAM PHY at 1.6 Gb/s in IHP SG13G2,
on one 1.2 V supply (1.14 to 1.26 V) from -40 to 125 C. The read clock is an
internal 800 MHz clock that a current-mode phase interpolator moves until the
DQS samplers sit on the strobe's edges. The byte's logic trains the PI, deskew
and reference codes and then tracks the strobe.

The PI is drawn, and every bench that holds it simulates its extraction
(capacitance only); every other transistor figure is from the schematic
(transistors with junction areas and estimated wire loads), simulated in
ngspice 45 with the kit's models. Model figures are estimates of the
statistical model and say so. Unless a table names another run, figures
come from the run of ``.ci/run`` on a clean clone of commit 24a94d9, called
"the CI run" below. Its ``signoff/pi.toml`` ended SIGNOFF PASS and its
``signoff/altstrobe.toml`` SIGNOFF OPEN, with every failing item listed in
``signoff/pending``.

Corners
-------

======  ====  =======  ===========  ======================
corner  MOS   supply   temperature  resistors, capacitors
======  ====  =======  ===========  ======================
typ     tt    1.20 V   27 C         typ
slow    ss    1.14 V   125 C        wcs
fast    ff    1.26 V   -40 C        bcs
======  ====  =======  ===========  ======================

Ports
-----

The byte's logic is one block, ``altstrobe_top``. It runs on clk at 100 MHz,
takes the receive words on ck200_rx and ck100_rx, and sends the write words
on ck200_tx. The clock column gives the clock that the flow's constraints
(``flow/altstrobe.sdc``) time each port against. A reset value holds while
rst_n is low and until the second edge of the port's clock after its
release. A bus that carries the eight lines gives line b (0 to 7) its own
field, for example [16b+15:16b].

Clocks and reset
~~~~~~~~~~~~~~~~

rst_n is asserted at any time and released through a two-flop synchroniser
in each of the clk, ck200_rx and ck200_tx domains. ck200_rx clocks only the
receive synchroniser, whose output also resets the ck100_rx flops. rx_reset
holds that synchroniser in reset as well and resets the FIFO's clk side
directly.

========  ===  =====  ============  ==============================================================
port      dir  width  clock         description
========  ===  =====  ============  ==============================================================
clk       in   1      clock         Logic clock, 100 MHz. Sequencer, strobe loop, checkers,
                                    registers and the clk side of both gearboxes.
ck200_tx  in   1      clock         Write word clock, 200 MHz, rising with clk from the same
                                    divider chain. Clocks tx_dq.
ck200_rx  in   1      clock         Receive word clock, 200 MHz, divided from the data clock
                                    (ck200rx in the lane). Clocks the receive reset synchroniser.
ck100_rx  in   1      clock         ck200_rx divided by two outside the block. The receive FIFO
                                    takes one word at each of its edges.
rst_n     in   1      asynchronous  Reset, active low.
========  ===  =====  ============  ==============================================================

Controller interface
~~~~~~~~~~~~~~~~~~~~

The controller asks for reads, streams and writes, and the block sends the
DRAM at most one command a clk cycle. A stream start or stop goes first,
then the sequencer's stop, a write and a read burst. A request that loses
its cycle is dropped and not queued. While train_busy is high the user
requests are ignored and the sequencer alone sends commands.
dram_cmd_toggle changes once for each command, so that the command side can
take it across clocks, and dram_cmd_kind is valid from the same edge.

===============  ===  =====  =====  ==============================================================
port             dir  width  clock  description
===============  ===  =====  =====  ==============================================================
train_en         in   1      clk    Starts one whole training at the first clk edge at which it is
                                    high after reset. It can be tied high. Later trainings and the
                                    steps alone are started from CONTROL.
user_read        in   1      clk    One read burst for every cycle in which it is high.
user_stream      in   1      clk    Read stream, a level. Its rise sends a stream start and its
                                    fall a stream stop. Any user request also ends a stream that
                                    the sequencer left running.
user_write       in   1      clk    One write. tx_word is taken and the write command sent at the
                                    clk edge that ends the cycle.
dram_cmd_toggle  out  1      clk    Changes once for each DRAM command. Reset 0.
dram_cmd_kind    out  2      clk    0 read burst, 1 stream start, 2 stream stop, 3 write. Reset 2,
                                    so a toggle that reset takes back reads as a stop.
dram_off         out  1      clk    Asks the DRAM to turn its DQ output off for the Vref search
                                    (step 6). Reset 0.
train_busy       out  1      clk    A whole training or a step alone is running. Reset 0.
train_done       out  1      clk    The last training or step alone has ended, passed or failed,
                                    and stays high until the next starts. Reset 0.
train_step       out  4      clk    Step in hand, 1 to 8 as under Training logic and 9 when
                                    tracking after a whole training. It keeps its value after a
                                    failure or a step alone. Reset 0.
flags            out  8      clk    Bit 0 no_strobe, 1 over_range, 2 any vref_fail bit, 3 any
                                    align_fail bit, 4 deskew_fail, 5 fifo_error, 6 timeout and 7
                                    locked, as in STATUS and FLAGS. Reset 0.
===============  ===  =====  =====  ==============================================================

What the DRAM sends
^^^^^^^^^^^^^^^^^^^

The training passes only if the DRAM answers each command as below. The
values are those that the logic (``rtl/``) looks for. One DQS sample is
taken a UI (625 ps). The command slot is the receive entry of the clk cycle
that ends with the command's dram_cmd_toggle edge, or the first entry after
it when that cycle has none.

==========  ===========================================  ===========================================
item        read burst (kind 0)                          read stream (kind 1 start, 2 stop)
==========  ===========================================  ===========================================
preamble    DQS driven low for two UIs                   as a burst; not checked
data UIs    eight; DQS high in the first and toggling    from gate samples after the start's slot
            every UI                                     to gate samples after the stop's slot;
                                                         DQS as a burst
postamble   DQS low for one UI, then off                 as a burst; not checked
DQ          edge-aligned with DQS; any data, since the   edge-aligned with DQS; PRBS7,
            training reads no DQ from a burst            b[n] = b[n-7] xor b[n-6] (x^7 + x^6 + 1),
                                                         the same bits on all eight lines
sequence    not read by the training; the logic bench's  restarts at every stream start from the
            DRAM continues it from burst to burst        all-ones state: the seven bits before the
                                                         first data UI count as ones, so the data
                                                         begins 0000 0010 0000 1100
latency     first data UI gate samples after the         as a burst, for the start and the stop
            command slot's first sample, gate 0 to 247
            (0 to 154 ns, LOCK); the same, to the UI,
            every burst
rate        singly during a read gate search, at least   the strobe check, centring and word
            18 clk cycles apart; one every clk cycle     alignment each run their own stream
            (16 UIs) during strobe lock (step 3)
==========  ===========================================  ===========================================

The read gate (step 2) takes a burst's eleven strobe samples, preamble to
postamble, as one pattern and needs it at the same sample in four bursts in
a row within seven. A preamble that toggles never matches, and one of one UI
matches only if the idle strobe reads low in the UI before it; without a
match no_strobe is set and the training fails. Stream data that does not
follow this recurrence gives centring no window, which sets deskew_fail
(step 5). A stream that does not restart from the all-ones state sets
align_fail (step 7), or, where its offset falls inside the slip range, is
aligned at a wrong slip without align_fail. The error counts follow the
stream that word alignment leaves running (Error counts).

While dram_off is high the DRAM keeps its DQ outputs off on all eight lines,
so that the block's termination holds each pad at its midpoint. The
sequencer stops its stream as dram_off rises, starts the Vref search 32 clk
cycles later and lowers dram_off when the search ends or the step fails,
within the step's time-out of 4,095 cycles. It sends no other command and
reads no DQS while dram_off is high.

Register bus
~~~~~~~~~~~~

A write is taken at the clk edge at which reg_write is high. There is no
read strobe. reg_rdata is a mux on reg_addr with no flop between them, so
the controller samples it in the same clk cycle.

=========  ===  =====  =====  ==============================================================
port       dir  width  clock  description
=========  ===  =====  =====  ==============================================================
reg_addr   in   6      clk    Word address (Registers, below).
reg_write  in   1      clk    Write strobe.
reg_wdata  in   32     clk    Write data.
reg_rdata  out  32     clk    Register at reg_addr. It has no reset value of its own.
=========  ===  =====  =====  ==============================================================

Write path
~~~~~~~~~~

A write carries one 16-bit word a line. tx_word is taken at the clk edge
that accepts the write. The ck200_tx edge that coincides with it puts each
line's first eight bits on tx_dq straight from tx_word, and the next
ck200_tx edge, 5 ns later, puts the second eight from a holding register.
dq_oe rises at the same clk edge and falls at the next, so it is high
exactly while the write word is on tx_dq. odt_on is its complement, so the
pad is terminated at every other time. Between writes tx_dq keeps the last
word's second eight bits with the driver off.

=======  ===  =====  ========  ==============================================================
port     dir  width  clock     description
=======  ===  =====  ========  ==============================================================
tx_word  in   128    clk       Write data, line b in [16b+15:16b], bit 0 first.
tx_dq    out  64     ck200_tx  Write words to the serialisers, line b in [8b+7:8b], bit 0
                               first. Reset 0.
dq_oe    out  1      clk       Driver enable (dq_drv oe), high for the clk cycle in which the
                               write word is on tx_dq. Reset 0.
odt_on   out  1      clk       Termination (dq_drv odt), the complement of dq_oe. Reset 1.
=======  ===  =====  ========  ==============================================================

Receive path
~~~~~~~~~~~~

The demux words arrive on ck200_rx, eight decisions a line and eight DQS
samples. ck100_rx is ck200_rx divided by two, so the first word of a pair
is taken at its rising edge and the entry is written whole with the second
word at its falling edge, both on ck200_rx edges. The FIFO holds four
entries. Its write count is a Johnson counter, which changes one bit a
step, and crosses into clk through two flops. The reader takes one entry in
each clk cycle in which the count it sees is ahead of its own, and rd_valid
is high for one clk cycle with each entry taken.

Each line's word on rd_data is sixteen bits taken from the current entry,
the previous entry and the last bit of the entry before them. A slip code v
of 0 to 17 (LINE k) gives a slip of v - 1 bits, and the word starts that
many bits into the previous entry. Slip 0 gives the previous entry whole,
slip 16 the current entry, and slip -1 starts with the last bit of the
entry before. A new slip code reaches rd_data one clk cycle after it is
set.

The FIFO holds a receive clock that moves later by any amount, and one that
moves earlier by up to 5 ns from the latest phase it has had since the
FIFO's reset. Beyond that an entry in use is overwritten. fifo_error is set
once the write count seen in clk is three or more entries ahead of the
reader, so a drift of 5 to 10 ns earlier can spoil entries before the flag
rises.

Note that rx_dq and rx_dqs go straight into the FIFO at ck100_rx edges,
which come from the same ck200_rx edges that launch the next word. The
constraints (``flow/altstrobe.sdc``) take the words as arriving 1.0 ns after
ck200_rx, with ck100_rx and ck200_rx aligned at the ports. The integration
must therefore keep the demux's clock-to-output delay above the receive
divider's delay from ck200_rx to ck100_rx plus the FIFO flops' hold time.
No bench checks this margin yet (``signoff/pending``, rx_capture_hold).

=========  ===  =====  ========  ==============================================================
port       dir  width  clock     description
=========  ===  =====  ========  ==============================================================
rx_dq      in   64     ck200_rx  DQ demux words, line b in [8b+7:8b], decision 0 first. Even
                                 decisions come from the rising-edge sampler (vref_a), odd ones
                                 from the falling-edge sampler (vref_b).
rx_dqs     in   8      ck200_rx  DQS demux word, sample 0 first. Even samples come from the
                                 rising-edge DQS sampler.
rd_data    out  128    clk       Each line's word after its slip, line b in [16b+15:16b],
                                 oldest bit first. Reset 0.
rd_valid   out  1      clk       A new entry in this cycle. Reset 0.
rd_window  out  16     clk       Read window of the current entry, one bit a sample before the
                                 slip, set for the samples of a burst or stream as placed by
                                 the read gate in effect. 0 while rd_valid is low. Reset 0.
=========  ===  =====  ========  ==============================================================

Analog controls to the lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The codes reach the lane as levels with no clock of their own. While
train_busy is low the deskew and Vref codes are the committed ones of the
EDGE and LINE registers, and while it is high they are the sequencer's
scratch set. pi_gray is the only Gray-coded port. It is registered from the
code one clk cycle after pi_code, and the loop moves the code at most one
step every eight clk cycles, so one bit changes at a time and pi_dec takes
it through its own synchronisers.

===========  ===  =====  =====  ==============================================================
port         dir  width  clock  description
===========  ===  =====  =====  ==============================================================
pi_gray      out  6      clk    PI code, Gray coded, to pi_dec g0 to g5 (g0 is bit 0). A
                                higher code puts both clocks later. Reset 0.
pi_code      out  6      clk    The same code in binary, one clk cycle ahead of pi_gray, for
                                observation. Reset 0.
dq_deskew    out  40     clk    Data deskew codes, line b in [5b+4:5b], to each line's deskew
                                code0 to code4. Reset 16.
edge_deskew  out  5      clk    Edge deskew code for the byte, to the DQS path's deskew code0
                                to code4. Reset 16.
vref_a       out  48     clk    Reference codes of the rising-edge DQ samplers, line b in
                                [6b+5:6b], to the line's vref_dac code_a0 to code_a5. Reset
                                32.
vref_b       out  48     clk    Reference codes of the falling-edge DQ samplers, line b in
                                [6b+5:6b], to code_b0 to code_b5. Reset 32.
rx_reset     out  1      clk    High for eight clk cycles in step 1 of the first whole
                                training after reset. It resets the receive clk_div pair (rst)
                                and, inside the block, the receive synchroniser and the FIFO,
                                which clears fifo_error. Reset 0.
===========  ===  =====  =====  ==============================================================

Registers
---------

The registers are 32 bits wide at word addresses 0x00 to 0x14. Addresses
0x15 to 0x3F, and the bits that the table does not list, read 0. Writes to
read-only addresses are ignored. W fields are one-cycle pulses and read 0.
A write to EDGE, MODE or LINE k sets every writable field of its address at
once. A PI write sets only the fields whose enable bit (6 or 14) it
carries. The names are those of the training harness
(``altstrobe/train.py``).

=======  ==========  =====  ==============  ======  =====  ========================================================
address  register    bits   field           access  reset  description
=======  ==========  =====  ==============  ======  =====  ========================================================
0x00     CONTROL     0      start_train     W       0      Start a whole training.
0x00     CONTROL     1      start_vref      W       0      Start step 6 (Vref search) alone.
0x00     CONTROL     2      start_align     W       0      Start step 7 (read gate and word alignment) alone.
0x00     CONTROL     3      clear_counts    W       0      Clear the error and bit counts, error_seen and refused.
0x00     CONTROL     4      start_centre    W       0      Start step 5 (timing centring) alone.
0x01     STATUS      3:0    step            RO      0      As train_step.
0x01     STATUS      4      busy            RO      0      As train_busy.
0x01     STATUS      5      done            RO      0      As train_done.
0x01     STATUS      6      locked          RO      0      Strobe lock declared in step 3. Cleared when the strobe
                                                           check fails or relocks.
0x01     STATUS      7      no_strobe       RO      0      A read gate search found no burst (steps 2, 4, 5 and 7)
                                                           or the strobe check failed (step 4).
0x01     STATUS      8      over_range      RO      0      The byte's skew does not fit the lines' range (step 8).
0x01     STATUS      9      deskew_fail     RO      0      A centring window was empty or too wide, or the byte's
                                                           line gain came out not positive (step 5).
0x01     STATUS      10     fifo_error      RO      0      The receive FIFO overwrote an entry in use. Cleared only
                                                           by reset or rx_reset.
0x01     STATUS      11     retried         RO      0      The strobe check found the loop half a period off and
                                                           relocked.
0x01     STATUS      15:12  fail_step       RO      0      Step in which the last training or step alone failed,
                                                           on a time-out or a failed check. 0 if it passed.
0x01     STATUS      21:16  code            RO      0      PI code in effect, binary.
0x01     STATUS      23:22  mode            RO      0      Loop mode in effect.
0x01     STATUS      24     timeout         RO      0      The last training or step alone ended on a step's
                                                           time-out.
0x01     STATUS      25     refused         RO      0      A write has been refused while busy since the last
                                                           clear_counts.
0x01     STATUS      29:26  turns           RO      0      Whole PI turns, signed and wrapping. One is added when
                                                           the code steps from 63 to 0 and taken off from 0 to 63.
0x02     FLAGS       15:0   vref_fail       RO      0      Sampler left at either end of the DAC's span by the
                                                           search. Bit 2b is line b's rising-edge sampler and bit
                                                           2b+1 its falling-edge sampler.
0x02     FLAGS       23:16  align_fail      RO      0      Line b matched at no slip code from 0 to 17 (step 7).
0x02     FLAGS       31:24  range_fail      RO      0      Line b beyond the range in step 8.
0x03     PI          5:0    pi_value        R/W     0      Loaded into the loop with bit 6. Reads the PI code in
                                                           effect.
0x03     PI          6      pi_load         W       0      Load the loop's phase at pi_value.
0x03     PI          13:8   pi_start        R/W     0      Code at which a whole training starts. Written with bit
                                                           14.
0x03     PI          14     pi_start_write  W       0      Write pi_start.
0x04     EDGE        4:0    edge_deskew     R/W     16     Committed edge deskew code.
0x04     EDGE        31:16  edge_gain       RO      0      As GAIN bits 31:16.
0x05     LOCK        7:0    gate            RO      0      Read gate in effect, samples from the command slot to
                                                           the first data sample.
0x05     LOCK        13:8   lock_code       RO      0      PI code at which lock was declared.
0x05     LOCK        31:16  lock_updates    RO      0      Loop updates taken in the last strobe lock (step 3).
0x06     BITS        31:0   bit_count       RO      0      Bits compared on the counted lane since the last clear,
                                                           16 for each entry inside a read window. It holds at
                                                           0xFFFFFFF0.
0x07     MODE        1:0    mode_value      R/W     0      0 frozen, 1 train, 2 track, 3 monitor.
0x07     MODE        2      mode_override   R/W     0      Loop mode from mode_value while the sequencer is idle.
0x08+k   LINE k      4:0    dq_deskew       R/W     16     Committed data deskew code of line k.
0x08+k   LINE k      13:8   vref_a          R/W     32     Committed reference code of line k's rising-edge
                                                           sampler.
0x08+k   LINE k      21:16  vref_b          R/W     32     Committed reference code of line k's falling-edge
                                                           sampler.
0x08+k   LINE k      28:24  slip            R/W     1      Committed slip code v of line k, a slip of v - 1 bits
                                                           (-1 to 16). Codes 18 to 31 are not used.
0x10     GAIN        15:0   dq_gain         RO      0      Byte's line gain from the last centring, PI codes a
                                                           line code in 1/256.
0x10     GAIN        31:16  edge_gain       RO      0      Edge line's gain, equal to dq_gain.
0x11     INDEX       2:0    lane            R/W     0      Lane of BITS, ERRORS and LANE.
0x12     ERRORS      15:0   error_count     RO      0      Bit errors on the counted lane since the last clear,
                                                           held at 65535.
0x12     ERRORS      23:16  error_seen      RO      0      Lane b has had an error inside a read window since the
                                                           last clear.
0x13     LANE        7:0    lane_centre     RO      0      Lane's eye centre at line code 0 from the last
                                                           centring, in half PI codes modulo 128, folded to within
                                                           16 codes of line 0's.
0x13     LANE        13:8   lane_width      RO      0      Width of the lane's widest window in the last sweep, PI
                                                           codes.
0x14     VOTES       31:0   vote_sum        RO      0      Late less early votes of the last loop update, signed
                                                           and sign-extended.
=======  ==========  =====  ==============  ======  =====  ========================================================

Committed and scratch codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The register block holds the committed codes (EDGE and LINE k) and the
committed read gate, which the lane and the read window use while
train_busy is low. A training or a step alone works on its own scratch set,
which the lane and the read window use while train_busy is high. When it
passes, the scratch set is copied into the committed set as it ends, and
when it fails the committed set stays as it was. EDGE and LINE k read the
committed codes at all times, and LOCK reads the gate in effect.

Any write to PI, EDGE, MODE or LINE k while train_busy is high has no
effect and sets refused, which holds until a CONTROL write with
clear_counts. CONTROL and INDEX writes are never refused. A start reaches
the sequencer one clk cycle after its write, so train_busy rises at the clk
edge after the one that takes the write. A start is taken only while the
sequencer is idle, and one written while it is busy is dropped without a
flag. Of several start bits in one write, the first of start_train,
start_vref, start_align and start_centre is taken.

Loop modes
~~~~~~~~~~

The loop mode in effect is mode_value while mode_override is set and
train_busy is low, and otherwise the sequencer's own. The override
therefore takes effect only while idle. A training runs with the
sequencer's own modes, and the override applies again as soon as it ends.
The sequencer's own mode is frozen after reset and through every step but
strobe lock, which runs in train. It is track after a whole training that
passed. A step alone and a failed training hand back the mode that was in
effect when they started.

An update of the loop needs 128 valid votes and at least eight clk cycles,
and the votes of the nine clk cycles after each code step are dropped.
The modes differ as follows:

- Mode 0 (frozen) ignores the votes and leaves vote_sum as it was.
- Mode 1 (train) moves the phase one code an update.
- Mode 2 (track) moves it an eighth of a code an update plus an integral
  term.
- Mode 3 (monitor) holds the phase and the integrator, and sums the votes
  and updates vote_sum each period as track does.

A PI write with pi_load loads the loop's phase one clk cycle after the
write and clears the integrator. In every mode the code then walks to the
loaded phase one step every eight clk cycles, the short way round, and
turns counts each crossing between 63 and 0.

Trainings and steps alone
~~~~~~~~~~~~~~~~~~~~~~~~~

A whole training starts at pi_start with every deskew code at 16, every
Vref code at 32, every slip at 0 (slip code 1) and the read gate at 0. The
first whole training after reset also restarts the receive dividers and
FIFO (rx_reset) and sets turns to 0. A step alone starts from a copy of the
committed set.

- start_vref runs step 6. The DRAM's output is turned off (dram_off) and
  the sixteen sampler codes are searched from mid scale. If the
  sequencer's read stream was running, it restarts from its seed after the
  search, so word alignment (step 7) runs again as well.
- start_align runs the read gate search a quarter period late (16 codes,
  then back) and word alignment over slip codes 0 to 17, all as step 7.
- start_centre runs step 5, which gives new deskew codes and a new PI code,
  and then the read gate search at the new code.

A word alignment that passes leaves the sequencer's read stream running
until a user request or a later step stops it. At its end a step alone
walks the PI back to the code and turn count that it found, at most 16
codes a load, and then hands back the mode. A centring that passes leaves
the PI at its new code. A failed whole training walks the PI back in the
same way.

Each step has its own time-out, 4,095 clk cycles from the step's start and
16,383 for centring (step 5). A time-out sets timeout, sets fail_step to
the step in hand and ends the training or step alone as a failure. A
failed check sets its own flag and fail_step and leaves timeout clear.
Every start clears timeout and fail_step. A whole training clears
no_strobe, locked, retried, over_range, deskew_fail, vref_fail, align_fail
and range_fail as it starts. A step alone clears only its own flags, which
are vref_fail for start_vref, align_fail for start_align, and deskew_fail,
over_range and range_fail for start_centre.

Error counts
~~~~~~~~~~~~

The PRBS7 checkers take every line's word on rd_data. Word alignment loads
them with the sequence, and from then on each compares its lane with the
running sequence. Before that, and from the start of a centring until the
next alignment, each checker predicts a bit from the seven before it.
Errors and bits are counted only for entries whose read window is not
empty, and only on the lane that INDEX selects when the entry arrives.
There is one error count and one bit count, so a change of INDEX is
followed by clear_counts to count one lane alone. The counts follow their
entry by one clk cycle. error_seen has a sticky bit for each lane,
whichever lane INDEX selects. LANE follows an INDEX write within ten clk
cycles.

Analog pins
-----------

The pins below are those of the leaf blocks that the logic drives or reads,
with the lane's net names (``cells/lane.spice``) where they differ. Codes
are CMOS levels on vdd, and a code's bit 0 is its lowest-numbered pin.

===========  ======================  ======  ==================================================================
block        pin                     dir     meaning
===========  ======================  ======  ==================================================================
pi_dec       g0 to g5                in      PI code from pi_gray, Gray coded. It passes two flops on ck_edge
                                             divided by two, so it can change at any time, one bit at a time.
pi_dec       rst                     in      High clears the code path to code 0. lane_rx ties it to the
                                             receive clk_div resets.
pi_dec       ck_edge, ck_data        in      From pi. ck_edge clocks the code path, and ck_data carries a
                                             matching load only.
pi_dec       le0 to le7, ld0 to ld7  out     Unit weights, to pi only.
pi_dec       se1, se1b, se0, se0b    out     Even phase pair select, to pi only.
pi_dec       so1, so1b, so0, so0b    out     Odd phase pair select, to pi only.
pi           ph0 to ph7              in      Eight 800 MHz phases, each 1/8 period after the one before.
pi           ck_edge                 out     Edge clock, to the edge deskew line and pi_dec.
pi           ck_data                 out     Data clock, 90 degrees after ck_edge, to the data deskew line and
                                             pi_dec.
deskew       ckin                    in      ck_data on a data line, ck_edge on the edge line.
deskew       code0 to code4          in      Delay code from the line's dq_deskew field (dd0 to dd4) or from
                                             edge_deskew (de0 to de4). Each step switches in one more load
                                             pair, and code 0 is the shortest delay.
deskew       ckout                   out     Delayed clock, to clk_buf a.
vref_dac     code_a0 to code_a5      in      Rising-edge DQ sampler's code from the line's vref_a field (va0 to
                                             va5).
vref_dac     code_b0 to code_b5      in      Falling-edge DQ sampler's code from the line's vref_b field (vb0
                                             to vb5).
vref_dac     vref_a, vref_b          out     References to the DQ samplers' inn, code k at (73 + k)/210 of vdd.
vref_dac     vref_s                  out     vdd/2, to the DQS samplers' inn.
sampler      inp, inn                in      DQ or DQS behind esd_secondary, and its reference.
sampler      ck                      in      y_d or yb_d from the data clk_buf, y_e or yb_e from the edge
                                             clk_buf.
sampler      q, qb                   out     q is high when inp was above inn at the rising edge of ck and goes
                                             to demux4 d. qb is left open.
demux4       ck800, ck400, ck200     in      y_d or yb_d as the lane wires them, ck400rx and ck200rx.
demux4       q0 to q3                out     200 MHz word, q0 the earliest bit. A DQ line's rising-edge demux4
                                             gives r0, r2, r4, r6 and its falling-edge demux4 r1, r3, r5, r7,
                                             which are rx_dq[8b+7:8b] for line b. The DQS pair gives e0 to e7,
                                             which are rx_dqs.
clk_div      rst                     in      From rx_reset for the receive pair. q is low while rst is high.
clk_div      q                       out     ck400rx from y_d, then ck200rx, which is also the logic's
                                             ck200_rx.
dq_drv       din, oe, odt            in      Serial data from mux2, drive enable from dq_oe, termination from
                                             odt_on (taken while oe is low).
ser4         d0 to d3                in      lane_tx takes the line's tx_dq byte as d0 to d7 and sends the even
                                             bits to one ser4 and the odd bits to the other.
every block  vdd, vss                supply  1.2 V and ground. The lane feeds each block group from its own pin
                                             (vdd_pi, vdd_dsk, vdd_ckb, vdd_smp, vdd_dmx, vdd_div, vdd_ref,
                                             vdd_esd, vdd_drv, vdd_tx), all on the one supply, so that energy
                                             is read block by block.
===========  ======================  ======  ==================================================================

Lane
----

The lane bench first runs block simulations at the corner, builds the
model's parameters from them and trains the logic on the behavioural lane.
It then writes and reads PRBS7 through the coupled channel on transistors
with the codes that the logic found (PI, DQ deskew and edge deskew for the
lane's bit, and both samplers' Vref codes). The aggressors carry PRBS15. The
read carries the DQ data path (PI, data deskew and clk_buf, both DQ
samplers behind the secondary ESD stage, the receive dividers and demux4s,
the reference DAC, the pad in termination and the channel), and the DQS
capture path runs beside it in a 21 ns deck of its own with DQS toggling
through its pad and channel, whose power the read energy adds. A run of this
length shows the lane working and proves no bit error rate, because
ngspice's devices add no noise in a transient.

=====================================================  ==========  ==========  ==========
figure (schematic, extracted PI)                       typ         slow        fast
=====================================================  ==========  ==========  ==========
write errors / bits compared                           0 / 128     0 / 128     0 / 128
read errors / bits compared                            0 / 128     0 / 128     0 / 128
read eye width at the sampler input (UI)               0.919       0.920       0.902
read eye height at the sampler input (mV)              408         432         410
write eye width / height at the DRAM (UI, mV)          0.918, 434  0.889, 386  0.930, 479
read energy (pJ/bit)                                   2.13        1.82        2.48
trained PI, DQ deskew, edge deskew codes               2, 15, 13   35, 16, 14  23, 14, 11
trained Vref codes (rising, falling sampler)           33, 33      34, 34      35, 35
model's matched eye (UI)                               0.940       0.938       0.925
model against transistor eye width (%)                 2.29        2.03        2.59
data clock against the eye centre (ps)                 43.1        24.0        25.4
edge clock against the DQS crossing (ps)               10.9        -20.0       1.0
=====================================================  ==========  ==========  ==========

All three corners are from the CI run of 93d41bc.

The limits are 0 errors in at least 127 bits each way at every corner, a
read eye of at least 0.5 UI and 150 mV at slow, at most 9 pJ/bit at typ
(stretch 5) and at most 20% between the model's matched eye and the
transistor eye. The eyes are folded against the aligned sent bits. With
static codes and no noise, each DQS sampler reads the same value at every
edge (100% and 0% ones), because the edge clock sits the offset above from
the crossing; the model takes the edge path to equal the data path, which
accounts for that offset.

Read energy by block
--------------------

Read energy is taken from each block's own supply over the compared part of
the read, with the PI and the DQS path (edge deskew, edge clk_buf, the DQS
samplers and their demux4s) charged to this bit. The data-path share of
deskew, clk_buf, sampler and demux4 comes from the read deck's ammeters and
the DQS-path share from the strobe deck's. The PI with pi_dec, the receive
dividers and the reference DAC serve both paths from one copy and are
charged once, as shared blocks. The rows sum to the lane's read power. The
driver in termination, the ESD parts, the phase chains and the bench sources
are excluded.

==========================================  ======  ======  ======
block (mW)                                  typ     slow    fast
==========================================  ======  ======  ======
pi with pi_dec (drawn, extracted), shared   1.801   1.471   2.155
clk_div, receive, shared                    0.135   0.119   0.156
vref_dac, shared                            0.163   0.148   0.207
deskew, data line                           0.241   0.228   0.256
clk_buf, data                               0.203   0.177   0.234
sampler, two DQ                             0.128   0.114   0.146
demux4, two DQ                              0.126   0.110   0.143
deskew, edge line (DQS path)                0.231   0.217   0.240
clk_buf, edge (DQS path)                    0.176   0.154   0.202
sampler, two DQS                            0.118   0.105   0.135
demux4, two DQS                             0.090   0.073   0.102
read power, sum of the rows                 3.411   2.918   3.976
read energy (pJ/bit)                        2.13    1.82    2.48
==========================================  ======  ======  ======

The rows are from the CI run of 93d41bc (lane bench, schematic with the
extracted PI).

The PI's share at typ fell from 3.224 mW (CI run of 8b5fbef, same bench)
to 1.801 mW with the halved unit current, the drawn fingers and the compact
floorplan, and the read energy from 2.99 to 2.13 pJ/bit.

The limit is 9 pJ/bit at typical, with a stretch goal of 5. In the same
run the write energy (serialiser, mux2 and driver) is 3.11, 2.64 and
3.65 pJ/bit at typ, slow and fast.

Statistical model
-----------------

The model (``model/``) builds the eye of the byte from the pulse responses
of the coupled channel at the corner, with the pad levels, the deskew line's
step and range, the data clock's phase and duty, and the DAC's end points and
step taken from block runs at the same corner (``altstrobe/blocks.py``). The
byte is trained by the logic on the behavioural lane built from the same
parameters, and the eye is then evaluated at the trained codes. The model
assumes 2 ps rms of random jitter (PI, clock path and DRAM output together,
28 ps peak to peak at 1e-12) and 1 mV rms of voltage noise at the sampler
input (the StrongARM pair's kT/C on about 20 fF, doubled for supply and
reference noise). ngspice's devices add no noise, so every rate below is an
estimate under these assumptions.

The stressed byte carries 0.3 UI peak-to-peak skew between bits, alternate
bits 1.1 and 0.9 UI long, a 52% DQS, 40 ps between DQS and DQ, crosstalk
from both neighbours and sampler offsets of 8 mV sigma, all with fixed
seeds. Its eye width is the smallest over the 16 DQ samplers of the span
open at an estimated BER of 1e-12 around the trained instant, less the loop
dither (39 ps), the DQS dead zone (50 ps) and the sampler aperture (30 ps).

The PI is measured at code 0 only and given its nominal step, so its INL is
not in the model, and the edge line and its buffer are taken to equal the
data line's.

=====================================================  ======  ======  ======
figure (CI run of 93d41bc, model bench)                typ     slow    fast
=====================================================  ======  ======  ======
trained eye width of the stressed byte at 1e-12 (UI)   0.548   0.550   0.537
over-range byte flagged (skew 1.3 times the range)     1       1       1
over-range byte spread (ps)                            519     814     325
stressed byte's PI and edge deskew codes               4, 11   39, 12  25, 7
pad low / high / termination midpoint (mV)             237     205     272
                                                       964     939     995
                                                       599     571     637
DAC step (mV)                                          5.68    5.39    5.97
deskew step / range, clock run (ps)                    12.9    20.2    8.1
                                                       400     626     250
data clock duty at PI code 0 (%)                       49.7    48.4    49.7
model's matched eye width / height (UI, mV)            0.940   0.938   0.925
                                                       444     457     435
=====================================================  ======  ======  ======

The row asks for at least 0.3 UI at every corner.

Training logic
--------------

The logic (``rtl/``) is written for the byte and runs on clk at 100 MHz.
The first training after reset restarts the receive dividers and FIFO
(``rx_reset``). A training then runs the read gate, strobe lock, strobe
check, timing centring, the Vref offset search at the idle pad, word
alignment over 18 slip positions and the over-range check, and then tracks
in eighth-code steps inside the read window. The sequencer (``train_seq``)
drives the centring arithmetic (``train_datapath``, one adder and one
sequential divider) and sixteen successive-approximation Vref searches side
by side (``vref_search``).

A training works on scratch codes, which the lane sees while it runs, and
commits them to the register block's set when it ends well. A training
that fails leaves the committed set as it was and returns the PI to the code
and whole-turn count that it found, so the slips and read gate still fit the
words' framing. A step asked for alone starts from the committed set and
commits its codes when it passes; a failed one returns the PI in the same
way. Centring sweeps the PI over a
whole period four times, up, down, up and down, with every DQ line and the
edge line at line code 0, 10, 20 and 31, so it leaves no net turn. One line
gain for the byte comes from the unwrapped shift of the eight windows
between the first and last sweep, and the edge line takes the same gain.
The byte's PI code puts the midpoint of the earliest and latest folded
centres at line code 15.5, and each line takes its offset from that
midpoint at the gain, rounded to the nearest code.

Training time by step, in clk cycles, from the logic bench's code trace at
each corner's nominal parameters (RTL in Icarus on the model, logic bench
on the RTL of commit e7eb69b, outside CI):

==============================  =======  =======  =======  ========
step                            typ      slow     fast     time-out
==============================  =======  =======  =======  ========
1, reset and receive restart    112      112      112      4095
2, read gate                    74       74       72       4095
3, strobe lock                  1296     864      864      4095
4, strobe check                 718      702      718      4095
5, centring (four sweeps)       13118    13132    13122    16383
6, Vref search                  3858     3858     3856     4095
7, word alignment               198      198      198      4095
8, over-range check             40       44       41       4095
whole training                  19456    19008    19008
==============================  =======  =======  =======  ========

The first logic took 19,584, 19,136 and 19,136 cycles. The Vref search
leaves 237 cycles of its time-out, because each sampler's last choice
between its code and the one above counts 448 samples a code.

The logic bench (``benches/logic``) runs the RTL in Icarus under cocotb
around the behavioural lane at the nominal parameters of each corner. Its
scenarios are the files of ``tests/cases/logic``. On the RTL of commit
e7eb69b it printed ``failures = 5`` and ``reset_unknowns = 0`` in 1,125 CPU
s (the first logic's bench, with 24 cases, took 1,164 CPU s in CI).

============================  ======  ======================================================
case                          result  figures
============================  ======  ======================================================
corner_typ                    pass    centre error -19.0 ps on every bit, step 0.5% off the
                                      model's
corner_slow                   miss    centre error -5.3 to 19.7 ps against one PI code (19.53)
corner_fast                   pass    centre error -14.3 to -4.3 ps, step 5.1% off
stressed_byte                 pass    0.3 UI skew, 163 ps common offset, -4.4 to 10.6 ps
stressed_quiet_strobe         pass    the model bench's stressed byte, idle strobe reading
                                      noise between bursts
outlier_early_slow, _late     pass    one bit 187.5 ps from seven, -8.7 to 16.3 ps
outlier_early_fast, _late     pass    -15.5 to -5.5 ps
common_offset_fast_8p0        miss    trained unflagged, -34.2 to 25.8 ps
common_offset_fast_7p4        pass    flagged over range
over_range_typ, _fast, _slow  pass    flagged in step 8, no time-out, codes left as they were
strobe_high, _low, _midpoint  pass    no strobe flagged
strobe_half_period            miss    the loop leaves the 52% duty zone by itself and locks on
                                      the rising edge, so the retry is not exercised
vref_offsets                  pass    30 mV trained to within half a step, 250 mV flagged
vref_flags_cleared            pass    a Vref search alone clears the flags of the last one
writes_refused                pass    code, PI and mode writes while busy refused and flagged
timeout_flag                  pass    the time-out flag only on a time-out
monitor_mode                  pass    mode 3 holds the code, vote sum -128 and +128
write_oe, write_idle_read     pass    dq_oe high exactly while the write word is on tx_dq
counts_in_windows             pass    no bit counted outside read windows
word_offsets                  pass    all 16 offsets aligned, 0 errors
bursts_every_alignment        pass    1000 bursts, largest code move 1
bursts_after_training         pass    1000 isolated bursts, 8 of 8 strobe samples in the
                                      window each, code move at most 1
track_drift, frozen_hold      pass    0 errors while tracking; code held when frozen
fifo_phase_range              pass    4 ns later and back, 4 ns earlier and back
fifo_phase_sweep              miss    a 21 ns sweep sets fifo_error (4 entries)
lock_every_phase              pass    64 strobe phases at typ, slow and fast all lock
mode_partial_steps and        pass    steps alone with and without the mode override, a
retrain_with_override                 failed training, a retraining within one code
reset_every_step              pass    reset in each of steps 1 to 8, every retraining clean
failed_training_restores      pass    a training failed at each step in turn, then reads
                                      with 0 errors at the committed codes
centring_alone                pass    PI code and turns restored, reads with 0 errors
range_edge_slow               pass    604.2 ps trains clean, its slip taking the UI
range_edge_slow_late_starts,  pass    both signs at all 16 divider starts
_early_starts
range_edge_fast               miss    226.6 ps, one step inside, flagged over range
reset test                    pass    no output x or z after reset
============================  ======  ======================================================

The centre error is measured on the model at the trained codes, against the
mean code in track mode. The misses are listed in ``signoff/pending`` with
their causes in the design notes (Lean logic).

Synthesis
~~~~~~~~~

``make synth`` runs the stock OpenROAD flow's synthesis (Yosys with ABC's
speed script and the kit's typical Liberty) on ``altstrobe_top``. ``make
synth-modules`` runs the same synthesis with the hierarchy kept. Both were
run on the RTL of the flow bench's final run (commit e7eb69b but for one
earlier train_seq, outside CI, by the flow bench's own synthesis):

==================  ==========  ==========  ======================
module              cells       flops       guide (cells / flops)
==================  ==========  ==========  ======================
gearbox_rx          2,657       734         1,800 / 680
prbs7               1,248       139         700 / 120
cdr_loop            1,159       127         600 / 110
regs                982         224         800 / 400
gearbox_tx          275         130         300 / 130
train_seq           2,286       286         500 / 80
train_datapath      3,912       660         1,200 / 400
vref_search         1,075       176         400 / 130
top's own logic     294         12
kept hierarchy      13,888      2,488
flat (make synth)   13,322      2,488       at most 6,500 / 2,100
==================  ==========  ==========  ======================

The flat logic takes 0.251 mm2, against 37,774 cells, 4,008 flops and
0.549 mm2 for the first logic. The size targets are not met
(``signoff/pending``, logic_size, design notes Lean logic size), but the
flow now runs in CI within its CPU budget.

Place and route
~~~~~~~~~~~~~~~

The flow bench of ``signoff/altstrobe.toml`` takes the logic through the
stock OpenROAD flow of the kit from synthesis to detailed route
(``flow/config.mk``, ``flow/altstrobe.sdc``, two threads, a 745 um die with
two free sites beside every cell and a Metal2 global-route adjustment of
0.6), then extracts the routed wiring with the kit's extraction rules and
reports the worst setup and hold slack at the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners with the 5% derate
(``flow/slack.tcl``). Rows flow_setup, flow_hold and flow_routing judge it
in every CI run. The run below is the flow bench's final run outside CI
(``signoff sim``, the RTL of the table above):

=====================================  =========  ==============================================
stage                                  CPU s      result
=====================================  =========  ==============================================
synthesis                              27         13,322 cells, 2,488 flops, 0.251 mm2
floorplan                              15
placement                              129        14,411 placed instances
clock tree                             54
global route with timing repair        114
detailed route                         1,559      0 violations (3,593, 533, 467, 38, 1, 0)
fill, extraction and slack             16
whole run                              1,940      about 18 minutes of wall time
=====================================  =========  ==============================================

=======================================  ======  ======  =========
figure (extracted wiring, 5% derate)     slow    fast    row
=======================================  ======  ======  =========
worst setup slack (ns)                   0.786   2.145   at least 0
worst hold slack (ns)                    0.243   0.074   at least 0
detailed-route violations                0               at most 0
=======================================  ======  ======  =========

The first logic met the same rows outside CI in 314 CPU minutes (``make
flow`` on commit e30be18), and the lean logic's first whole run, at 18,962
cells with the stock settings, in 87 (design notes, Router cost of the lean
logic).

Sampler offset after Vref training
----------------------------------

The offset bench holds the pad at the termination midpoint through the real
pad_esd and the secondary ESD stage, finds each DQ sampler's trip code by
the sequencer's binary search with its 300-cycle dwell, and then measures
the trip voltage by bisecting the input. In the CI run of 93d41bc
(schematic with mismatch, repaired sampler), 20 fixed-seed mismatch samples
at typ gave a residual offset of 1.25 to 5.75 mV against a limit of 12 mV,
from raw offsets of -25.5 to 18.0 mV.

Deskew line
-----------

======================================  ======  ======  ======  =========================
figure (bench deskew, CI run)           typ     slow    fast    limit
======================================  ======  ======  ======  =========================
smallest step (ps)                      12.08   19.01   7.36    at least 0, every corner
largest step (ps)                       13.63   21.07   8.63    at most 25 at slow
range (UI)                              0.635   1.009   0.400   at least 0.35 at fast
sampler clock duty after clk_buf,       49.53   49.43   49.82   48 to 52 (design target)
lowest / highest over 32 codes (%)      50.55   50.68   50.31
input duty from the stand-in (%)        49.6    49.5    49.8
======================================  ======  ======  ======  =========================

The figures are from the CI run of 93d41bc (schematic). The deskew bench
drives the line from a stand-in sized as the PI converter's output stage
and reads the sampler clocks after clk_buf (y duty and the spacing from yb
to y) at every code. clk_buf's split nmos and transmission-gate pmos were
widened (0.6 um and 1.4 um) so that a rising input reaches y and yb as fast
as a falling one. At slow the same bench read 48.54 to 51.62% before.
clk_buf's power is unchanged: 200.95 uW at typ against 200.89 uW with the
old sizes (bench clk_buf of ``benches/blocks.toml``, schematic, one run
each on ae3c277, the second with the earlier ``cells/clk_buf.spice``).

Phase interpolator
------------------

The PI is two leaf blocks. ``pi`` is the analog interpolator that is drawn:
eight phase input buffers, an rppd bias into a diode, two current-mode
mixers fed the same weights (the data mixer's phases rotated by two), each
with four 4:1 phase muxes, four steering devices, eight unit sources and
rppd and cap_cmim loads, and two CML-to-CMOS converters. Each converter has
two 5-transistor amplifiers of opposite polarity on the mixer pair, so its
duty follows the crossing of the pair and not an inverter's trip point.
``pi_dec`` is the code path, a schematic that is not drawn: the divided
clock, two synchronising flops a Gray bit, the decoder, the retiming flops
and make-before-break weight drivers, so that a moving unit is briefly on
both pairs and never on none.

The pi bench steps the PI through all 64 codes and back to 0 in one
transient, two 800 MHz periods a code, read in the second, with the weights
and selects driven by the bench from the decoder's table through 1 kohm and
4 fF. The phases reach the PI from smooth sources (tanh of a sine, 24 ps
from 20 to 80%) through kit inverter chains (``benches/parts/phases.spice``), each
output drives a real deskew line and a clk_buf, and the sampler clocks are
loaded. In the same command pi_dec alone is stepped through all 64 Gray
codes on its own clock and every weight word is compared with the table
(``dec_errors``). The unit-source margin is the smallest drain voltage of the
16 units over the sweep, weight moves included, less the overdrive of a copy
of the unit source on the same bias, drawn as the layout draws it (three
4 um fingers, l 0.5 um).

=========================================  ======  ======  ======  ======  ======  ======  ========================
figure (bench pi)                          typ     typ     slow    slow    fast    fast    limit or target
                                           sch.    ext.    sch.    ext.    sch.    ext.
=========================================  ======  ======  ======  ======  ======  ======  ========================
smallest step of ck_data (deg)             4.70    2.72    4.18    1.96    4.21    2.87    at least 0, every corner
smallest step of ck_edge (deg)                     2.10            1.62    4.29    2.46
largest step of ck_data (deg)                      10.91           12.16   9.10    10.70
INL, end-point fit over a period (deg)     4.06    6.41    5.81    8.37    5.41    5.08    at most 16 at slow
edge-to-data error, worst (ps)             3.2     6.3     5.4     11.8    2.0     3.9     design target 30
PI output duty, lowest (%)                 49.85   49.52   49.37   48.53   49.96   49.71
PI output duty, highest (%)                50.19   50.53   49.88   50.09   50.21   50.55
sampler clock duty, lowest (%)                     49.43           48.53   49.69   49.53   design target 48
sampler clock duty, highest (%)                    50.66           51.57   50.32   50.61   design target 52
unit-source margin (V)                     0.211   0.180   0.138   0.124   0.247   0.225   above 0
PI power, heaviest code (uW)               1466    1679    1210    1386    1833    2082
converter delay (ps)                               327             415     190     253
decoder errors over 64 codes                       0               0       0       0       0
=========================================  ======  ======  ======  ======  ======  ======  ========================

The extracted columns are from the CI run of 93d41bc. The schematic columns
were run outside CI on the same sizes: the slow step, INL and power by the
pi bench under a copy of ``signoff/altstrobe.toml`` without the PI's layout
entry, and the other schematic figures by the bench's sweep alone (no
decoder run, no sampler clock figures taken). The fast schematic column is
one run of the pi bench under that copy at fast (``signoff sim``, commit
10ee2df, the circuits of the CI run), with its decoder check. The PI draws
1.68 mW at typ in its heaviest code, against 3.22 mW before the bias was
halved and the floorplan compacted (CI run of 8b5fbef). The extracted PI
draws 14.5% more than the schematic at typ and 13.6% at fast (10.4% at
typ on held codes in ``pi_core``), all of it the drawn wiring on the same bias, and its
smallest step at slow is 1.96 degrees against 4.18 on the schematic. Both
are listed in ``signoff/pending`` (``pi_drawn_power``, ``pi_drawn_step``).
The steps next to each pure phase are the small ones, and the extracted
converter is about 90 ps slower than the schematic's at slow.

The unit-source margin is now read against the drawn unit. The earlier
-0.009 V at slow came from a knee copy of one 24 um finger, whose threshold
at slow is about 50 mV below that of the drawn 4 um fingers, and not from a
higher bias node.

Drawn PI
--------

``layout/pi.py`` draws the PI with the kit's KLayout device cells
(sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim) and places every wire, via,
tap and label by coordinate; ``make layout`` writes ``build/gds/pi.gds`` and
draws ``doc/pi_layout.png`` from it. The two mixers are one cell, placed
twice and stacked with the upper one mirrored, around a channel that holds
the eight phase input buffers. Even phases feed only the first two mux
columns and odd phases the last two, so an even and an odd line share each
of four tracks and every phase line is about 30 um long. Each column holds
one phase mux over two unit switches and their sources, with the steering
device mirrored under the mux output, so the four steering-gate lines are
alike. The select tracks run under the mux row. Unit sources sit in the
order 6 4 2 0 1 3 5 7 with a shorted dummy at the left end and one in each
gap. The load lines rise 2 um apart in a gap between the third and fourth
columns, and the converter sits beside the loads. The bias (reference
rppd, diode and capacitor) sits under a column on the left that joins both
mixers' static lines and nbias. Substrate and well taps run along every
row. Supply straps carry at most 1 mA a um of width.

.. image:: pi_layout.png

Wiring capacitance by class of net is summed from the extraction
(``signoff extract signoff/pi.toml pi``) by ``python3 -m altstrobe.netcap``.
A coupling capacitor counts on both of its nets.

==========================================  ====================  ====================
figure                                      before (40cb7a5)      now (f354559)
==========================================  ====================  ====================
area                                        27,836 um2            11,284 um2
                                            (231.0 x 120.5 um)    (86.1 x 131.1 um)
800 MHz CMOS nets (60), fF                  621.8                 228.0
CML nets (32), fF                           422.9                 389.5
bias (nbias), fF                            189.0                 109.3
static code and select lines (24), fF       2171.8                1273.0
supply (2), fF                              1067.2                584.7
resistor bodies (5), fF                     13.3                  26.1
DRC, kit KLayout deck                       0 errors              0 errors
LVS, Magic and netgen                       match                 match
==========================================  ====================  ====================

The area target was 12,000 um2 and the 800 MHz CMOS target 250 fF. Density
and antenna rules are not run.

The PI's own configuration (``signoff/pi.toml``, kind analog) runs DRC, LVS
and extraction, and one row on the block alone: the duty of both outputs on
held codes 0, 4 and 44 (``benches/pi_core.sp``, 4.5 fF on each output) within
48 to 52% at typ, slow, fast and the crossed corners slow_cold (ss, 1.14 V,
-40 C, wcs) and fast_hot (ff, 1.14 V, 125 C, bcs). pi_dec keeps its own wire
estimates for the weight and select lines, so at the lane level their wire
is counted twice (once there and once in the extraction).

In the CI run of 93d41bc the worst duty on held codes was 49.46, 48.63,
49.69, 48.96 and 49.21% at typ, slow, fast, slow_cold and fast_hot, and the
PI drew 1666, 1384, 2066, 1226 and 1781 uW there.

CPU time
--------

=======================================  ======  ======  ======
run, CI run of 93d41bc (CPU minutes)     typ     slow    fast
=======================================  ======  ======  ======
lane: block runs, model and training     1.4     1.3     1.3
lane: read                               9.2     8.8     9.9
lane: DQS path                           3.0     2.8     3.3
lane: write                              2.6     2.6     2.6
model bench: block runs                  0.6     0.7     0.9
model bench: model and trainings         2.1     2.1     2.4
pi bench: sweep                          13.2    11.5    13.4
pi bench: decoder check                  2.2     2.1     2.4
=======================================  ======  ======  ======

The CI run of 93d41bc, with the compact PI, the repaired sampler and its
own configuration, took 169.4 CPU minutes and 28.4 minutes of wall time on
8 cores, against 191.7 and 172.9 for the two runs of the previous
release. The sampler's configuration takes 1.0 to 1.3 CPU minutes a corner
at its four corners.

In the CI run the offset bench took 20 to 32 CPU s a sample (20 samples at
typ) and the logic bench 209 CPU s. The PI's own configuration took 16 s
of wall time for DRC, 3 for LVS, 3 for extraction, 39 for its five pi_core
runs side by side and 4 for its fault. The
faults rerun the model bench at every corner, the deskew bench at slow and
one case of the logic bench, and the layout fault reruns LVS. The whole
``.ci/run`` took 136.3 CPU minutes and 26.3 minutes of wall time on 8 cores,
against a ceiling of 170 with the drawn PI.

The CI run of a7bbcfe, with the shared datapath and the new logic cases,
took 193.0 CPU minutes and 33.1 minutes of wall time. Its logic bench took
1164 CPU s (about 7 minutes of wall time, three simulations side by side),
of which lock_every_phase, 192 locks from reset, takes about a third. Its
faults rerun the model bench at every corner twice, for the deskew fault
that is caught and the clock buffer fault that is a listed miss. An earlier
run of the same logic (df3f5df, one model fault) took 156.6 CPU minutes, so
the ceiling of 200 with the flow leaves little room for the 25 CPU minutes
planned for the flow. The cuts that brought the earlier runs down from 281.4
(the run of a05d12f) are in the design notes (CI cost): the lane
decks' operating point by source stepping, phase sources without
breakpoints, 20 ps step caps in the lane and the model's clock and pad runs,
and KLU in the PI sweep and decoder check. The read and DQS decks stay on
Sparse, because their operating point fails under KLU. CPU seconds rise by
up to half when every core is busy, so the figures of one run move with the
machine's load.

The CI run of 8b5fbef took 191.7 CPU minutes and 31.7 minutes of wall time
on 8 cores, its logic bench 1476 CPU s. The CI run of edfef85, with the same
benches, took 172.9 CPU minutes and 30.8 minutes of wall time. The flow was
not in those runs: ``make flow`` on the first logic (commit e30be18) took 314
CPU minutes, against the 200 CPU minutes that all of CI may take.

The CI run of e7eb69b, with the lean logic and the flow bench in
``signoff/altstrobe.toml``, took 132.6 CPU minutes and 29.8 minutes of wall
time on 8 cores, against the ceiling of 200 with the flow. Its flow bench
took 2,078 CPU s (synthesis 35, floorplan 17, placement 145, clock tree 67,
global route 143, detailed route 1,633, fill and slack 13) and met the flow
rows (setup 0.462 ns at slow, hold 0.100 ns at fast, 0 violations after 17
router passes, 13,355 cells and 14,375 placed instances). Its logic bench
took 1,025 CPU s, and the lane's read 321 to 385 CPU s a corner.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of
the project. It must turn a passing row or check into a failing one.

======================  ============================  ================================================  ==============================
fault                   patched file                  slip                                              caught by
======================  ============================  ================================================  ==============================
model_deskew_odd_loads  cells/deskew.spice            odd-node load switches' gates tied to vss         model_eye_width (model bench, fast)
model_clk_buf_drive     cells/clk_buf.spice           yb driver drawn a tenth of its width              model_eye_width (model bench, slow)
deskew_select_polarity  cells/deskew.spice            one unit's select on the wrong code polarity      deskew_step (deskew bench, slow)
logic_gain_scale        rtl/train_datapath.sv         the byte gain's scale doubled                     logic bench, stressed_byte case
pi_layout_nbias_via     layout/pi.py                  the nbias column's Via2 to the lower mixer left   LVS of signoff/pi.toml
                                                      out, so its unit sources lose their bias
======================  ============================  ================================================  ==============================

The model fault was first a swap of the PI's mixer phases, which the drawn
PI no longer allows, since the model benches simulate its extraction. Three
other slips were tried on the model bench and left every model row met,
because training absorbs them: the PI's two outputs swapped on their
instance line (typ and fast), the data deskew line fed from the edge output
(fast), and the rising samplers' reference network taken from the ladder's
middle tap (typ). A slip that moves the clock duty to 56% (the driver above)
leaves the over-range byte unflagged at slow. Two grosser slips (yb in phase
with y, and the ladder's top section a tenth long) stop the model bench on
its range checks, which signoff does not count as a catch.

With the lean logic the clock buffer fault is caught again: its 53.5 to
56.0% clock duty leaves the stressed eye at 0.321, 0.298 and 0.374 UI at typ,
slow and fast against the row's 0.3 (model estimates, model bench on the RTL
of commit e7eb69b with the patch applied to a copy, outside CI). The first
logic's last centring pass measured each line at the trained references
around the tracked code and absorbed that duty, and the lean logic has no
such pass. The
same run with the deskew fault gave 0.490, 0.519 and 0 UI. With the first
logic the clock buffer fault was a listed miss (0.534, 0.492 and 0.524 UI,
fault run of the CI run of df3f5df), and four more slips run then on the
model bench at fast left the row met: that driver at the kit's minimum width
(0.532 UI), the clock buffer's lock inverters ten times wide (0.527 UI), one
termination leg wired as a drive-only leg (0.549 UI), and the pad metal
estimate ten times too large (0.511 UI). With the odd-node
loads of every deskew unit never switched in, the line's range at fast falls
to 114 ps, the stressed byte no longer fits it, and the stressed eye reads
0 UI, so that slip is the model's circuit fault now.

Blocks
------

The block figures below come from each block's own testbench, run with
``signoff sim`` at one corner at a time (``make blocks``, configuration
``benches/blocks.toml``), on the cells of this release. They are schematic
figures and are not part of the sign-off run.

================  ===============================================  =========================================================================
block             ports                                            design
================  ===============================================  =========================================================================
pad_esd           pad vdd vss                                      kit ESD diodes (diodevdd_2kv, diodevss_2kv) and 148 fF of estimated pad metal, 200 fF at vdd/2, without the driver
esd_secondary     pad out vdd vss                                  108 ohm rppd and two small kit diodes (dantenna, dpantenna, about 2 fF each) ahead of the sampler gates
dq_drv            din oe odt pad vdd vss                           six 240 ohm legs (rppd and MOS), 40 ohm drive, 60 ohm termination to VDD/2 on two legs a side
ser4              d0 d1 d2 d3 ck200 ck400 q vdd vss                4:1 serialiser, loads on the falling edge of ck200, d0 leaves first
mux2              a b ck800 q vdd vss                              2:1 half-rate mux, a leaves first in each pair
clk_div           ck rst q qb vdd vss                              static divide-by-2 with asynchronous reset (q low while rst is high)
sampler           inp inn ck q qb vdd vss                          nmos StrongARM with a pmos dynamic preamplifier into its integration nodes, SR latch; q high when inp is above inn at the rising edge of ck
vref_dac          code_a[5:0] code_b[5:0] vref_a vref_b vref_s     rhigh ladder in four sections (0.348, 0.5 and 0.652 VDD) and a 6-bit R-2R of 100 kohm for each output, 1.9 pF hold capacitors, vref_s at VDD/2
                  vdd vss
deskew            ckin code[4:0] ckout vdd vss                     inverter line with 31 thermometer-switched cap_cmim load pairs on odd and even nodes
clk_buf           a y yb vdd vss                                   true and complement clock drive for samplers, demux4 and clk_div
demux4            d ck800 ck400 ck200 q0 q1 q2 q3 vdd vss          1:4 demux, shift on ck800, word on ck200, q0 the earliest bit
pi_dec            ck_edge ck_data g0..g5 rst le0..le7 ld0..ld7     the PI's code path: Gray code in, retimed steering and select lines out
                  se1 se1b se0 se0b so1 so1b so0 so0b vdd vss
pi                ph0..ph7 le0..le7 ld0..ld7 se1 se1b se0 se0b     current-mode PI, 64 codes a period, ck_data 90 degrees after ck_edge
                  so1 so1b so0 so0b ck_edge ck_data vdd vss
================  ===============================================  =========================================================================

Sampler (bench sampler, configuration ``signoff/sampler.toml``). The trip
point is found by bisection with the lane's pad and DAC source impedances
and the other DQ sampler on the same input, then a 5 mV step is applied
either way at a 0.40 V reference, at mid scale and at 0.80 V. The output
q is loaded with the demux's first shift flop and its clock chain. On an
earlier candidate this moved the worst resolve time by under 1 ps (single
cases by up to 5 ps) against the whole demux and its dividers.

=============================================  ======  ======  ======  ===========
figure                                         typ     slow    fast    slow, -40 C
=============================================  ======  ======  ======  ===========
worst resolve time, 5 mV about the trip (ps)   347.1   487.5   250.2   548.5
resolve time at 0.40 V / mid / 0.80 V (ps)     347.1   487.5   250.2   548.5
                                               291.2   428.2   201.2   541.9
                                               280.5   400.2   194.7   490.6
wrong decisions                                0       0       0       0
trip point at 0.40 V / mid / 0.80 V (mV)       -1.5    -0.5    -5.5    1.5
                                               6.5     3.5     9.5     2.5
                                               16.5    13.5    19.5    14.5
power at 800 MHz (uW)                          64.4    57.3    75.8    51.7
kickback at the pad (mV)                       20.2    15.8    23.8    17.4
=============================================  ======  ======  ======  ===========

The figures are from ``signoff run signoff/sampler.toml`` on commit
57fa42e (schematic), whose rows hold the resolve time within half a period
(625 ps) and no wrong decision at all four corners. Before the repair the
same bench gave 440.5, 620.6, 313.8 and 727.0 ps. The repair widened the
input pairs at the same gate area (nmos 3.6/0.2 um, pmos 2.7/0.2 um),
doubled the clocked tail to 4 um, narrowed the latch nmos to 0.7 um and
replaced the NOR latch with its stacked pmos by a push-pull output latch
with a small keeper. It costs 7% more power (80.5 fJ a decision at typ)
and raises the input capacitance from 7.6 to 9.4 fF. The trip point moves
by up to 21.5 mV with the reference (fast_passives_slow), because the
kickback through the 108 ohm secondary resistor reaches 26.5 mV at the
sampler input there. Vref training takes out the static part.

Reference DAC (bench vref_dac).

==============================================  ======  ======  ======  ===========
figure                                          typ     slow    fast    slow, -40 C
==============================================  ======  ======  ======  ===========
code 0 / 32 / 63 (mV)                           418     397     439     397
                                                600     570     630     570
                                                776     737     815     737
step (mV)                                       5.68    5.39    5.97    5.39
largest DNL (LSB)                               0.18    0.19    0.18    0.18
settling to half a step, 16-code move (ns)      750     818     590     1197
settling to half a step, full scale (ns)        1064    1161    837     1697
ladder power (uW)                               163     148     403     104
==============================================  ======  ======  ======  ===========

The training sequencer waits 300 clk cycles (3 us) after each code change.
The slow and fast columns were run with an earlier sampler candidate as
load.

Secondary ESD stage. The delay from the pad to its output into two samplers
is 2.2 to 2.5 ps at typ, slow, fast and slow at -40 C.

Driver and pad (bench drv, figures of the first schematic lane's cells,
unchanged since).

==================================================  ======  ======  ======
figure                                              typ     slow    fast
==================================================  ======  ======  ======
pull-up / pull-down (ohm)                           39.9    45.7    34.9
                                                    39.7    45.6    35.6
termination (ohm)                                   61.3    72.1    53.7
termination midpoint (mV)                           599     571     637
ESD and pad metal capacitance, pad_esd alone (fF)   199.9   202.6   197.1
pad rise / fall, 20-80% (ps)                        34      50      25
                                                    37      49      31
==================================================  ======  ======  ======

The driver's legs add their own output capacitance at the pad, which this row
leaves out.

There is no impedance calibration yet, so drive and termination follow the
corners by about +15% and -12%.

Clock buffer, demux and write chain, typ (benches clk_buf, demux4, clk_div,
ser, each with a 5 ps step cap): y to yb crossing skew 0.81 ps, y rise and
fall 34.5 and 32.6 ps, y duty 49.6%; demux4 0 bit errors, 62.9 uW; clk_div
clock to q 220.8 ps; ser 0 errors over 48 bits at din, din rise and fall
29.9 and 28.1 ps.

Crossed corners
---------------

Each block's shortest bench was run once at four crossings of the
specification's ranges by ``make crossed`` (configuration
``benches/crossed.toml``, outside the sign-off run): slow_cold (ss, 1.14 V,
-40 C, resistors and capacitors wcs), fast_hot (ff, 1.14 V, 125 C, bcs),
slow_passives_fast (ss, 1.14 V, 125 C, bcs) and fast_passives_slow (ff,
1.26 V, -40 C, wcs). All figures are schematic. The table is from one run of
``make crossed`` on commit ff61435 or 470ba73, which differ only in how
ngspice's warnings are read, and was recorded with commit 4b80ec3. The cells
of these benches have not changed since. The deskew deck has since gained a
10 ps step cap (commit 182d809), so its rows predate that cap.

======================================  ============  ============  ==================  ==================
figure                                  slow_cold     fast_hot      slow_passives_fast  fast_passives_slow
======================================  ============  ============  ==================  ==================
drv pull-up / pull-down (ohm)           43.8, 43.0    36.6, 38.7    39.5, 39.4          41.0, 41.7
drv termination (ohm)                   67.7          58.1          64.1                62.6
drv leakage in high impedance (uA)      0.00001       1.75          0.057               0.0015
ser bit errors over 48 bits             0             0             0                   0
clk_div clock to q (ps)                 303           210           309                 166
clk_div q duty (%)                      53.1          50.9          52.2                51.1
clk_div q to qb skew (ps)               23.1          7.4           8.3                 2.3
sampler worst resolve time (ps)         548.5         288.1         488.4               251.7
sampler wrong decisions                 0             0             0                   0
demux4 bit errors                       0             0             0                   0
vref_dac step (mV)                      5.39          5.40          5.40                5.96
vref_dac settling, full scale (ns)      1697          574           576                 1692
clk_buf crossing skew (ps)              1.5           2.4           1.7                 1.4
deskew smallest / largest step (ps)     18.9, 20.3    9.6, 10.7     15.8, 17.2          9.3, 10.3
deskew range (UI)                       0.98          0.51          0.83                0.49
deskew duty (%)                         50.2 to 50.7  50.3 to 50.8  50.2 to 50.9        50.2 to 50.6
sampler clock duty after clk_buf (%)    49.3 to 50.9  49.7 to 50.6
======================================  ============  ============  ==================  ==================

The sampler rows are from runs of the sampler bench with the repaired
sampler (commit 57fa42e), and the sampler clock duty row from the deskew
bench with the repaired clk_buf (commit e6a7193, the deskew
line unchanged), which now reads the clocks after clk_buf over all 32
codes. The deskew rows above it are from the earlier run. The other rows
are as recorded with 4b80ec3.

The whole lane and the stepped PI sweep on the extracted PI were run at
slow_cold and fast_hot by the runs of ``make lane-crossed`` and ``make pi-crossed``
(configuration ``benches/lane_crossed.toml``), the lane on commit a0a4b6a and the sweep on f290a3a, whose
circuits and decks are those of the CI run below.

=====================================================  ==========  ==========
lane figure (schematic, extracted PI)                  slow_cold   fast_hot
=====================================================  ==========  ==========
write errors / bits compared                           0 / 128     0 / 128
read errors / bits compared                            0 / 128     0 / 128
read eye width at the sampler input (UI)               0.922       0.901
read eye height at the sampler input (mV)              419         388
write eye width / height at the DRAM (UI, mV)          0.891, 390  0.911, 421
read energy (pJ/bit)                                   1.67        2.19
PI with pi_dec (mW)                                    1.30        1.90
trained PI, DQ deskew, edge deskew codes               37, 16, 14  12, 13, 12
trained Vref codes (rising, falling sampler)           33, 32      37, 37
model against transistor eye width (%)                 2.00        2.07
data clock against the eye centre (ps)                 61.1        21.6
CPU s: codes, write, DQS, read                         86, 138,    85, 139,
                                                       176, 630    159, 614
=====================================================  ==========  ==========

=====================================================  ==========  ==========
PI figure (bench pi, extracted PI)                     slow_cold   fast_hot
=====================================================  ==========  ==========
smallest step of ck_data (deg)                         1.18        2.92
smallest step of ck_edge (deg)                         **-0.67**   2.76
INL, end-point fit over a period (deg)                 12.59       4.68
edge-to-data error, worst (ps)                         15.0        4.2
PI output duty, lowest / highest (%)                   48.70,      49.33,
                                                       51.08       50.08
sampler clock duty, lowest / highest (%)               48.48,      49.53,
                                                       51.72       50.65
unit-source margin (V)                                 0.133       0.134
PI power, heaviest code (uW)                           1256        1771
decoder errors over 64 codes                           0           0
=====================================================  ==========  ==========

Both crossed corners start by source stepping with the receive decks'
node shunt and pass. At slow_cold the edge clock steps back by 0.67 degree
in the stepped sweep, which reads each code one period after its change.
Held codes read one, two and three periods after a change stepped -0.73,
+1.07 and +2.28 degrees on an earlier drawing, so the read catches the code
still settling. No row covers slow_cold, and the step is listed in
``signoff/pending`` (``pi_cold_step``). Before the shunt both receive decks failed their
operating point at slow_cold (design notes, Lane start and read power).

Nothing judges clk_div's 23 ps of q to qb skew at slow_cold or the driver's
1.75 uA of leakage at fast_hot, and both are recorded here only.

Longer runs
-----------

Three runs are too long for CI, so each has its own make target
(configuration ``benches/longer.toml``, outside the sign-off run) and was
run once at typ. The long read and the margin scan train the logic on the
model at the corner first and use its codes, as the lane does.

========================  ============  ==============================================  =======  ==============================
run                       bits or       result                                          commit   source
                          samples
========================  ============  ==============================================  =======  ==============================
``make long-read``        1016 bits     0 errors, eye 0.920 UI and 406.5 mV             93d4907  schematic with extracted PI
``make margin-scan``      5 x 128 bits  fails, 3 of 5 transistor reads disagree with    097238e  model, and reads on the
                                        the model's boundary                                     schematic with extracted PI
``make offset-mismatch``  100 samples   residual 0.25 to 6.25 mV, none above 12 mV      4d627c4  schematic with mismatch
========================  ============  ==============================================  =======  ==============================

Long read
~~~~~~~~~

The long read runs the lane's read deck (the same pads, channel, read path
and ngspice options, trap with reltol 1e-3) for 127 words, eight PRBS7
periods, and compares 1016 bits.

It compared 1016 bits with 0 errors, at the codes that the CI run of
a7bbcfe also trained (PI 1, DQ deskew 15, reference 33). The read eye at
the sampler input was 0.920 UI and 406.5 mV, against 0.920 UI and 414.5 mV
over the lane's 128 bits in that CI run, and the data clock sat 21.8 ps
after the eye centre. As in the lane, the run shows the read working over
more patterns and proves no bit error rate, because ngspice's devices add
no noise. The read took 70.8 CPU minutes on one ngspice thread, and the
whole target 72.6 CPU minutes and 72.6 minutes of wall time.

Margin scan
~~~~~~~~~~~

The scan takes the model's error rate of the lane's read, with its 2 ps rms
of jitter and 1 mV rms of noise, over every reference code and 20 PI codes
either side of the trained code (the worse of the two DQ samplers, both on
the same reference). The logic trained PI code 1 and reference code 33, as
in the CI run of a7bbcfe. At 1e-12 the model's eye at the trained reference is open
from 14 codes before the trained code to 13 after it (28 codes of 19.5 ps,
0.875 UI), so the model places the trained code at the eye's centre. At the
trained phase every reference code from 0 to 63 is open, and at the DAC's
end codes the eye narrows to 13 codes (code 0) and 12 codes (code 63).
``doc/margin_scan.png`` shows the map.

Five points were then read on transistors with the lane's read (128 bits of
PRBS7) at the trained deskew code. A point is checked as inside when its
model rate is at most 1e-12 and as outside when it is at least 0.03, about
four errors in 128 bits.

==========================  ====  =========  ==========  =====================  ======
point                       PI    reference  model rate  transistor errors      agrees
==========================  ====  =========  ==========  =====================  ======
14 codes early, inside      51    33         3e-21       0 / 128                yes
16 codes early, outside     49    33         0.22        0 / 128                no
13 codes late, inside       14    33         2e-24       30 / 128               no
15 codes late, outside      16    33         0.077       0 / 128, one bit late  yes
7 codes early, outside      58    63         0.050       0 / 128                no
==========================  ====  =========  ==========  =====================  ======

The transistor eye sits two to three codes earlier against the trained code
than the model puts it. It is still open 16 codes early and already errs 13
codes late. At 15 codes late the read is clean but one bit later than the
bench's timing, so the sampler is then in the next bit's eye, and the bench
counts the point as closed. About one code of the shift is the 21.9 ps by
which the lane's data clock trails the eye centre at PI code 1 (lane at typ
in the CI run of a7bbcfe). The rest, one to two codes, is not explained by
these runs. It may lie between the clock edge and the sampler's decision,
which the model does not hold. The model's matched eye agrees with the
transistor eye in width (2.26%), but not in where the trained code places
the sampling instant. At typ the model's late margin is therefore too large
by at least one code and its early margin too small by at least two. The
clean read at reference code 63 is consistent with the same shift.
``make margin-scan`` exits with a failure for these three points.

The scan took 23.7 minutes of wall time and 51.9 CPU minutes, nearly all of
it the five reads (about 10 CPU minutes each, three side by side).

Offset mismatch
~~~~~~~~~~~~~~~

The offset bench ran over 100 fixed-seed mismatch samples at typ, and its
first 20 samples gave the CI run's figures. The residual offset after the
Vref search was 0.25 to 6.25 mV (mean 3.58 mV, sigma 1.40 mV) against the
limit of 12 mV, so no sample failed. The raw offsets of the 200 DQ samplers
ran from -29.3 to 21.9 mV (mean 1.08 mV, sigma 8.40 mV), 29 of them beyond
12 mV, and the trained codes from 27 to 37. The run prints every sample's
raw offsets. It took 43.8 CPU minutes and 16.0 minutes of wall time, three
samples side by side, 19 to 38 CPU s a sample.
