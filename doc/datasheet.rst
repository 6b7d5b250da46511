achroma-linestore datasheet
===========================

achroma-linestore is a 16-word by 16-bit single-port SRAM for SKY130, built from 6T cells on nfet_01v8 and pfet_01v8. Every access reads or writes a whole word, one column per data bit, on the rising edge of ``clk``. Between frames the pipeline raises ``sleep``. The macro then isolates its outputs, clamps its wordlines, cuts its periphery supply ``vddp`` with a PMOS header, and keeps the array's data on ``vdd``.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply ``vdd``
     - 1.62 V to 1.98 V
   * - temperature
     - -40 C to 125 C
   * - clock
     - up to 50 MHz, 50% duty cycle. Wake-up takes four ``clk`` periods plus a read access, so it stays within the specification's 120 ns only with ``clk`` at or above about 34 MHz (from the 82.5 ns that wake_up gives at 50 MHz at ss_cold).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - input
     - clock; an access starts on the rising edge. It may run through power-down and must run for four cycles after ``sleep`` rises and after it falls.
   * - ``ce``
     - input
     - access enable, sampled on the rising edge of ``clk``
   * - ``we``
     - input
     - 1 writes, 0 reads
   * - ``a0`` to ``a3``
     - input
     - word address
   * - ``din0`` to ``din15``
     - input
     - write data
   * - ``dout0`` to ``dout15``
     - output
     - read data, held until the next read. It is 0 after wake-up until the first read, and 0 while isolated.
   * - ``sleep``
     - input
     - 1 requests power-down. It must change synchronously to ``clk``.
   * - ``rst_n``
     - input
     - sequencer reset, asserted asynchronously. Its release passes a two-flop synchroniser inside the sequencer, so it may rise at any time. Reset leaves the macro powered down, and the first wake-up follows.
   * - ``ready``
     - output
     - 1 while accesses are accepted
   * - ``vdd``, ``vss``
     - supply
     - always-on supply and ground

Timing
------

``ce``, ``we``, the address and ``din`` pass two long-channel inverters before the input latches, which close shortly after ``clk`` rises. The hold time at the ``clk`` pin is therefore negative, and a flip-flop of the pipeline on the same ``clk`` can launch the next value directly. The figures below come from a sweep of the input change against ``clk`` on the schematic, in which a wrong wordline above 10% of the supply counted as a failure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup at ``clk``, ns
     - Hold at ``clk``, ns
     - dfxtp_1 clock to output, ns
   * - ff_hot
     - 0.151
     - -0.101
     - 0.150
   * - ss_cold
     - 0.451
     - -0.325
     - 0.312

An access is accepted only on an edge at which ``ready`` was already high. ``dout`` is valid within the read access time after ``clk`` and holds until the next read. The sequence of power-down and wake-up is:

.. list-table::
   :header-rows: 1

   * - Edge after ``sleep`` changes
     - Entry (``sleep`` rises)
     - Wake-up (``sleep`` falls)
   * - 1
     - ``ready`` falls, no further access is taken
     - small header on
   * - 2
     - outputs isolated, wordlines clamped, bitlines held
     - large header on
   * - 3
     - large header off
     - release, ``ready`` rises
   * - 4
     - small header off, sequencer clock stopped
     - first access accepted

A read accepted at entry edge 1 still reaches ``dout`` before edge 2. A change of ``sleep`` during a sequence walks it back from the step it has reached.

``rst_n`` low puts the sequencer in the power-down state at once. Its rise is taken by two flip-flops on the sequencer's own clock, so the state is released at the second rising edge of ``clk`` after it, and with ``sleep`` low the three wake-up steps follow. ``ready`` is therefore high after the fifth rising edge after the release, and the first access is taken at the sixth. With ``sleep`` high the sequencer stays powered down, with its clock stopped, until ``sleep`` falls.

Characteristics
---------------

