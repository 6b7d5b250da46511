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
     - up to 50 MHz, 50% duty cycle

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
     - sequencer reset, asserted asynchronously. Its release must be synchronous to ``clk``. Reset leaves the macro powered down, and the first wake-up follows.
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

Characteristics
---------------

All figures are from the schematic with estimated wire loads, on transistors, in the ``signoff run`` of commit a76c2ee (2026-12-25). The worst corner is given with its value.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Worst
     - Corner
   * - read access, ``clk`` to the last ``dout`` bit within 10% of its rail
     - at most 5.0 ns
     - 1.99 ns
     - ss_cold
   * - bitline split when ``sae`` fires, least over 16 columns
     - at least 90 mV
     - 775 mV
     - fs_hot
   * - read SNM at 1.62 V, least of 40 mismatch samples
     - at least 100 mV
     - 139 mV
     - sf_cold
   * - write trip at 1.62 V, least of 40 mismatch samples
     - at least 150 mV
     - 491 mV
     - fs, -40 C
   * - power-down current, ``clk`` running at 50 MHz
     - at most 10 uA
     - 1.15 uA
     - ff_hot
   * - wake-up, ``sleep`` falling to the first correct read
     - at most 120 ns
     - 81.7 ns
     - ss_cold
   * - average power, alternating read and write at 50 MHz, output loads excluded
     - at most 400 uW
     - 356 uW
     - tt

Store and return of a checkerboard and its inverse in all 16 words at 50 MHz ends with no bit error at every corner. Data read back after power-down at ff_hot matches.

Known issues of the first cut
-----------------------------

These were seen in the waveforms and bench runs. None of them breaks a row, and each is a target of the next design pass.

- The wordline stays high about 0.7 ns after ``sae``, so every read fully discharges one bitline of each column. The split at ``sae`` is 0.8 V to 1.3 V, far more than the sense amplifier needs, and read energy is close to write energy.
- ``sae`` fires on writes too. Its load is about 0.7 pF, mostly the gates of the sense amplifiers' 1.30/0.89 um reset devices, which the sizing tool chose for offset. That costs about 100 uW at tt.
- When ``sae`` fires, the 4.75 um input pair kicks the high bitline down to about 1.37 V at tt while the wordline is still on.
- The replica bitline undershoots to -0.17 V when the replica wordline falls.
- Through the small header alone ``vddp`` rises from 10% to 90% in 0.66 ns at tt, so the staged turn-on does not limit in-rush current.
- The sense amplifier's SR latch loads its two outputs unequally, depending on the previous data. The offset shifts by up to 19 mV at ff_hot, and abs(mean) + 3 sigma is 45 mV.

Curves
------

The curves are drawn by ``python3 doc/plots.py --folder build/run_plots``, which runs the simulations it plots.

.. figure:: img/butterfly.png

   Read butterfly of the bitcell at 1.62 V with the wordline and both bitlines at the supply, at the five corners (plain ngspice). The read SNM is least at sf_cold, 206 mV without mismatch.

.. figure:: img/read_cycle.png

   A read of word 1 at tt, 1.8 V, 27 C, from the access bench. The wordline rises 0.53 ns after ``clk``, the replica bitline fires ``sae`` at 0.82 ns, and ``dout0`` crosses half the supply 1.24 ns after the clock.

.. figure:: img/wake_up.png

   Wake-up at tt from the wakeup bench. After ``sleep`` falls the small header turns on, then the large one, ``ready`` rises at the third edge, and the first read drives ``dout0`` high 81 ns after ``sleep`` fell.
