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

Figures from the run of `.ci/run` on a clean clone of commit e7eb69b with an empty HOME (`make test`: pytest, 467 passed, `make layout`, then `signoff run signoff/pi.toml`, `signoff run signoff/sampler.toml` and `signoff run signoff/altstrobe.toml`). `signoff/pi.toml` and `signoff/sampler.toml` ended `SIGNOFF PASS` and `signoff/altstrobe.toml` `SIGNOFF OPEN` (22 of 23 rows and 4 of 4 faults passed; the stretch row is printed and gates nothing), with every failing item listed in `signoff/pending`. The PI is the drawn and extracted PI (capacitance only) in every bench that holds it; every other block is its schematic (junction areas and estimated wire loads). Model figures are estimates of the statistical model, which states 2 ps rms of random jitter and 1 mV rms of noise. The lane's codes come from the training logic run on the model at the same corner.

| figure | typ | slow | fast | limit | bench, source |
|---|---|---|---|---|---|
| PRBS7 write errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, at least 127 bits | lane, schematic with extracted PI |
| PRBS7 read errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, at least 127 bits | lane, schematic with extracted PI |
| read eye width at the sampler input (UI) | 0.921 | 0.920 | 0.904 | at least 0.5 at slow | lane, schematic with extracted PI |
| read eye height at the sampler input (mV) | 407 | 433 | 411 | at least 150 at slow | lane, schematic with extracted PI |
| write eye width / height at the DRAM (UI, mV) | 0.918 / 435 | 0.889 / 386 | 0.930 / 479 | none | lane, schematic with extracted PI |
| read energy (pJ/bit) | 2.14 | 1.80 | 2.50 | at most 9 at typ (stretch 5) | lane, schematic with extracted PI |
| trained codes: PI, DQ deskew, edge deskew, Vref | 1, 15, 13, 33 | 37, 15, 13, 34 | 23, 16, 12, 35 | none | lane, logic on the model |
| model's matched eye against the transistor eye (%) | 2.15 | 2.01 | 2.37 | at most 20 | lane, model and schematic |
| trained eye width of the stressed byte at 1e-12 (UI) | 0.535 | 0.464 | 0.487 | at least 0.3 | model, model estimate |
| over-range byte flagged | 1 | 1 | 1 | at least 1 | model, logic on the model |
| residual sampler offset after Vref training (mV) | 5.75 (20 samples) | | | at most 12 | offset, schematic with mismatch |
| deskew smallest / largest step (ps) | 12.1 / 13.6 | 19.0 / 21.1 | 7.4 / 8.6 | at least 0; at most 25 at slow | deskew, schematic |
| deskew range (UI) | 0.635 | 1.009 | 0.400 | at least 0.35 at fast | deskew, schematic |
| PI smallest step (deg) | 2.72 | 1.96 | 2.87 | at least 0 | pi, extracted PI |
| PI INL (deg) | 6.41 | 8.37 | 5.08 | at most 16 at slow | pi, extracted PI |
| sampler clock duty over the codes (%) | 49.43 to 50.66 | 48.53 to 51.57 | 49.53 to 50.61 | 48 to 52 at every corner | pi, extracted PI |
| PI power, heaviest code (uW); unit-source margin (V) | 1679; 0.180 | 1386; 0.124 | 2082; 0.225 | above 0 | pi, extracted PI |
| PI duty on held codes, worst of typ, slow, fast, slow_cold and fast_hot (%) | 48.63 | | | 48 to 52, own row | pi.toml core, extracted PI |
| sampler resolve time for 5 mV, worst of typ, slow, fast and slow_cold (ps) | 548.5 | | | at most 625, own row | sampler.toml, schematic |
| logic bench failures / outputs unknown after reset | 6 / 0 | | | 0 / 0 | logic, RTL in Icarus on the model |
| logic synthesis: cells, flops, area (mm2) | 13,355, 2,489, 0.2515 | | | 6,500 and 2,100 (targets) | flow bench, the stock flow's Yosys and ABC |
| logic through the stock flow: setup / hold slack (ns); route violations | 0 violations | 0.462 / 0.235 | 2.024 / 0.100 | slack at least 0; 0 violations | flow bench, extracted routed layout at the kit's slow and fast Liberty, 34.6 CPU minutes |