Figures are from the ``signoff run`` of commit ccb5d9c (2026-12-26, inside .ci/run in a fresh clone with an empty HOME; the rows are typed out by ``python3 doc/results.py --rst``) unless a line names another run. The core_trip row is from the CI run of commit 288b095, which gave the core its ``rwl`` pin, and that run gave every other row the same figure. The array core is drawn as tiles (the row decoder with its predecoders, the replica column, 16 columns and an output bit under each), and every bench simulates the tiles' extracted netlists. Control (with its sense-enable driver), the clamp on ``we_en``, the header and the sequencer are schematics with estimated wire loads, on transistors. Their repeated structures are leaf subcircuits written once: the input latch (22 in the control block, with a data buffer on each of the 16 data inputs), the decoder row (16 in the decoder and one in the replica), the output bit (16) and the replica cell (16), so a size changed in a leaf applies to every instance.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Worst
     - Corner
     - View
   * - store_return_typical
     - at most 0
     - 0 bits
     - tt
     - extracted core tiles, control and power-down blocks schematic
   * - store_return
     - at most 0
     - 0 bits
     - tt
     - extracted core tiles, control and power-down blocks schematic
   * - read_access
     - at most 5
     - 2.84013 ns
     - ss_cold
     - extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic
   * - sensing_signal
     - at least 90
     - 277.525 mV
     - fs_hot
     - extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic
   * - read_snm
     - at least 100
     - 193.271 mV
     - ff_hot
     - extracted cell
   * - retention_current
     - at most 10
     - 1.01132 uA
     - ff_hot
     - extracted core tiles, control and power-down blocks schematic
   * - retention_readback
     - at most 0
     - 0 bits
     - ff_hot
     - extracted core tiles, control and power-down blocks schematic
   * - wake_up
     - at most 120
     - 82.4827 ns
     - ss_cold
     - extracted core tiles, control and power-down blocks schematic
   * - power
     - at most 400
     - 310.005 uW
     - tt
     - extracted core tiles, control and power-down blocks schematic
   * - model_agreement
     - at most 15
     - 7.08545 %
     - tt
     - model against the extracted critical column
   * - sequencer_bench
     - at most 0
     - 0 checks
     - tt
     - RTL and synthesised netlist, Icarus
   * - sequencer_reset
     - at most 0
     - 0 outputs
     - tt
     - synthesised netlist, Icarus
   * - sequencer_setup_slack
     - at least 0
     - 8.2443 ns
     - tt
     - routed netlist, OpenSTA
   * - sequencer_hold_slack
     - at least 0
     - 0.1705 ns
     - tt
     - routed netlist, OpenSTA
   * - sequencer_route
     - at most 0
     - 0 violations
     - tt
     - routed layout, OpenROAD
   * - write_margin
     - at least 150
     - 556.975 mV
     - fs_hot
     - extracted cell
   * - write_margin_fs_cold
     - at least 150
     - 562.025 mV
     - fs_hot
     - extracted cell
   * - read_snm_sf_hot
     - at least 100
     - 160.944 mV
     - sf_cold
     - extracted cell
   * - read_snm_sf_hot_1v98
     - at least 100
     - 157.276 mV
     - sf_cold
     - extracted cell
   * - wake_inrush
     - at most 2
     - 1.60424 mA
     - ff_hot
     - extracted core tiles, control and power-down blocks schematic
   * - read_swing
     - at most 600
     - 767.864 mV
     - ff_hot
     - extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic
   * - write_readback
     - at most 0
     - 0 bits
     - fs_hot
     - extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic
   * - write_flip_margin
     - at least 0.15
     - 0.76558 ns
     - fs_hot
     - extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic
   * - power_budget
     - at most 250
     - 310.005 uW
     - tt
     - extracted core tiles, control and power-down blocks schematic
   * - sense_offset_sigma
     - at most 20
     - 16.5264 mV
     - ff_hot
     - extracted sense amplifier
   * - sense_offset_mean
     - at least -5, at most 5
     - 1.2207 mV
     - tt
     - extracted sense amplifier
   * - read_access_stretch
     - at most 3.5
     - 2.84013 ns
     - ss_cold
     - extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic
   * - retention_current_stretch
     - at most 3
     - 1.01132 uA
     - ff_hot
     - extracted core tiles, control and power-down blocks schematic
   * - column_area
     - no limit
     - 471.24 um2
     - 
     - layout
   * - read_snm
     - at least 100
     - 193.271 mV
     - ff_hot
     - extracted cell
   * - column_read
     - at most 0
     - 0 bits
     - tt
     - extracted column, predecoder, decoder rows and replica, sense enable schematic
   * - column_margin
     - at least 0
     - 282.751 mV
     - fs_hot
     - extracted column, predecoder, decoder rows and replica, sense enable schematic
   * - decoder_wordline
     - at most 1
     - 0.91881 ns
     - ss_cold
     - extracted row decoder, extracted cells as loads
   * - decoder_wrong_row
     - at most 10
     - 1.16651 %
     - fs_hot
     - extracted row decoder, extracted cells as loads
   * - replica_trip
     - at most 0.5
     - 0.226739 ns
     - ss_cold
     - extracted replica
   * - output_dout
     - at most 0.55
     - 0.411833 ns
     - ss_cold
     - extracted output bit
   * - core_trip
     - at most 1.5
     - 0.437081 ns
     - tt
     - extracted core
   * - core_area
     - no limit
     - 10464.1 um2
     - 
     - layout

