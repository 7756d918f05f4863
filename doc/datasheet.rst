altstrobe datasheet
===================

altstrobe is one DQ bit of a x8 DDR-style DRAM PHY at 1.6 Gb/s in IHP SG13G2,
on one 1.2 V supply (1.14 to 1.26 V) from -40 to 125 C. Every figure below is
from the schematic (transistors with junction areas and estimated wire loads),
simulated in ngspice 45 with the kit's models. None is from an extracted
layout yet. Each table names the bench that printed it. The lane, PI and
deskew figures come from the sign-off run of ``make test``; the other block
figures come from ``signoff sim`` runs of each block's testbench.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - supply
     - temperature
     - resistors, capacitors
   * - typ
     - tt
     - 1.20 V
     - 27 C
     - typ
   * - slow
     - ss
     - 1.14 V
     - 125 C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - -40 C
     - bcs

Lane
----

The lane bench writes and reads PRBS7 through the coupled channel at each
corner, with every leaf block in transistors. The table comes from the
sign-off run of the lane bench (one continuous write of 176 bits and one
continuous read of 176 bits a corner, with 165 and 144 of them compared
after start-up and latency). The codes come from the bench's own search on
block runs at the corner. A run of this length shows the lane working. It
proves no bit error rate, because ngspice's devices add no noise in a
transient.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - write errors / bits compared
     - 0 / 165
     - 0 / 165
     - 0 / 165
   * - read errors / bits compared
     - 0 / 144
     - 0 / 144
     - 0 / 144
   * - read eye width at the sampler input (UI)
     - 0.933
     - 0.935
     - 0.926
   * - read eye height at the sampler input (mV)
     - 421
     - 438
     - 409
   * - write eye width / height at the DRAM pad (UI, mV)
     - 0.908 / 429
     - 0.879 / 377
     - 0.926 / 475
   * - PI code, DQ and edge deskew codes, reference code
     - 22, 16, 18, 28
     - 26, 16, 17, 28
     - 10, 16, 16, 28
   * - data clock against the eye centre (ps)
     - -14.1
     - 4.5
     - -14.2
   * - edge clock against the DQS crossing (ps)
     - 16.8
     - 23.4
     - -11.0

The edge clock misses the DQS crossing by up to 23 ps, a little more than one
edge-line step, because the search reads the line's step from its two end
codes. The tracking loop will close that gap once the logic exists.

Read energy by block
--------------------

Read energy is taken from each block's own supply over the compared part of
the read, with the PI and the DQS path charged to this bit. The driver in
termination, the pads and the bench sources are excluded.

.. list-table::
   :header-rows: 1

   * - block (mW)
     - typ
     - slow
     - fast
   * - pi
     - 1.605
     - 1.223
     - 2.087
   * - deskew, data and edge
     - 0.501
     - 0.459
     - 0.529
   * - clk_buf, data and edge
     - 0.332
     - 0.292
     - 0.381
   * - sampler, four
     - 0.116
     - 0.105
     - 0.135
   * - demux4, four
     - 0.208
     - 0.183
     - 0.237
   * - clk_div, receive
     - 0.135
     - 0.119
     - 0.155
   * - vref_dac
     - 0.162
     - 0.150
     - 0.198
   * - read energy (pJ/bit)
     - 1.91
     - 1.58
     - 2.33

The limit is 9 pJ/bit at typical, with a stretch goal of 5.

Blocks
------

.. list-table:: Leaf blocks and ports
   :header-rows: 1

   * - block
     - ports
     - job
   * - pad_esd
     - pad vdd vss
     - kit ESD diodes (diodevdd_2kv, diodevss_2kv) and an estimated 148 fF of pad metal, 200 fF at the pad
   * - dq_drv
     - din oe odt pad vdd vss
     - six 240 ohm legs (rppd and MOS), 40 ohm drive, 60 ohm termination to VDD/2 on two legs a side
   * - ser4
     - d0 d1 d2 d3 ck200 ck400 q vdd vss
     - 4:1 serialiser, loads on the falling edge of ck200, d0 leaves first
   * - mux2
     - a b ck800 q vdd vss
     - 2:1 half-rate mux, a leaves first in each pair
   * - clk_div
     - ck rst q qb vdd vss
     - static divide-by-2 with asynchronous reset (q low while rst is high)
   * - sampler
     - inp inn ck q qb vdd vss
     - StrongARM with SR latch, q high when inp is above inn at the rising edge of ck
   * - vref_dac
     - code_a[5:0] code_b[5:0] vref_a vref_b vref_s vdd vss
     - 210-unit rhigh ladder, 64 taps from 0.348 to 0.648 VDD, two TG-tree selectors, vref_s at VDD/2
   * - deskew
     - ckin code[4:0] ckout vdd vss
     - inverter line with 31 thermometer-switched cap_cmim load pairs on odd and even nodes
   * - clk_buf
     - a y yb vdd vss
     - true and complement clock drive for samplers, demux4 and clk_div
   * - demux4
     - d ck800 ck400 ck200 q0 q1 q2 q3 vdd vss
     - 1:4 demux, shift on ck800, word on ck200, q0 the earliest bit
   * - pi
     - ph0..ph7 g0..g5 rst ck_edge ck_data vdd vss
     - current-mode PI, Gray code in, 64 codes a period, ck_data 90 degrees after ck_edge