That run took 132.6 CPU minutes and 29.8 minutes of wall time on 8 cores, as `.ci/run` printed, against a ceiling of 200, with the stock flow in it: the flow bench took 34.6 CPU minutes (2,078 CPU s, 1,633 of them in the detailed router) on the lean logic, which synthesises to 13,355 cells and 2,489 flops against 37,774 and 4,008 before. The logic bench took 1,025 CPU s. All four planted faults were caught; the clock buffer fault, a listed miss with the first logic, now closes the stressed eye at slow (0.298 UI). The items open in `signoff/pending` are six listed misses of the logic bench (corner_slow by 0.2 ps, common_offset_fast_8p0, range_edge_fast, strobe_half_period, fifo_phase_sweep and stressed_quiet_strobe), the logic's size against its targets, the review's findings W1 (DQS capture) and W7 (lane start), the FIFO flag's band outside its design range, the model's sampling phase against the margin scan's transistor reads, the receive ports' hold margin, and three of the drawn PI: its smallest step at slow against the schematic's, its power against the schematic's, and the edge clock's step back at ss, 1.14 V, -40 C.

At the crossed corners ss, 1.14 V, -40 C and ff, 1.14 V, 125 C the whole lane passed (the two runs of `make lane-crossed`, on commit a0a4b6a: 0 errors in 128 bits each way, read eye 0.922 and 0.901 UI, 1.67 and 2.19 pJ/bit), and the PI sweep on the extracted PI held the sampler clocks within 48.48 to 51.72% (the two runs of `make pi-crossed`, on f290a3a); datasheet, Crossed corners.

Longer runs, each a make target outside CI (datasheet, Longer runs): `make long-read` read 1,016 PRBS7 bits on transistors at typ with 0 errors (commit 93d4907), `make offset-mismatch` gave a residual of 0.25 to 6.25 mV over 100 mismatch samples (commit 4d627c4), and `make margin-scan` failed its own check, three of five transistor reads disagreeing with the model's eye boundary (commit 097238e).

The channel loses 4.0 dB at 800 MHz (`doc/channel_loss.png`). `doc/pi_layout.png` is the drawn PI, drawn from the GDS by `make layout`. `doc/training_trace.png` shows the PI code through one training on the model (corner_typ case of the logic bench, drawn by `benches/logic/training_trace.py`), `doc/model_bathtub_typ.png` the bathtub of the stressed byte's worst sampler at typ (drawn by `python3 -m model.bathtub RUN_FOLDER OUTPUT`), and `doc/read_eye_slow.png` and `doc/read_eye_typ.png` the read eye at the DQ sampler input at slow and typ on transistors with the extracted PI (drawn by `python3 -m altstrobe.plots RUN_FOLDER OUTPUT TITLE`). `doc/margin_scan.png` is the read's error rate on the model at typ over the reference code and the PI code around the trained point, with the five transistor reads on its boundary (drawn by `python3 -m altstrobe.margin_plot RUN_FOLDER OUTPUT`, which `make margin-scan` runs). The PI picture is drawn from the layout of this release. The training trace is drawn from the logic bench of the CI run of e7eb69b, the other three from the run folders of the CI run of 24a94d9. The margin scan is drawn from the run of `make margin-scan` on commit 097238e. `doc/datasheet.rst` has the logic's ports and registers, the analog pins that the logic drives, the block figures, the PI schematic against extracted, energy by block, the crossed corners, the faults and CPU by bench, `doc/design_review.rst` the review findings and what covers each, and `doc/design_notes.rst` each design failure met.

## Use

The project needs ngspice 45, Icarus Verilog, Yosys, KLayout with its Python module, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and the sign-off tool `signoff`. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb) are in `requirements.txt`, and `make lane` and `make test` install them first. `signoff` judges the benches against the specification's limits, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Two commands set a clone up:

```
make setup     # Python packages of requirements.txt
make layout    # the PI's GDS, which every bench that holds the PI extracts
```

