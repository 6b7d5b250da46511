Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. A second review of the plan found two more cases (R2-1 and R2-2). The first cut was then reviewed as netlists and waveforms and rerun at crossings of the specification's ranges (R3-1 to R3-9). Each finding below names the failing case, its severity, what was changed, and the row or bench that now covers it. Rows are those of the project's sign-off configuration.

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