.. list-table:: Phase interpolator (bench pi, sign-off run, 64 static codes a corner)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - limit (extracted PI)
   * - smallest step of ck_data (deg)
     - 3.74
     - 3.99
     - 2.16
     - at least 0, every corner
   * - largest step of ck_data (deg)
     - 7.83
     - 8.69
     - 9.56
     -
   * - INL, end-point fit over a period (deg)
     - 4.47
     - 4.37
     - 6.70
     - at most 16 at slow
   * - ck_edge to ck_data, worst departure from 90 (deg)
     - 1.85
     - 1.67
     - 1.09
     -
   * - output duty cycle (%)
     - 49.9 to 50.6
     - 50.3 to 51.1
     - 49.8 to 50.2
     -
   * - supply power, worst code (uW)
     - 1663
     - 1288
     - 2163
     -

The PI rows of the specification hold the extracted PI, which is not drawn
yet, so these schematic figures are printed but do not sign the rows off.
A code-step run (bench pi_step) moved the code across 31 to 32 and 63 to 0,
both ways, at 8 phases of the update against ph0, and counted no slip of
ck200rx at typical.

.. list-table:: Driver and pad (bench drv)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - pull-up (ohm)
     - 39.9
     - 45.7
     - 34.9
   * - pull-down (ohm)
     - 39.7
     - 45.6
     - 35.6
   * - termination (ohm)
     - 61.3
     - 72.1
     - 53.7
   * - termination midpoint (mV)
     - 599
     - 571
     - 637
   * - pad capacitance (fF)
     - 199.9
     - 202.6
     - 197.1
   * - pad rise / fall, 20-80% (ps)
     - 34 / 37
     - 50 / 49
     - 25 / 31

There is no impedance calibration yet, so the drive and termination follow
the corners by about +15% and -12%.

.. list-table:: Deskew line (bench deskew, sign-off run)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - limit
   * - smallest step (ps)
     - 12.2
     - 19.2
     - 7.7
     - at least 0, every corner
   * - largest step (ps)
     - 13.3
     - 21.1
     - 8.4
     - at most 25 at slow
   * - range (UI)
     - 0.636
     - 1.009
     - 0.401
     - at least 0.35 at fast
   * - delay at code 0 (ps)
     - 366
     - 524
     - 261
     -
   * - output duty cycle (%)
     - 50.1 to 50.6
     - 50.2 to 50.9
     - 50.2 to 50.6
     -

.. list-table:: Clock buffer (bench clk_buf, real sampler, demux4 and clk_div loads)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - y to yb crossing skew (ps)
     - 0.9
     - 1.4
     - 1.6
   * - y rise / fall, 20-80% (ps)
     - 34 / 32
     - 48 / 46
     - 25 / 24
   * - y duty cycle (%)
     - 49.6
     - 49.5
     - 50.0

.. list-table:: Sampler and demux (benches sampler and demux4)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - resolve time at +-2 mV, 0.6 V reference (ps)
     - 446
     - 651
     - 309
   * - resolve time at +-2 mV, 0.45 V reference (ps)
     - 703
     - no decision
     - 520
   * - estimated input offset sigma (mV)
     - 7.6
     - 7.6
     - 7.6
   * - demux4 bit errors over 64 bits
     - 0
     - 0
     - 0

.. list-table:: Write chain (benches clk_div and ser)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - clk_div clock to q (ps)
     - 221
     - 309
     - 166
   * - bit errors at din over 48 bits
     - 0
     - 0
     - 0
   * - din rise / fall, 20-80% (ps)
     - 30 / 28
     - 42 / 39
     - 22 / 21

.. list-table:: Reference DAC (bench vref_dac)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - code 0 / 32 / 63 (mV)
     - 417 / 600 / 777
     - 396 / 570 / 738
     - 438 / 630 / 816
   * - step (mV)
     - 5.71
     - 5.43
     - 6.00
   * - kickback on the outputs (mV)
     - 2.7
     - 2.3
     - 3.3
   * - ladder power (uW)
     - 184
     - 194
     - 286

The reference DAC settles to one step in 164 ns after a 16-code change at
typical. The figure at slow and fast has not been measured.
