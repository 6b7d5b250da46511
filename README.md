# achroma-linestore

achroma-linestore is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for a monochrome image-sensor chip. It holds the defect-pixel table that the readout pipeline reads on every row, so it must read within 5 ns from 1.62 V to 1.98 V and from -40 C to 125 C. Between frames it gates its periphery supply while the array keeps its data on the always-on supply.

The circuits are SPICE subcircuits on the kit's nfet_01v8 and pfet_01v8, one block a file. The power sequencer is SystemVerilog, synthesised to sky130_fd_sc_hd and simulated on the kit's cell transistors inside the macro. Cell ratios, the sense amplifier's devices and the replica's length and trip point come from automatic characterization: figures measured in ngspice .control blocks at all five corners and at the crossings that limit the cell, a differential-evolution optimizer over the worst-corner figures, and a sweep of the replica against the read's split and bitline swing (sizing/). The array core is drawn with the kit's device generators in Magic as tiles that abut: the row decoder (16 rows with their wordline drivers, read cut and clamps, and the predecoders beneath), the replica column, 16 columns (16 cells, precharge, bitline hold, write driver and sense amplifier) and an output bit under each column. Every bench simulates the tiles' extracted netlists, and the assembled core has its own DRC, LVS and extraction. Control, the header and the sequencer are not drawn yet. A Python model (model/) predicts access time and read-error probability from block benches run at each corner, and is held to the extracted column within 15%.

## Block diagram

```
            clk sleep rst_n                          ce we addr din
                 |                                        |
          +------v------+  pclk  +------------------------v------+
          |  sequencer  |------->| control: input latches, access|
          | (vdd, kit   |        | latch, pre_n wl_en we_en sae ld|
          |  cells)     |        +---+-----------+-----------+----+
          +--+---+---+--+            |wl_en      |pre_n      |sae, ld
  hdr_small_n|   |   |iso,clamp,     |           |we_en      |
  hdr_large_n|   |   |hold_n,        v           v           v
          +--v-+ |   |periph_rst +--------+  +-----------------------------+
  vdd --->|head| |   |           |  row   |  | 16 columns: 16 bitcells,    |
          | er |-+-> vddp        |decoder |->| precharge, bitline hold,    |
          +----+     |           +--------+wl| write driver, StrongARM     |
                     |           +--------+  | sense amplifier             |
                     +---------->| clamps |  +--------------+--------------+
                                 +--------+                 | q
                                 +--------+  rtrip          v
                                 | replica|------> sae  +---------+
                                 | column |             | output  |--> dout
                                 +--------+             | latches,|
                                                        | iso gate|
                                                        +---------+
```

The array, precharge, bitline hold, clamps, sequencer and isolation gates are on `vdd`. Decoder, control, write drivers, sense amplifiers and output latches are on `vddp`, which the header switches off in power-down. Every n-well is tied to `vdd`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `clk` | input | clock, 50 MHz, access on the rising edge |
| `ce` | input | access enable, sampled at the rising edge |
| `we` | input | 1 writes, 0 reads |
| `addr[3:0]` | input | word address (`a0` to `a3`) |
| `din[15:0]` | input | write data |
| `dout[15:0]` | output | read data, held until the next read, 0 after wake-up and while isolated |
| `sleep` | input | 1 requests power-down, synchronous to `clk` |
| `rst_n` | input | sequencer reset, asserted asynchronously and released through a two-flop synchroniser, so it may rise at any time |
| `ready` | output | 1 while accesses are accepted |
| `vdd`, `vss` | supply | always-on supply 1.62 V to 1.98 V, ground |

## Results

Figures from the `signoff run` of every configuration in signoff/ at commit ccb5d9c, inside .ci/run in a fresh clone with an empty HOME on this machine (2026-12-26). The table is typed out by `python3 doc/results.py --folder build/signoff` from that run's reports. bitcell, decoder, replica, output_bit and core end SIGNOFF PASS. linestore and column end SIGNOFF OPEN, every open item on signoff/pending: the project's power budget, the read's bitline swing, and the column's two rows, which time the read with the sense-enable driver of control as a schematic. The core's tiles are drawn and every bench simulates their extractions; control, the header and the sequencer are schematics with estimated wire loads, on transistors. The core_trip row is from the CI run of commit 288b095, which gave the core its `rwl` pin and the core bench a load on it. That run gave every other figure the same as the run of ccb5d9c.

