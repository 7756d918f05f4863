# altstrobe

altstrobe is one DQ bit of a x8 DDR-style DRAM interface PHY at 1.6 Gb/s, in IHP SG13G2 with sg13_lv devices, rppd, rhigh and cap_cmim on one 1.2 V supply. Read data is never clocked by the incoming strobe. A current-mode phase interpolator (PI) moves an internal 800 MHz clock, two StrongARM samplers catch DQ on it, and two more sample the forwarded DQS as an Alexander early/late detector for the tracking loop. Writes leave through a 4:1 CMOS serialiser, a 2:1 mux and a segmented 40 ohm driver whose legs also form the 60 ohm read termination. Energy per bit is the design concern.

## Block diagram

```
 WRITE  word[7:0] @200M --> ser4 x2 --> mux2 --> dq_drv --> pad_esd ==+
              ck800tx --> clk_div --> clk_div (ck400tx, ck200tx)     |
                                                              DQ trace (3 coupled lines)
 READ   pad --+--> sampler_r (vref_a) --> demux4 --+                 |
              +--> sampler_f (vref_b) --> demux4 --+--> 8 bits @200M  DRAM model
                        ^ y_d, yb_d                                   |
  ph[7:0] --> pi --> ck_data --> deskew --> clk_buf --+--> clk_div x2 (ck400rx, ck200rx)
  800 MHz       \--> ck_edge --> deskew --> clk_buf --> sampler_dqs_r/f (DQS pad vs vref_s)
                                                          --> demux4 x2 --> early/late votes
```

## Results

RESULTS_TABLE

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest, and the sign-off tool `signoff`. `signoff` judges the benches against the specification's limits, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane` | the transistor lane at the typical corner (PRBS7 write and read through the channel) |
| `make test` | pytest, then `signoff run signoff/altstrobe.toml` at every corner |
| `make blocks` | each block's own testbench at the typical corner (`CORNER=slow` or `fast` for the others) |
| `make lane-behavioural` | the lane with the bench-only stand-ins of every leaf block, for bench bring-up |
| `make channel` | refits the channel and rewrites `benches/parts/chan3.spice` and `doc/channel_loss.png` |

`.ci/run` installs what the tests use and runs `make test`.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one transistor subcircuit a leaf block, and the lane top `lane.spice` |
| benches/ | block testbenches, the PI sweep, and bench-only parts (channel, DRAM model, behavioural stand-ins) |
| altstrobe/ | channel fit, sources, measurements and the lane bench |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design review, design notes, datasheet and plots |
| tests/ | pytest |
