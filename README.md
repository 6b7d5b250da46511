# achroma-linestore

achroma-linestore is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for a monochrome image-sensor chip. It holds the defect-pixel table that the readout pipeline reads on every row, so it must read within 5 ns from 1.62 V to 1.98 V and from -40 C to 125 C. Between frames it gates its periphery supply while the array keeps its data on the always-on supply.

The circuits are SPICE subcircuits on the kit's nfet_01v8 and pfet_01v8, one block a file. The power sequencer is SystemVerilog, synthesised to sky130_fd_sc_hd and simulated on the kit's cell transistors inside the macro. Cell ratios and the sense amplifier's devices come from automatic characterization: figures measured in ngspice .control blocks at all five corners, and a differential-evolution optimizer over the worst-corner figures (sizing/).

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
| `rst_n` | input | sequencer reset, asserted asynchronously; the driver must release it synchronously to `clk` |
| `ready` | output | 1 while accesses are accepted |
| `vdd`, `vss` | supply | always-on supply 1.62 V to 1.98 V, ground |

## Results

Figures from the `signoff run signoff/linestore.toml` of commit a76c2ee on this machine (2026-12-25, 47 minutes on 8 cores, 175 CPU-minutes). Every figure is from the schematic with estimated wire loads, simulated on transistors. Nothing is drawn or extracted yet, and the model does not exist yet.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| store and return, bit errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| read access, ns | at most 5.0 (stretch 3.5) | 1.32 | 1.99 | 1.07 | 1.68 | 1.70 | met, stretch met |
| bitline split at `sae`, mV | at least 90 | 1108 | 1143 | 1121 | 1313 | 775 | met |
| read SNM at 1.62 V, least of 40 samples, mV | at least 100 | 199 | 228 | 143 | 139 | 246 | met |
| write trip at 1.62 V, least of 40 samples, mV (project row) | at least 150 | 602 | 557 | 648 | 703 | 496 | met |
| write trip at fs, 1.62 V, -40 C, least of 40 samples, mV (project row) | at least 150 | | | | | 491 | met |
| power-down current, uA | at most 10 (stretch 3) | | | 1.15 | | | met, stretch met |
| read-back after power-down, bit errors | 0 | | | 0 | | | met |
| wake-up to first correct read, ns | at most 120 | 81.2 | 81.7 | 80.9 | 81.5 | 81.4 | met |
| power at 50 MHz, alternating read and write, uW | at most 400 | 356 | | | | | met |
| column area | reported | | | | | | not drawn yet (pending) |
| model against extracted column, access error | at most 15% | | | | | | not built yet (pending) |
| sequencer bench, reset test, slack, routing | 0, 0, 0 ns, 0 | | | | | | not built yet (pending) |

In the power-down bench `vddp` had fallen to 0.79 V at the end of its 5 us and was still falling. The headers' off-current with the full supply across them, 27 nA at ff_hot (power_domain bench), bounds what the rest of the decay can add to the 1.15 uA.

The first macro run at tt took 1,439 s and 3.1 GB, of which about 6 minutes was expanding the kit's device subcircuits. After the cuts described in doc/failures.rst the macro bench takes 16 minutes at tt and 21 minutes at the cold corners. A whole CI run (.ci/run in a fresh clone with an empty HOME) took 2,320 s on this machine's 8 cores and 139 CPU-minutes, ending SIGNOFF OPEN. The sign-off run takes 139 to 175 CPU-minutes (the higher figure with other jobs on the machine), so about 70 to 90 minutes on two cores. `make signoff` gives signoff one job for each 5 GB of free memory, because a macro-level run holds about 3 GB.

## Using it

Two commands:

- `make` runs the main job, the store-and-return bench at the typical corner (`signoff sim signoff/linestore.toml macro --corner tt`).
- `make check` builds the sequencer netlist, checks the generated benches, runs the tests and then `signoff run` on every configuration in signoff/.

The project needs `signoff`, the sign-off command installed on these machines, as well as ngspice, Yosys, Icarus Verilog and the sky130A kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on signoff/pending, with its reason.

Python packages (numpy, scipy, pytest, matplotlib) are installed from PyPI by .ci/run.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level (linestore.spice) |
| rtl/ | the sequencer, its synthesis script and the script that types out its SPICE netlist |
| benches/ | ngspice decks; the macro-level ones are typed out by benches/generate.py |
| sizing/ | the characterization and sizing tool, and the chosen sizes (chosen.json) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds inputs written here, tests/faults the planted faults |
| doc/ | datasheet, budgets rebuilt from the device figures, design review, failures met during design, plots and their generator (doc/plots.py) |
