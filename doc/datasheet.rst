altstrobe datasheet
===================

altstrobe is one DQ bit of a x8 DDR-style DRAM PHY at 1.6 Gb/s in IHP SG13G2,
on one 1.2 V supply (1.14 to 1.26 V) from -40 to 125 C. Every figure below is
from the schematic (transistors with junction areas and estimated wire loads),
simulated in ngspice 45 with the kit's models. None is from an extracted
layout yet. Each table names the bench that printed it.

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

LANE_TABLE

Read energy by block
--------------------

ENERGY_TABLE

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

.. list-table:: Deskew line (bench deskew)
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