| command | what it does |
|---|---|
| `make lane` | draws the PI if its GDS is missing, then block runs and the model at the typical corner, the logic trained on the model, and the transistor lane's PRBS7 write and read with those codes |
| `make test` | pytest, `make layout`, then `signoff run signoff/pi.toml`, `signoff run signoff/sampler.toml` and `signoff run signoff/altstrobe.toml` at every corner |
| `make layout` | draws the PI (`layout/pi.py`) into `build/gds/pi.gds` and redraws `doc/pi_layout.png` |
| `make blocks` | each block's own testbench at the typical corner (`CORNER=slow` or `fast` for the others) |
| `make crossed` | each block's shortest bench at four crossed corners, tabulated in `build/crossed.md` |
| `make lane-crossed` | the whole transistor lane, with codes trained on the model, at ff 1.14 V 125 C and ss 1.14 V -40 C (`benches/lane_crossed.toml`) |
| `make pi-crossed` | the stepped PI sweep on the extracted PI at the same two corners |
| `make long-read` | the lane's read on transistors at typ over eight PRBS7 periods (1,016 bits) with the codes trained on the model, then bits compared, errors and the read eye (73 minutes of wall time on one ngspice thread) |
| `make margin-scan` | the model's read eye over every reference code and 20 PI codes either side of the trained point at typ, five transistor reads on its boundary, and `doc/margin_scan.png` |
| `make offset-mismatch` | the offset bench over 100 fixed-seed mismatch samples at typ, with the residual's least, largest and spread and every raw offset |
| `make lane-behavioural` | the lane with the bench-only stand-ins of every leaf block, for bench bring-up, outside the sign-off |
| `make channel` | refits the channel and rewrites `benches/parts/chan3.spice` and `doc/channel_loss.png` |
| `make synth` | the stock OpenROAD flow's synthesis of the logic from `rtl/` (`$FLOW_HOME`, work folder `build/flow`), then its cells, flops, area and CPU seconds |
| `make synth-modules` | the same synthesis with the hierarchy kept, then cells and flops module by module |
| `make flow` | the flow bench of `signoff/altstrobe.toml` alone: the stock OpenROAD flow on the logic from synthesis to detailed route with the kit's slow and fast Liberty, then extraction and the worst setup and hold slack at each, and the route's violations, judged by the flow rows (CI runs it in `make test`) |

`.ci/run` installs what the tests use, runs `make test` under `/usr/bin/time` and prints its CPU and wall minutes.

On a fresh clone of commit 426c571 with an empty HOME, `make lane` (Python packages, then the PI's GDS, then the lane) ran to its end at typ in about 10 minutes of wall time on 8 cores; the lane's four runs printed 921 CPU s (lane, schematic with the extracted PI: 0 errors in 128 write and 128 read bits, read eye 0.919 UI and 408.1 mV, 2.132 pJ/bit, model against transistor eye 2.29%).

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one transistor subcircuit a leaf block (the PI as `pi`, the drawn interpolator, and `pi_dec`, its code path), and the lane top `lane.spice` |
| layout/ | the PI's layout script and the script that draws its picture |
| rtl/ | the byte's logic: gearbox_tx, gearbox_rx, prbs7, cdr_loop, train_seq with train_datapath and vref_search, regs and altstrobe_top |
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow |
| model/ | the statistical eye of the byte and the behavioural lane that the logic trains on |
| benches/ | the lane's read, strobe and write decks, block testbenches, the PI sweep, the offset and logic benches, and bench-only parts (channel, DRAM model, phase chains, behavioural stand-ins) |
| altstrobe/ | channel fit, sources, measurements, the corner record and bench timing (`bench.py`), block runs for the model, training, the lane, model and offset benches, and the PI's wiring by class of net (`netcap.py`) |
| signoff/ | the sign-off configuration, the PI's own analog configuration, the sampler's own configuration, the specification's limits and the pending list |
| doc/ | design review, design notes, datasheet and plots |
| tests/ | pytest, the RTL unit testbenches in tests/rtl/, test inputs in tests/cases/ (logic-bench scenarios and the datapath's known answers), and the planted faults in tests/faults/ |
