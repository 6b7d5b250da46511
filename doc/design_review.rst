Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. A second review of the plan found two more cases (R2-1 and R2-2). Each finding below names the failing case, its severity, what was changed, and the row or bench that now covers it. Rows are those of the project's sign-off configuration.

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
     - Every term of the access formula is measured by block benches at the running corner.
     - model_agreement (the model is not built yet and stands on the pending list)
   * - DR-6
     - The model bench without mismatch measured an offset sigma of zero.
     - medium
     - The model row takes two samples, and the offset comes from 32 separately instanced amplifiers.
     - model_agreement (pending); the sizing tool's offset figure already uses 32 instances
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
