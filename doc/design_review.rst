Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. A second review of the plan found two more cases (R2-1 and R2-2). The first cut was then reviewed as netlists and waveforms and rerun at crossings of the specification's ranges (R3-1 to R3-9), and the drawn column and the plan for drawing the rest of the core were reviewed the same way (R4-1 to R4-10). R5-1 and R5-2 came from comparing the drawn core's pins with the top level and the datasheet's clock range with its wake-up figure. Each finding below names the failing case, its severity, what was changed, and the row or bench that now covers it. Rows are those of the project's sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Retention at ff_hot with ``clk`` running at 50 MHz. The clock pins of the sequencer flip-flops alone burn about 1.2 uA each, so a free-running sequencer passes the 10 uA limit.
     - high
     - The sequencer stops its own clock with a kit clock-gate cell in the power-down state and reopens it combinationally when ``sleep`` falls. ``pclk`` leaves through a second clock gate.
     - retention bench, ``clk`` at 50 MHz throughout power-down (retention_current)
   * - DR-2
     - Retention at ff_hot. A leakage budget scaled from the kit's high-threshold PMOS understates pfet_01v8 off-current by ten to fifty times.
     - high
     - The devices bench measures off-current per micron at every corner. At ff_hot a pfet_01v8 leaks 206 nA/um at L = 0.15 um and 0.016 nA/um at L = 0.5 um, so every PMOS that sits off with the full supply across it in power-down is long.
     - devices bench; retention_current
   * - DR-3
     - A read accepted at the first entry edge returned 0x0000, because ``iso`` rose at that edge.
     - high
     - ``iso`` rises at entry edge 2 with the clamps.
     - retention bench reads at the edge where ``sleep`` is first sampled (retention_readback)
   * - DR-4
     - Wake-up with one more counted cycle, or with a reader that registers ``ready`` first, passed 120 ns.
     - medium
     - Three wake-up steps, with ``ready`` at step 3, and the sequencer walks back from any step.
     - wake_up at every corner; sequencer testbench with ``sleep`` changing mid-sequence
   * - DR-5
     - Model agreement at ss_cold against ff_hot when only offset, slew and leakage were per-corner inputs.
     - high
     - Every term of the access formula is measured by block benches at the running corner, inside the model's own command bench: cell current against wordline level, bitline and replica-bitline capacitance and trip level (array bench), clock to wordline, trip to ``sae``, sense amplifier and output (path bench).
     - model_agreement at every corner; unit tests of each equation (tests/test_model.py)
   * - DR-6
     - The model bench without mismatch measured an offset sigma of zero.
     - medium
     - The model row takes two samples, and the offset comes from 32 separately instanced amplifiers in one run. The model fails when the sigma is not above zero.
     - model_agreement (2 samples, every corner); project rows sense_offset_sigma and sense_offset_mean on the same 32-amplifier bench (tt and ff_hot); a unit test of the sigma check
   * - DR-7
     - The kit's sf section is fast NMOS and slow PMOS against its label (fs the reverse), so sizing the write at sf_cold and the SNM at fs_hot sizes both at their mildest corners.
     - high
     - The sizing tool evaluates every cell figure at all five corners, and write trip also at fs, 1.62 V, -40 C. The devices bench prints each corner's thresholds.
     - devices bench; read_snm, write_margin and store_return at every corner
   * - DR-8
     - Bitline split at slow, hot NMOS was never simulated, and an unloaded replica wordline led the main one.
     - high
     - Split against k is simulated at all five corners, and the replica wordline is loaded like a main wordline.
     - sensing_signal at every corner
   * - DR-9
     - Read access at ss_cold rebuilt from the kit's gate delays was 3.6 to 4.2 ns, not 2.1 ns.
     - medium
     - Budget rebuilt at 3.5 ns, decoder, wordline and ``sae`` chains sized by logical effort.
     - read_access at every corner
   * - DR-10
     - At the hardest write corner precharge pulled the written bitline up about 0.45 ns before the wordline closed.
     - medium
     - ``pre_n`` and ``we_en`` are released from the replica wordline's fall.
     - store_return at every corner
   * - DR-11
     - CI time near 290 CPU-minutes, past 120 minutes on two cores.
     - medium
     - The first macro run is timed and recorded, long transients save only measured nodes and use KLU, and the fault aims at a short bench.
     - CI duration in the README
   * - R2-1
     - Input hold. The pipeline's flip-flops launch new inputs one clock-to-output delay after ``clk``, while the input latches close only after the clock gate and periphery buffer.
     - high
     - Two long-channel inverters ahead of each input latch. A sweep of the input change against ``clk`` gave setup 0.151 ns and hold -0.101 ns at ff_hot (setup 0.451 ns, hold -0.325 ns at ss_cold), against a minimum dfxtp_1 clock-to-output of 0.150 ns at ff_hot, counting any wrong wordline above 10% as a failure. The sweep was a design run and is not a bench of the project yet. Setup and hold at the ``clk`` pin are stated in the datasheet.
     - store_return at every corner, whose benches drive every input from sky130_fd_sc_hd__dfxtp_1 on ``clk``
   * - R2-2
     - No limit protected the cell's write margin under mismatch, so the optimizer could pick a cell that some of the 256 cells cannot write.
     - high
     - Write trip, nominal less 3 sigma of 8 samples, must be at least 150 mV in the sizing tool at all five corners and at fs, 1.62 V, -40 C. The chosen cell gives 388 mV there (run ``optimise_cell``).
     - write_margin and write_margin_fs_cold, at least 150 mV over 40 samples
   * - R3-1
     - Power at tt was 356 uW against 400 uW. The wordline stayed on 0.7 ns after ``sae``, ``sae`` fired on writes too, and its load was about 0.7 pF of reset gates.
     - medium
     - The replica trip ends a read: ``sae_a`` removes ``wl_en`` and the trip resets the access latch. ``sae`` fires on reads only and has two stages. The sizing tool has a power term (``sae``, the latch's reset after each read and the inputs' load on the bitlines, at most 40 uW at tt) and re-sized the sense amplifier with it. The replica length and trip point come from a sweep with the least split as the constraint. The power row reads 292 uW at tt (the first cut's 356 uW came from the same bench before its load subtraction was corrected, so the two are not measured alike; see the design failures). The project's 250 uW budget is not met after three recorded attempts (design failures, Power at tt).
     - power row; project row power_budget, on signoff/pending; sizing runs ``optimise_sense_energy``, ``replica_sweep`` and ``polish_power2b``
   * - R3-2
     - The SR latch loaded ``out_l`` and ``out_r`` unequally, so the offset mean followed the previous data (19 mV at ff_hot).
     - medium
     - An equal inverter on each latch output drives a NOR-pair SR latch. The sizing tool holds the offset mean within 5 mV at every corner, from a start with ``q`` low.
     - sizing tool's offset figure; project row sense_offset_mean (within 5 mV at tt and ff_hot; the model bench prints the mean at every corner); column_read and column_margin rows (signoff/column.toml)
   * - R3-3
     - The 80 um small header charged ``vddp`` with a 5.9 mA peak at ff_hot.
     - medium
     - The small header is 20 um, and the large header's gate is driven by a buf_1, whose slower edge keeps the current through the gate's overlap capacitance down. ``vddp`` is within 0.5% of ``vdd`` when the large header turns on at ss_cold, one counted cycle after the small one.
     - project row wake_inrush (wakeup bench, every corner); wake_up; crossing at ff, 1.98 V, -40 C
   * - R3-4
     - Benches, the bench generator and the plot script named the kit's install path.
     - medium
     - The benches include the kit cells that ``make sequencer`` writes from the kit under PDK_ROOT, with junctions added, and every script takes the kit from PDK_ROOT.
     - CI on a clean clone
   * - R3-5
     - Read SNM at sf, 1.62 V, 125 C was 97 mV, and 81 mV at 1.98 V, least of 40 samples.
     - high
     - The sizing tool judges read SNM at an sf point at 125 C at both supplies, and at ff_hot at 1.98 V too. The chosen cell has a 0.42/0.42 access device. The replica cells follow.
     - project rows read_snm_sf_hot and read_snm_sf_hot_1v98; the crossings run
   * - R3-6
     - No row read through the sense amplifier under mismatch.
     - medium
     - The column bench writes and reads both data values on the drawn column with cells and amplifier under mismatch, and finds the amplifier's own offset with a ladder of forced inputs.
     - column_read and column_margin, 40 samples at every corner (signoff/column.toml)
   * - R3-7
     - ``rst_n`` is released straight into the sequencer's flip-flops.
     - low
     - ``rst_n`` clears two flip-flops on the sequencer's own clock, and their output resets the state. Release may come at any time.
     - sequencer_bench (``rst_n`` asserted at every step and released on, just after and just before an edge) and sequencer_reset
   * - R3-8
     - Repeated structures were written out flat.
     - low
     - The replica's 16 cells are instances of replica_cell, and its wordline driver of decoder_row. The control block's 22 input latches are instances of input_latch (with data_buffer on the 16 data inputs), the decoder's 16 rows of decoder_row, and the output stage's 16 bits of output_bit. A flattened comparison of devices and connections before and after found them equal.
     - netlist tests (tests/test_netlists.py)
   * - R3-9
     - CI took 63 minutes and 235 CPU-minutes on an idle machine, and failed on a busy one when the access bench passed its time-out.
     - high
     - The whole-macro decks take their operating point from a transient, the access deck is the read path alone with one drawn column, the retention bench pulls ``vddp`` down before its window instead of waiting for leakage, and every time-out is at least twice the bench's measured time.
     - CI time in the README
   * - R4-1
     - A read's wordline fell about 0.4 ns after ``sae``, because ``wl_en`` reached it through the predecoder, the row's NOR and two driver inverters, so the read bitline swung 1.2 V where the amplifier had decided at under 0.4 V.
     - medium
     - On a read, ``cut`` rises beside ``sae`` from the sense-enable driver. Each decoder row has a cut NMOS on its wordline, and a shared header PMOS takes the drivers' supply ``vwl`` away, so the wordline falls 68 to 104 ps after ``cut`` (decoder bench, extracted row decoder). The replica's own row is never cut, so precharge still returns two gates after ``rwl`` falls. The swing is now the split at ``sae`` plus the amplifier's kickback, and stays above the project's 600 mV at the fast corners after three attempts (design failures, Read bitline swing).
     - project row read_swing (access bench, every corner), on signoff/pending; decoder bench's cut_ns; power and power_budget
   * - R4-2
     - The column configuration timed ``sae`` with per-corner delays copied from an earlier access run.
     - medium
     - The column bench raises its wordlines through the drawn predecoder and decoder rows and takes ``sae`` from the drawn replica and the sense-enable driver in the same run, with the other columns' cells and amplifiers as their load. The copied delays are gone.
     - column_read and column_margin, 40 samples at every corner (signoff/column.toml)
   * - R4-3
     - The crossings were last run before the benches' inputs moved to sources.
     - low
     - ``make crossings`` was run again on the drawn core, and every figure is in the datasheet with its run.
     - datasheet, Crossings
   * - R4-4
     - The sizing tool's area term was fitted to a cell that was never drawn (2.08 by 4.40 um against the drawn 6.00 by 3.05 um).
     - medium
     - The term follows the layout script's geometry as a function of the sizes. Run again under it, the optimizer picks a shorter cell (design failures, The sizing tool's area term).
     - tests/test_sizing_area.py, which draws the cell with Magic at three sets of sizes and holds the term within 2% of each GDS
   * - R4-5
     - A replica column at the far end of the core would join the 16 row wordlines, which run edge to edge on metal3.
     - high
     - The replica column sits between the row decoder and column 0. Its cells' gates join a vertical metal2 ``rwl``, and the row wordlines pass over it on metal3.
     - LVS of the core (signoff/core.toml) and its core_trip row; replica_trip
   * - R4-6
     - The Makefile ran the configurations one after another, so a further configuration added its whole time to CI.
     - high
     - The configurations run side by side, linestore with the jobs that memory allows and every other one with a single job. The whole run takes 27.6 minutes on 8 cores but 126 CPU-minutes, over the 120 allowed (README, CI time).
     - CI time in the README
   * - R4-7
     - The sequencer's flow die (60 by 60 um) is far larger than its cells need.
     - medium
     - Not done yet. The die is to be sized from the sequencer's cells when it is placed in the macro's corner with control.
     - none yet
   * - R4-8
     - If a write's wordline were cut early like a read's, the cell would have 0.1 to 0.3 ns with its bitline low at fs, 1.62 V, -40 C, and no row would see it.
     - medium
     - Only reads are cut. The write bench writes both data values through the control's own pulses and reads them back, under mismatch, and measures each written cell's flip against its wordline's fall.
     - project rows write_readback and write_flip_margin, 8 samples at fs, 1.62 V, -40 C and at ss_cold
   * - R4-9
     - The plan expected 230 uW after the read path's repair, where about 275 uW is what it can reach.
     - low
     - The power row was measured again with the cut, and power_budget keeps its best figure.
     - power and power_budget
   * - R4-10
     - Tool locations fell back to this machine's install paths.
     - low
     - .ci/run sets PDK_ROOT and FLOW_HOME once. The Makefile, the flow script, the sizing tool, the sequencer's scripts and the plot script stop with a clear message when either is unset.
     - tests/test_sizing_kit.py; CI on a clean clone
   * - R5-1
     - The drawn core had no ``rwl`` pin, so a top level built on it would leave control's busy delay floating.
     - low
     - ``rwl`` drops on metal4 to a core pin beside ``rtrip``.
     - tests/test_core_ports.py; LVS of the core
   * - R5-2
     - Wake-up counts ``clk`` edges, so at 25 MHz it takes about 160 ns.
     - low
     - The datasheet's clock range gives about 34 MHz as the least rate for 120 ns.
     - none (documents)