Store and return of a checkerboard and its inverse in all 16 words at 50 MHz ends with no bit error at every corner. Data read back after power-down at ff_hot matches, and so does a word written before power-down and read first after wake-up.

The column bench reads both data values through the sense amplifier on the drawn column with the cells and the amplifier under mismatch (40 samples at each corner). Its wordlines rise through the drawn predecoder and decoder rows, and ``sae`` comes from the drawn replica and the sense-enable driver in the same run, with the other 15 columns' cells and amplifiers as their load. It then finds the sample's own amplifier offset by bisection of forced bitline differences, four decisions over -64 to 64 mV, to 4 mV.

A read's wordline falls with ``sae``. The sense-enable driver raises ``cut`` beside ``sae``, and in each decoder row a cut NMOS pulls the wordline down while a header shared by the 16 rows takes the drivers' supply away, 68 to 104 ps after ``cut`` (decoder bench). The replica's own wordline is not cut, so precharge returns two gates after it falls, once the amplifiers have resolved. A write keeps its whole wordline pulse. The read's bitline swing (read_swing) is the split at ``sae`` plus the amplifier's kickback, the channel charge its input pair draws from the bitlines when it fires, and stays above the project's 600 mV at the fast corners (Known limits).

The write bench writes a word twice with opposite data through the control's own pulses on the drawn core, so that every cell flips, and reads it back after each write. It runs under 8 mismatch samples at fs, 1.62 V, -40 C, the hardest write, and at ss_cold, the slowest pulse, and measures in every column the time from the written cell's flip (``q`` crossing ``qb``) to its wordline's fall.

Behavioural model
-----------------

The model (model/) predicts a read's access time and its read-error probability from figures that block benches measure at the corner it is run at. Its command bench (``python3 -m model``, bench ``model``) runs four decks through the netlists and corner that ``signoff`` gives it:

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figures
   * - array (model/decks/array.sp)
     - 8 extracted cells reading and 8 leaking, the extracted column, two replicas
     - cell current against wordline level in tenths of ``vdd``, leakage onto a bitline, bitline and replica-bitline capacitance from a 20 uA draw, the replica's trip level
   * - path (model/decks/path.sp)
     - clock gate, control, decoder, replica, clamps, a row of 16 extracted cells, 16 extracted sense amplifiers with their bitlines driven, output stage with its ``dout`` loads
     - clock to replica wordline, both wordlines' 10% and 90% points, replica trip to ``sae``, ``sae`` to ``q`` and ``q`` to ``dout`` of the last bit
   * - offset (model/decks/offset.sp)
     - 32 extracted sense amplifiers, each its own mismatch draw
     - each amplifier's offset by bisection, their mean and sigma
   * - access (benches/access.sp)
     - the extracted decoder, replica, critical column and output bits, with 15 columns as loads
     - clock to the last ``dout`` bit, the split at ``sae``

The model then computes, for the last bit of a read of a word whose every bit toggles,

- t_access = t_wordline + t_replica + t_sae + t_sense + t_output,
- t_replica, the time after the replica wordline's 50% point at which k replica cells have drawn C_rbl (vdd - V_trip) from the replica bitline, with the wordline taken as a ramp through its 10% and 90% points and the cell current read from its table at each level. With a step wordline this is C_rbl (vdd - V_trip) / (k I_cell),
- the split at ``sae``, the read cell's charge up to ``sae`` at 50% less the leakage of 15 unselected cells onto the other bitline, over C_bl,
- the bit-error probability Phi(-(split - abs(mu_os)) / sigma_os).

