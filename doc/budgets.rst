Budgets
=======

The budgets of the plan were rebuilt from the devices bench (benches/devices.sp), which prints each corner's thresholds, off-current per micron and the FO4 delay of a minimum inverter. The figures below come from ``signoff sim signoff/linestore.toml devices`` at each corner, on the schematic.

Device figures
--------------

Thresholds are taken at a constant current of 100 nA times W/L, with 50 mV across a 1/0.15 device. Off-current is for W = 1 um with the full supply across the device and its gate at its source. The inverter is nfet 0.42/0.15 with pfet 0.84/0.15, loaded by four copies.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vth n, V
     - Vth p, V
     - n off, L 0.15 / 0.5 / 1, nA/um
     - p off, L 0.15 / 0.5 / 1, nA/um
     - FO4, ps
   * - tt
     - 0.693
     - 0.762
     - 0.0020 / 0.0019 / 0.0018
     - 0.32 / 0.0024 / 0.0019
     - 74.9
   * - ss_cold
     - 0.782
     - 0.967
     - 0.0016 / 0.0016 / 0.0016
     - 0.0019 / 0.0018 / 0.0017
     - 113.5
   * - ff_hot
     - 0.607
     - 0.472
     - 0.218 / 0.045 / 0.027
     - 206 / 0.0155 / 0.0139
     - 57.4
   * - sf_cold
     - 0.679
     - 1.026
     - 0.0016 / 0.0016 / 0.0016
     - 0.0020 / 0.0018 / 0.0017
     - 93.9
   * - fs_hot
     - 0.696
     - 0.443
     - 0.025 / 0.022 / 0.018
     - 71.3 / 0.0142 / 0.0133
     - 95.1

Two things stand out. At ff_hot a short pfet_01v8 leaks four orders of magnitude more than one of 0.5 um, so every PMOS that sits off with the full supply across it in power-down is long (cell pull-ups 0.38 um, write-driver pairs 0.5 um, headers 0.25 um, isolation pull-ups 0.5 um). The sf and fs sections move the thresholds against their labels: sf_cold has the slowest PMOS of all (0.059 V above ss_cold's) with an NMOS faster than ss, and fs_hot has a PMOS faster than ff_hot's. The sizing tool therefore judges every cell figure at all five corners, and the write margin also at fs, 1.62 V, -40 C.

Retention at ff_hot
-------------------

The budget of the plan assumed 18 nA a cell. With the chosen cell the sizing tool measures 0.20 nA a cell in hold at ff_hot (run ``optimise_cell``), so the array is no longer the main term.

.. list-table::
   :header-rows: 1

   * - Part
     - Budget, uA
     - Measured or estimated, uA
   * - 256 array cells and 16 replica cells
     - 5.0
     - 0.055 (0.20 nA a cell, sizing tool)
   * - write-driver pairs and stacked pull-downs, 16 columns
     - 0.8
     - about 0.005 (two 0.42/0.5 PMOS and a stacked pull-down a column, from the table above)
   * - both headers off
     - 1.0
     - 0.027 with the full supply across (power_domain bench)
   * - sequencer, its stopped clock gates with ``clk`` at 50 MHz, clamps and isolation gates
     - 2.0
     - about 0.95 for the sequencer and headers (power_domain bench), almost all the two clock gates switching on ``clk``
   * - total
     - 8.8 against the 10 uA limit
     - 1.009 measured on the whole macro (retention bench, ff_hot, signoff run of commit cf26e73)

The header and sequencer figures come from ``signoff sim signoff/linestore.toml power_domain --corner ff_hot``. That bench loads ``vddp`` with a stand-in for the periphery (20 pF and 10 mA access pulses) and gives 0.955 uA in power-down, of which 0.027 uA flows through the headers. The whole-macro figure also meets the 3 uA stretch. Note that ``vddp`` had fallen only to 0.79 V at the end of the bench's 5 us power-down and was still falling. As it falls, the current through the off headers rises toward its full-supply value, 27 nA, so the rest of the decay can add at most that much.

Read access at ss_cold
----------------------

The plan's stage budget of 3.5 ns rested on the kit's ss_n40C_1v60 gate delays (FO4 about 155 ps). Our own minimum inverter of pfet_01v8 gives 114 ps at ss_cold, because the kit's standard cells use a high-threshold PMOS that we do not. The first cut reads in 1.34 ns at tt (access bench).
