# altstrobe

altstrobe is one DQ bit of a x8 DDR-style DRAM interface PHY at 1.6 Gb/s, in IHP SG13G2 with sg13_lv devices, rppd, rhigh and cap_cmim on one 1.2 V supply. Read data is never clocked by the incoming strobe. A current-mode phase interpolator (PI) moves an internal 800 MHz clock, two StrongARM samplers catch DQ on it, and two more sample the forwarded DQS as an Alexander early/late detector. A second-order digital loop in the byte's logic tracks the strobe, and a training sequencer sets the PI, deskew and reference codes. Writes leave through a 4:1 CMOS serialiser, a 2:1 mux and a segmented 40 ohm driver whose legs also form the 60 ohm read termination. Energy per bit is the design concern.

The codes that the transistor lane runs with are found by the real training logic (SystemVerilog in Icarus) on a behavioural lane whose parameters come from block simulations at the same corner.

## Block diagram

```
 WRITE  word[7:0] @200M --> ser4 x2 --> mux2 --> dq_drv --> pad_esd ==+
              ck800tx --> clk_div --> clk_div (ck400tx, ck200tx)     |
                                                              DQ trace (3 coupled lines,
 READ   pad --> esd_secondary --+--> sampler_r (vref_a) --> demux4 --+    PRBS15 aggressors)
                                +--> sampler_f (vref_b) --> demux4 --+--> 8 bits @200M --> rtl/ (gearbox_rx,
                        ^ y_d, yb_d                                        prbs7, cdr_loop, train_seq, regs)
  ph[7:0] --> pi --> ck_data --> deskew --> clk_buf --+--> clk_div x2 (ck400rx, ck200rx)       |
  800 MHz       \--> ck_edge --> deskew --> clk_buf --> sampler_dqs_r/f (DQS pad vs vref_s)    |
                                                          --> demux4 x2 --> early/late votes --+
                       PI code (Gray), deskew codes, Vref codes <-- rtl/ train_seq and cdr_loop
```

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of commit 470ba73 with an empty HOME (`make test`: pytest, 272 passed, then `signoff run signoff/altstrobe.toml`), which ended `SIGNOFF OPEN`: every item that fails is listed in `signoff/pending`. The run of commit ff61435 before it printed the same figures. Transistor figures are from the schematic (junction areas and estimated wire loads; the PI is not drawn yet). Model figures are estimates of the statistical model, which states 2 ps rms of random jitter and 1 mV rms of noise. The lane's codes come from the training logic run on the model at the same corner.

| figure | typ | slow | fast | limit | bench, source |
|---|---|---|---|---|---|
| PRBS7 write errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, at least 127 bits | lane, schematic |
| PRBS7 read errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, at least 127 bits | lane, schematic |
| read eye width at the sampler input (UI) | 0.914 | 0.915 | 0.897 | at least 0.5 at slow | lane, schematic |
| read eye height at the sampler input (mV) | 420 | 435 | 410 | at least 150 at slow | lane, schematic |
| read energy (pJ/bit) | 1.99 | 1.64 | 2.42 | at most 9 at typ (stretch 5) | lane, schematic |
| trained codes: PI, DQ deskew, edge deskew, Vref | 14, 13, 13, 33 | 46, 14, 14, 34 | 33, 17, 14, 35 | none | lane, logic on the model |
| model's matched eye against the transistor eye (%) | 2.71 | 2.33 | 2.93 | at most 20 | lane, model and schematic |
| trained eye width of the stressed byte at 1e-12 (UI) | 0.528 | 0.544 | 0.525 | at least 0.3 | model, model estimate |
| over-range byte flagged | 1 | 1 | 1 | at least 1 | model, logic on the model |
| residual sampler offset after Vref training (mV) | 5.75 (20 samples) | | | at most 12 | offset, schematic with mismatch |
| deskew smallest / largest step (ps) | 12.3 / 13.3 | 19.2 / 21.1 | 7.7 / 8.4 | at least 0; at most 25 at slow | deskew, schematic |
| deskew range (UI) | 0.636 | 1.009 | 0.400 | at least 0.35 at fast | deskew, schematic |
| PI smallest step (deg) | 3.80 | 2.72 | 2.18 | at least 0, extracted PI | pi, schematic |
| PI INL (deg) | 5.81 | 3.43 | 7.91 | at most 16 at slow, extracted PI | pi, schematic |
| logic bench failures / outputs unknown after reset | 1 / 0 | | | 0 / 0 | logic, RTL in Icarus on the model |