The path bench drives the amplifiers' bitlines at the full-wordline slew from the wordline's 50% point, so its sense delay is taken at a split a little larger than the model's. The error against the extracted column, ``access_error_pct``, is the model_agreement row, and must be at most 15% at every corner under two mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Model, ns
     - Extracted column, ns
     - Error, %
     - Split, model, mV
     - Split, extracted, mV
     - Offset sigma, mV
     - log10 of bit-error probability
   * - tt, 1
     - 1.76
     - 1.9
     - 7.09
     - 250
     - 404
     - 12
     - -96
   * - tt, 2
     - 1.77
     - 1.86
     - 5.22
     - 265
     - 370
     - 14.3
     - -76
   * - ss_cold, 1
     - 2.72
     - 2.9
     - 5.99
     - 245
     - 380
     - 10.9
     - -111
   * - ss_cold, 2
     - 2.75
     - 2.88
     - 4.57
     - 258
     - 325
     - 13
     - -87
   * - ff_hot, 1
     - 1.37
     - 1.47
     - 6.92
     - 277
     - 409
     - 13.4
     - -94
   * - ff_hot, 2
     - 1.37
     - 1.46
     - 6.21
     - 296
     - 404
     - 16.5
     - -71
   * - sf_cold, 1
     - 2.43
     - 2.58
     - 5.8
     - 273
     - 467
     - 11.8
     - -117
   * - sf_cold, 2
     - 2.46
     - 2.58
     - 4.6
     - 271
     - 388
     - 14.5
     - -77
   * - fs_hot, 1
     - 2.18
     - 2.34
     - 6.73
     - 184
     - 270
     - 11.2
     - -60
   * - fs_hot, 2
     - 2.18
     - 2.31
     - 5.71
     - 204
     - 263
     - 13.6
     - -50