| Row | Configuration | Limit | Worst | Corner | View | Status |
|---|---|---|---|---|---|---|
| store_return_typical | linestore | at most 0 | 0 bits | tt | extracted core tiles, control and power-down blocks schematic | pass |
| store_return | linestore | at most 0 | 0 bits | tt | extracted core tiles, control and power-down blocks schematic | pass |
| read_access | linestore | at most 5 | 2.84013 ns | ss_cold | extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic | pass |
| sensing_signal | linestore | at least 90 | 277.525 mV | fs_hot | extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic | pass |
| read_snm | linestore | at least 100 | 193.271 mV | ff_hot | extracted cell | pass |
| retention_current | linestore | at most 10 | 1.01132 uA | ff_hot | extracted core tiles, control and power-down blocks schematic | pass |
| retention_readback | linestore | at most 0 | 0 bits | ff_hot | extracted core tiles, control and power-down blocks schematic | pass |
| wake_up | linestore | at most 120 | 82.4827 ns | ss_cold | extracted core tiles, control and power-down blocks schematic | pass |
| power | linestore | at most 400 | 310.005 uW | tt | extracted core tiles, control and power-down blocks schematic | pass |
| model_agreement | linestore | at most 15 | 7.08545 % | tt | model against the extracted critical column | pass |
| sequencer_bench | linestore | at most 0 | 0 checks | tt | RTL and synthesised netlist, Icarus | pass |
| sequencer_reset | linestore | at most 0 | 0 outputs | tt | synthesised netlist, Icarus | pass |
| sequencer_setup_slack | linestore | at least 0 | 8.2443 ns | tt | routed netlist, OpenSTA | pass |
| sequencer_hold_slack | linestore | at least 0 | 0.1705 ns | tt | routed netlist, OpenSTA | pass |
| sequencer_route | linestore | at most 0 | 0 violations | tt | routed layout, OpenROAD | pass |
| write_margin | linestore | at least 150 | 556.975 mV | fs_hot | extracted cell | pass |
| write_margin_fs_cold | linestore | at least 150 | 562.025 mV | fs_hot | extracted cell | pass |
| read_snm_sf_hot | linestore | at least 100 | 160.944 mV | sf_cold | extracted cell | pass |
| read_snm_sf_hot_1v98 | linestore | at least 100 | 157.276 mV | sf_cold | extracted cell | pass |
| wake_inrush | linestore | at most 2 | 1.60424 mA | ff_hot | extracted core tiles, control and power-down blocks schematic | pass |
| read_swing | linestore | at most 600 | 767.864 mV | ff_hot | extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic | open (pending) |
| write_readback | linestore | at most 0 | 0 bits | fs_hot | extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic | pass |
| write_flip_margin | linestore | at least 0.15 | 0.76558 ns | fs_hot | extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic | pass |
| power_budget | linestore | at most 250 | 310.005 uW | tt | extracted core tiles, control and power-down blocks schematic | open (pending) |
| sense_offset_sigma | linestore | at most 20 | 16.5264 mV | ff_hot | extracted sense amplifier | pass |
| sense_offset_mean | linestore | at least -5, at most 5 | 1.2207 mV | tt | extracted sense amplifier | pass |
| read_access_stretch | linestore | at most 3.5 | 2.84013 ns | ss_cold | extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic | stretch, met |
| retention_current_stretch | linestore | at most 3 | 1.01132 uA | ff_hot | extracted core tiles, control and power-down blocks schematic | stretch, met |
| column_area | linestore | no limit | 471.24 um2 |  | layout | stretch, measured |
| read_snm | bitcell | at least 100 | 193.271 mV | ff_hot | extracted cell | pass |
| column_read | column | at most 0 | 0 bits | tt | extracted column, predecoder, decoder rows and replica, sense enable schematic | pass on the schematic, open (pending) |
| column_margin | column | at least 0 | 282.751 mV | fs_hot | extracted column, predecoder, decoder rows and replica, sense enable schematic | pass on the schematic, open (pending) |
| decoder_wordline | decoder | at most 1 | 0.91881 ns | ss_cold | extracted row decoder, extracted cells as loads | pass |
| decoder_wrong_row | decoder | at most 10 | 1.16651 % | fs_hot | extracted row decoder, extracted cells as loads | pass |
| replica_trip | replica | at most 0.5 | 0.226739 ns | ss_cold | extracted replica | pass |
| output_dout | output_bit | at most 0.55 | 0.411833 ns | ss_cold | extracted output bit | pass |
| core_trip | core | at most 1.5 | 0.437081 ns | tt | extracted core | pass |
| core_area | core | no limit | 10464.1 um2 |  | layout | stretch, measured |

Read access at each corner (access bench, same run): tt 1.83 ns, ss_cold 2.84, ff_hot 1.44, sf_cold 2.54, fs_hot 2.28. The split at `sae` is 278 to 432 mV, and the read's bitline swing 529 to 768 mV. The write bench's least time from a written cell's flip to its wordline's fall is 0.77 ns at fs, 1.62 V, -40 C (8 samples), with no bit error there or at ss_cold. Wake-up takes 81.3 to 82.5 ns at 50 MHz at the five corners. The model reads 4.6 to 7.1% low on access time against the extracted read path over the two mismatch samples of every corner. Its split is about a third low, so its largest predicted bit-error probability, about 1e-50, leans to the safe side (datasheet, Behavioural model). The crossings of the specification's ranges outside the five corners (`make crossings`, rerun on the drawn core) are in the datasheet; all met, the closest being the in-rush at ff, 1.98 V, -40 C, 1.90 mA against 2 mA.

