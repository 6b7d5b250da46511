Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.

Cell and sense amplifier
------------------------

Cells lost their state during sizing
   Some optimiser candidates flipped in the read condition at 1.98 V (ff_hot), and the sizing tool took the flipped start for a broken simulation and stopped. Flipped cells are now counted as upsets, a figure that must be 0.

False write trips from a DC sweep
   The first write-trip deck swept bl in DC. Where Newton failed, ngspice restarted from gmin stepping and a stable cell landed flipped at bl = 1.975 V, which read as a 1975 mV trip and gave the first chosen cell a write-trip sigma of 330 mV at ff_hot. The sweep is now a 200 ns transient ramp, and the cell was sized again.

Sense-amplifier offset set by the reset devices
   The first-cut amplifier showed an offset sigma of 78 mV at tt, far from the 9 mV expected of its input pair. With 8/1.0 inputs and 4/0.5 latch devices it was still 27 mV. Making the four reset PMOS 4/1 brought it to 3 mV, because their mismatch adds to the latch PMOS while ``sae`` rises. Their width and length became sizing variables (now 1.30/0.89).

Sense-amplifier offset that follows the previous data
   Left to the operating point, each amplifier's output latch took a random state, and its unequal load on ``out_l`` and ``out_r`` showed up as offset spread. The offset deck now starts every amplifier from q low, and the remaining shift is reported as the mean (19.3 mV at ff_hot, sizing run ``optimise``). The worst offset to plan for is therefore abs(mean) + 3 sigma, 44.7 mV, which is under half of the 90 mV split. An inverter pair between the latch outputs and the SR latch would remove the shift. It is not in the first cut.

Butterfly lobes beyond the stable points
   Beyond its stable points the butterfly's two curves part again and look like a lobe of the other sign. Points where a held node rises above the supply are masked.

Periphery
---------

Late and slow ``sae``
   The first ``sae`` buffer was sized for the 16 tails alone, but each sense amplifier also hangs its four reset PMOS on ``sae``. With the sized reset devices (1.30/0.89 um) that is about 0.7 pF, and ``sae`` rose so late that the bitlines had split by 1.4 V. The buffer is now four stages ending in 25/60 um.

``dout`` over its stage budget at ss_cold
   The output stage took 0.66 ns against its 0.55 ns share, because the isolation gate's pull-up (6/0.5 in series with 3/0.15) was weak and the ``ld`` driver worked at an effort of 8. The pull-up became 10/0.5 with 5/0.15 and the ``ld`` drivers were resized, giving 0.47 ns.

Replica cells out of step with the bitcell
   The replica column was drawn with the first-cut cell sizes, and the bitcell was then resized by the sizing tool, so the replica no longer tracked the cell it stands for. The replica's cells now carry the chosen sizes, and a test holds them equal to the bitcell's.

Power-down domain
-----------------

Header leakage against length
   Off-current of pfet_01v8 at ff_hot falls steeply up to L = 0.25 um and then levels off (1.16 nA/um at 0.20 um, 0.196 at 0.22, 0.043 at 0.25). L = 0.22 would meet the budget on paper but sits on the steep part of the curve, so both headers are 0.25 um long. Together they leak 27 nA at ff_hot.

Large header gate
   The large header's gate is about 1.5 pF, not the few hundred fF first estimated, so ``hdr_large_n`` is driven by a buf_16.

Benches and simulation cost
---------------------------

Kit device expansion dominates the macro runs
   Each kit MOS instance of the combined library expands a subcircuit of about 5,300 lines with its own binned models, which costs about 1 MB and grows faster than linearly in time (500 devices parsed in 12.5 s, 2,000 in 112 s). The first macro run at tt (about 4,200 devices with the bench's flip-flops) took 1,439 s and 3.1 GB, of which about 6 minutes was parsing. The macro-level benches now use ngspice's device bypass (a third off the transient on an idle array), a coarser maximum step where only function is judged, and the reader flip-flop's D pin (1.68 fF) in place of the whole cell except in the access bench. ``signoff run`` is given as many jobs as memory allows, at 5 GB a job.

Thresholds taken as vectors
   The first access deck took its 50% level as ``v(vdd)/2``, which is a vector over the whole transient, so every later ``set`` failed and the bit count printed as a table. Levels are now taken from the first point, ``v(vdd)[0]``.

Measures that kept an old value
   A failed ``meas`` leaves its vector undefined, and a ``let`` that reads it prints an error but keeps its old value. The access and wake-up maxima therefore ignored a bit that never switched, the split could be taken at a stale ``sae`` time, and the power figure came out of a run that stopped inside its window. Each step of a running worst now has a name of its own, the split is found at its own read's ``sae`` crossing, and the power and retention windows measure their own end, so a missing input leaves no figure. The bench-measurement tests plant each of these cases.