The table gives both mismatch samples at every corner, from the ``signoff run`` of commit ccb5d9c inside .ci/run (``python3 doc/results.py --model`` on the model bench's run folders). The model reads 4.6 to 7.1% low on access time at every corner. Its split is low by about a third since the core was drawn: the model takes the cell current and the wordline's ramp from its block benches, while the drawn replica trips later against the drawn decoder's wordline than the schematic replica did. Its error probabilities therefore lean to the safe side. The predicted bit-error probability is largest, about 1e-50 a bit, far below any count of reads over the product's life, because the least split is still many times the offset sigma.

.. figure:: img/access_supply_temperature.png

   Access time at tt against supply and temperature, the model (lines) beside the extracted column (circles), from ``python3 doc/access_plot.py``, two mismatch samples a point. These are runs of commit b120584, with the decoder and replica as schematics, and were not run again for the drawn core.

The offset bench is also a bench of its own in the sign-off configuration, with the project rows sense_offset_sigma (at most 20 mV, so that the specification's 90 mV floor on the split covers the 5 mV mean bound and four sigma) and sense_offset_mean (within 5 mV) at tt and ff_hot, the corner with the widest offset in the sizing runs. The model bench gives both figures at every corner. A planted fault draws and netlists the input pair at minimum length, and sense_offset_sigma catches it.

Power sequencer
---------------

The sequencer is checked at three levels. The results are from the ``signoff run`` of commit cf26e73 inside .ci/run.

.. list-table::
   :header-rows: 1

   * - Check
     - What it runs
     - Result
   * - sequencer_bench
     - cocotb on Icarus (verif/sequencer_bench.py) against the reference walk in model/sequencer.py, cycle by cycle: ``sleep`` turned at every step of entry and wake-up, one-edge pulses, ``rst_n`` asserted at every step and released on, just after and just before an edge, an access offered at every edge, and 600 random steps. It runs on the RTL with dwells of (1, 1), (3, 2) and (2, 5) cycles and on the synthesised netlist.
     - 209,729 checks over the four runs (47,039 on the netlist), 0 failed
   * - sequencer_reset
     - the synthesised netlist in Icarus from an all-unknown start, every output checked for X or Z with ``rst_n`` low, with ``clk`` stopped and running and ``sleep`` unknown, 0 and 1, then through the sequences after release
     - 1,168 output samples, 0 unknown
   * - sequencer_setup_slack, sequencer_hold_slack, sequencer_route
     - the kit's stock OpenROAD flow on sky130hd (``python3 -m flow.run``), repaired at ss_n40C_1v60 and ff_100C_1v95, then timed after routing in OpenSTA one corner at a time with a 5% derate
     - worst setup slack 8.244 ns, worst hold slack 0.171 ns, 0 routing violations

The flow builds its clock tree on the sequencer's own clock only, so ``clk`` reaches both clock gates directly, and the kit cells named in the RTL (clock gates and output buffers) are kept as they are. ``hdr_large_n`` is driven by a buf_1 on purpose, to hold the in-rush current, and its 1.5 pF load is far outside that cell's Liberty tables (29 ns delay at ss_n40C_1v60 by extrapolation). The large header turns on at wake-up edge 2 and the first access comes at edge 4, so that output has a two-cycle setup path, and the transistor-level wake-up bench judges the real edge. ``pclk`` leaves as a forwarded clock, with no data of the sequencer timed against it.

Crossings
---------

The five corners fix one temperature and one supply for each process section. ``make crossings`` runs each block's shortest bench where the ranges cross; it is not part of CI. The run of 2026-12-26 on the circuits of commit ccb5d9c (drawn core tiles, control and power-down blocks schematic; the cell benches on the extracted cell, 40 mismatch samples) gave:

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature, C
     - Supply, V
     - Read SNM, least of 40, mV
     - Write trip, least of 40, mV
   * - ff
     - -40
     - 1.62
     - 232.9
     - 668.1
   * - ff
     - -40
     - 1.98
     - 245.9
     - 894.1
   * - ff
     - 125
     - 1.62
     - 193.3
     - 663.0
   * - ff
     - 125
     - 1.98
     - 187.8
     - 870.3
   * - fs
     - -40
     - 1.62
     - 304.1
     - 562.0
   * - fs
     - -40
     - 1.98
     - 329.3
     - 787.0
   * - fs
     - 125
     - 1.62
     - 273.6
     - 557.0
   * - fs
     - 125
     - 1.98
     - 276.3
     - 757.3
   * - sf
     - -40
     - 1.62
     - 195.9
     - 708.5
   * - sf
     - -40
     - 1.98
     - 215.7
     - 941.7
   * - sf
     - 125
     - 1.62
     - 160.9
     - 708.5
   * - sf
     - 125
     - 1.98
     - 157.3
     - 912.0
   * - ss
     - -40
     - 1.62
     - 272.1
     - 607.5
   * - ss
     - -40
     - 1.98
     - 302.3
     - 828.7
   * - ss
     - 125
     - 1.62
     - 244.8
     - 602.4
   * - ss
     - 125
     - 1.98
     - 248.3
     - 804.9
   * - tt
     - -40
     - 1.62
     - 253.5
     - 637.8
   * - tt
     - -40
     - 1.98
     - 274.7
     - 864.4
   * - tt
     - 125
     - 1.62
     - 219.7
     - 632.7
   * - tt
     - 125
     - 1.98
     - 218.3
     - 840.6

.. list-table::
   :header-rows: 1

   * - Bench and crossing
     - Row
     - Figure
     - Limit
   * - access, ss, 1.62 V, 125 C
     - read_access
     - 2.6595 ns
     - at most 5
   * - access, ss, 1.62 V, 125 C
     - read_access_stretch
     - 2.6595 ns
     - at most 3.5
   * - access, ss, 1.62 V, 125 C
     - sensing_signal
     - 276.207 mV
     - at least 90
   * - access, ss, 1.62 V, 125 C
     - read_swing
     - 530.58 mV
     - at most 600
   * - macro, ff, 1.98 V, -40 C
     - store_return_typical
     - 0 bits
     - at most 0
   * - macro, ff, 1.98 V, -40 C
     - store_return
     - 0 bits
     - at most 0
   * - wakeup, ff, 1.98 V, -40 C
     - wake_up
     - 81.1403 ns
     - at most 120
   * - wakeup, ff, 1.98 V, -40 C
     - wake_inrush
     - 1.89662 mA
     - at most 2

Every crossing run met its limit, the read's bitline swing included (531 mV at ss, 1.62 V, 125 C). The least read SNM is at sf, 125 C, 1.98 V (157 mV), and the least write trip at fs, 125 C, 1.62 V (557 mV). The in-rush at ff, 1.98 V, -40 C is 1.90 mA, the closest any figure comes to its limit (2 mA). The tables are typed out by ``python3 doc/results.py --crossings build/crossings``.

Power
-----

At tt, 1.8 V, 27 C, with reads and writes alternating at 50 MHz, a read cycle draws more charge than a write cycle, because every read toggles all 16 outputs and resolves 16 sense amplifiers. The power row reads 310 uW at tt (power bench, drawn core tiles, control and power-down blocks schematic), within the 400 uW limit. The project's own budget of 250 uW is not met. With the read's wordline cut at ``sae`` the schematic read path gave 284 uW, against 292 uW before the cut, and drawing the decoder, the replica and the output bits added their wires (the predecode lines alone carry about 23 fF each). Of the 297 uW drawn from ``vdd`` before the cut (5 uW of it charging the output-pin loads), a design run with a meter on each block's supply gave: precharge restoring written bitlines 72 uW, the 16 sense amplifiers 60 uW and ``sae`` with its driver 31 uW, the rest of the control block 63 uW, write drivers 14 uW, decoder 15 uW, replica 15 uW, output stage 8 uW, sequencer 9 uW.

Area
----

The array core is 116.80 um wide and 89.59 um tall (10,464 um2, ``core.area_um2`` from the core configuration). The tiles abut, each carrying its own long wires: the wordlines on metal3 across the replica column and the columns, the bitlines on metal2 down each column, and ``sae``, ``we_en``, ``pre_n``, ``hold_n`` and ``vddp`` on metal3 across the band of column periphery, through the replica column and the predecoder. The core's own script adds only the joins of ``wl_en`` and ``clamp`` under the decoder and the replica, a metal4 drop that takes the replica's ``rwl`` down to its pin beside ``rtrip``, ``vddp`` between the output row and the columns, the ``vdd`` and ``vss`` rails along the top, a well fill between the predecoder and the replica, and the pins.

.. list-table::
   :header-rows: 1

   * - Tile
     - Width x height, um
     - Placed
   * - row decoder (16 decoder rows of 3.05 um over the predecoder)
     - 14.80 x 78.54
     - left of the replica column
   * - replica column (16 replica cells, driver, precharge, trip inverter)
     - 6.00 x 78.54
     - between the row decoder and column 0
   * - column (sense amplifier 17.89, write driver 6.95, precharge 3.10, bitline hold 1.80, 16 bitcells of 3.05)
     - 6.00 x 78.54
     - 16 side by side
   * - output bit
     - 6.00 x 9.55
     - one under each column

The bitcell is 6.0 um by 3.05 um (18.3 um2). The input pair, latch, reset devices and buffers of the sense amplifier are drawn mirror-symmetric about the column's centre line, with a substrate tap on that line between the latch NMOS.

.. figure:: img/core_layout.png

   The drawn core, from ``python3 doc/core_layout.py`` after ``make layout``.

.. figure:: img/column_layout.png

   One column, from ``python3 doc/column_layout.py`` after ``make layout``.

Known limits
------------

- A read's bitline swings the split at ``sae`` plus the sense amplifier's kickback, up to 768 mV at ff_hot, above the project's 600 mV (signoff/pending). The wordline itself falls within one gate of ``sae``.
- The replica bitline undershoots below ground when the replica wordline falls.
- In the retention bench a bench transistor pulls ``vddp`` to ground after entry, and the current is averaged while ``vddp`` recovers from there. Left to leakage, ``vddp`` takes many microseconds to settle, and the off headers pass the most current when it is lowest.
- The rows store_return, wake_up, power and retention simulate the drawn tiles of the core but schematics for control, the header and the sequencer, and no bench yet sees the wires between the tiles except the core's own (core_trip).
- The column rows time their read with the sense-enable driver as a schematic, since it is part of control (signoff/pending).
- Power at tt is 310 uW, within the 400 uW limit but above the project's own 250 uW budget (see Power).
- The model reads low against the extracted column, by 3 to 7% at the five corners and by 1 to 8% over supply and temperature at tt (see Behavioural model).
- The sequencer's ``hdr_large_n`` driver, a buf_1 into the large header's 1.5 pF gate, lies beyond its Liberty tables, so the flow's timing of that output is an extrapolation. The transistor-level wake-up bench times the real edge.

Curves
------

The curves are drawn by ``python3 doc/plots.py --folder build/run_plots``, which runs the simulations it plots. The access time against supply and temperature is drawn by ``python3 doc/access_plot.py`` (see Behavioural model).

.. figure:: img/butterfly.png

   Read butterfly of the bitcell at 1.62 V with the wordline and both bitlines at the supply, at the five corners (plain ngspice, schematic, no mismatch).

.. figure:: img/read_cycle.png

   A read of word 1 at tt, 1.8 V, 27 C, from the access bench on the drawn core, column 15. The wordline falls as ``sae`` rises, and the bitline dips on below the split that ``sae`` sees by the sense amplifier's kickback.

.. figure:: img/wake_up.png

   Wake-up at tt from the wakeup bench. A word is stored, the macro powers down and ``vddp`` is pulled to ground; after ``sleep`` falls the small header turns on, then the large one, ``ready`` rises at the third edge, and the first read returns the word.