The power row is 310 uW at tt against the specification's 400 uW. The read's wordline cut took the schematic read path from 292 to 284 uW, and the drawn decoder's, replica's and output bits' wires added 26 uW. The project's own budget of 250 uW is not met after three attempts, recorded in doc/failures.rst, and stays on signoff/pending. So does the read's bitline swing, 768 mV at ff_hot against the project's 600 mV, where the sense amplifier's kickback comes on top of the split.

CI time: the whole of .ci/run took 1,653 s (27.6 minutes) on this machine's 8 cores, with the configurations run side by side, and 125.9 CPU-minutes (`/usr/bin/time`). That is within the 30 minutes but over the 120 CPU-minutes allowed, by 6. A run of commit 2097ac2, which changes only documents, the results script and its test since ccb5d9c, took 1,862 s (31.0 minutes) and 141.8 CPU-minutes on the same machine, with the same verdicts, so the run varies by about a tenth and is over both limits. The cuts made for the core's added runs are in doc/failures.rst (CI past its budget once the core was drawn): the column and decoder benches' lumped loads and the column bench's bisection, and coarser maximum time steps in the access, write, wakeup, power and store-and-return decks, each measured against the finer step. The first run with the drawn core had taken 30.5 minutes and 136 CPU-minutes, and a second, with more linestore jobs side by side, 19.6 minutes and 130 CPU-minutes, because five whole-macro runs at once contend for memory: a store-and-return run at tt took 487 s of CPU beside one other run, against about 570 s a run inside CI. The slowest bench was the store-and-return deck at sf_cold, about 12 minutes (from its run folder's file times), against its 60-minute time-out. By bench: macro 47.5 minutes over five corners, model 19.6 over ten runs, wakeup 9.3, write 8.7 over 16, retention 8.2, access 3.8, power 2.5, the two SNM benches 4.0, decoder 1.9 and the sequencer flow 0.9. The column's 200 runs took about 16 CPU-minutes, at 4 s to 5 s a run. The run of commit 288b095, which changes no linestore bench, took 3,354 s (55.9 minutes) and 254 CPU-minutes on this machine later the same day, with the same verdicts, about twice both limits. Each bench took about twice its time in the run of ccb5d9c (the store-and-return deck at sf_cold 1,433 s), and the access deck at tt, run alone afterwards, took 67 s of CPU.

## Using it

Two commands:

- `make` runs the main job, the store-and-return bench at the typical corner (`signoff sim signoff/linestore.toml macro --corner tt`).
- `make check` builds the sequencer netlist and the layout, checks the generated benches, runs the tests and then `signoff run` on every configuration in signoff/.

`make layout` draws every tile (bitcell, precharge, bitline hold, write driver, sense amplifier, decoder row, predecoder, replica cell, output bit), assembles the column, the row decoder and the replica column from them, and places the core, all into build/layout with Magic. `make sequencer_bench` runs the sequencer's cocotb bench and reset test, and `make sequencer_flow` takes it through the OpenROAD flow. `make crossings` runs the benches where the specification's ranges cross outside the five corners, and `python3 doc/access_plot.py` runs the model over supply and temperature; neither is part of CI.

The project needs `signoff`, the sign-off command installed on these machines, as well as ngspice, Yosys, Icarus Verilog, OpenROAD with the stock OpenROAD-flow-scripts under `FLOW_HOME`, Magic, Netgen, KLayout and the sky130A kit under `PDK_ROOT`. Both variables must be set (.ci/run sets them to this machine's install paths), and the Makefile and scripts stop when either is missing. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on signoff/pending, with its reason.

Python packages (numpy, scipy, pytest, matplotlib, klayout and cocotb) are installed from PyPI by .ci/run.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, repeated structures (input latch, decoder row, output bit, replica cell) as leaves of their own, the drawn core (core.spice) and the top level (linestore.spice) |
| layout/ | one Magic script per drawn tile, the ones that assemble the column, the row decoder and the replica column, and the one that places the core |
| rtl/ | the sequencer, its synthesis script and the script that types out its SPICE netlist |
| verif/ | the sequencer's cocotb bench, its reset test and the script that runs both for `signoff` |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, hooks and the script that runs it and reads its reports |
| model/ | the behavioural model: its equations, its block benches (model/decks) and its command bench, and the sequencer's reference walk |
| benches/ | ngspice decks; the macro-level ones (macro, access, write, wakeup, retention, power) are typed out by benches/generate.py, the tile, column and core benches are written by hand |
| sizing/ | the characterization and sizing tool, and the chosen sizes (chosen.json) |
| signoff/ | the sign-off configurations (linestore for the specification's rows, one for each drawn tile, the column and the core), the locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds inputs written here, tests/faults the planted faults |
| doc/ | datasheet, budgets rebuilt from the device figures, design review, failures met during design, plots and their generators (doc/plots.py, doc/access_plot.py, doc/column_layout.py, doc/core_layout.py) |