That run took 253.4 CPU minutes and 50.1 minutes of wall time on 8 cores, as `.ci/run` printed, against a ceiling of 150 CPU minutes (`ci_cpu` in `signoff/pending`). The failing items it lists as open are the logic bench's slow-corner case, the flow rows, the drawn PI, the layout fault, the PI's and the sampler's misses at slow and -40 C, and the CPU ceiling. The earlier run of ff61435 ended `SIGNOFF FAIL` on one of the 20 offset samples, where ngspice warned of a singular matrix, recovered by gmin stepping and finished, and the bench's log check took the warning for a failure; its own time print failed on an awk variable name, and `/usr/bin/time` gave 216.2 CPU minutes and 42.4 minutes of wall time. Both were mended in 470ba73.

The channel loses 4.0 dB at 800 MHz (`doc/channel_loss.png`). `doc/training_trace.png` shows the PI code through one training on the model (drawn by `benches/logic/training_trace.py`), `doc/model_bathtub_typ.png` the bathtub of the stressed byte's worst sampler at typ from that run's model bench (drawn by `python3 -m model.bathtub RUN_FOLDER OUTPUT`), `doc/datasheet.rst` has the block figures, energy by block, the crossed corners and CPU by bench, `doc/design_review.rst` the review findings and what covers each, and `doc/design_notes.rst` each design failure met. `doc/read_eye_typ.png` is the read eye at the DQ sampler input of the typical read in that run, drawn by `python3 -m altstrobe.plots RUN_FOLDER OUTPUT TITLE` from its waveforms.

## Use

The project needs ngspice 45, Icarus Verilog and Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and the sign-off tool `signoff`. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb) are in `requirements.txt`, and `make lane` and `make test` install them first. `signoff` judges the benches against the specification's limits, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane` | block runs and the model at the typical corner, the logic trained on the model, then the transistor lane's PRBS7 write and read with those codes |
| `make test` | pytest, then `signoff run signoff/altstrobe.toml` at every corner |
| `make blocks` | each block's own testbench at the typical corner (`CORNER=slow` or `fast` for the others) |
| `make crossed` | each block's shortest bench at four crossed corners, tabulated in `build/crossed.md` |
| `make lane-behavioural` | the lane with the bench-only stand-ins of every leaf block, for bench bring-up, outside the sign-off |
| `make channel` | refits the channel and rewrites `benches/parts/chan3.spice` and `doc/channel_loss.png` |

`.ci/run` installs what the tests use, runs `make test` under `/usr/bin/time` and prints its CPU and wall minutes.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one transistor subcircuit a leaf block, and the lane top `lane.spice` |
| rtl/ | the byte's logic: gearbox_tx, gearbox_rx, prbs7, cdr_loop, train_seq, regs and altstrobe_top |
| model/ | the statistical eye of the byte and the behavioural lane that the logic trains on |
| benches/ | the lane's read, strobe and write decks, block testbenches, the PI sweep, the offset and logic benches, and bench-only parts (channel, DRAM model, phase chains, behavioural stand-ins) |
| altstrobe/ | channel fit, sources, measurements, block runs for the model, training, and the lane, model and offset benches |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design review, design notes, datasheet and plots |
| tests/ | pytest, and the planted faults in tests/faults/ |
