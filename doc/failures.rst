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

Read SNM lost where fast NMOS meet slow PMOS, hot
   At sf, 1.62 V, 125 C, a point of the specification's range that no locked corner holds, the first-cut cell (access 0.42/0.21, pull-down 0.45/0.21) gave a least read SNM of 97 mV over 40 samples, and 81 mV at 1.98 V (``signoff sim ... snm --corner sf_cold --at temp=125``, both supplies). The sizing tool judged read SNM only at the five corners and at 1.62 V. It now also judges an sf point at 125 C at both 1.62 V and 1.98 V, and at ff_hot at 1.98 V as well. It chose a longer access device (0.42/0.42), which gives a least of 158 mV over every process section, both temperatures and both supplies (the crossings run).

Sense amplifier slow to release its losing output
   Sized for offset and ``sae`` energy, the first power-aware amplifier (latch 3.05/0.59 and 1.1/0.59) resolved ``out_l`` in 240 ps at tt, but the losing output dipped below the buffers' threshold with the winner and took about 1.2 ns to recover through the long latch PMOS. Both SR inputs were high meanwhile, so ``q`` moved only 1.3 ns after ``sae``. The sizing tool had timed the decision at ``out_l``. It now times it at ``q``, through the buffers and the SR latch, and the amplifier was sized again.

An offset bound that the energy term could not meet
   With the power term at 40 uW (``sae``, the latch's reset after each read and the inputs' load on the bitlines), the optimiser's best amplifier met every bound but its own offset-sigma margin, 15.5 mV at ff_hot against 15 (run ``optimise_sense_energy``), and seven neighbours with larger input or reset devices missed it too (run ``polish_sense``). The sigma bound duplicated the bound that protects a read, abs(mean) + 3 sigma at most 60 mV (47.9 mV here, against a least split of a few hundred millivolts), so it was dropped and the choice evaluated again (run ``polish_sense_worst``).

Replica sweep on a column without its wires
   Once the column was drawn its schematic lost its bitline wire loads, and the first replica sweep, on schematics, saw bitlines about three times lighter than the drawn ones: splits of 0.8 to 1.2 V and full discharges. The sweep now simulates the drawn blocks as ``signoff extract`` leaves them.

Sense amplifier left unreset between fast decisions
   The column bench's first offset ladder gave the amplifier 0.6 ns of ``sae`` low between decisions. Its reset devices (0.89/0.49) left the losing output at 0.9 V, so every later decision started unbalanced and came out the same way. With the final amplifier's 0.44/0.94 reset devices even 3.6 ns was too short at sf_cold, where the losing output had recovered only to 1.53 V of 1.62. The ladder now steps every 10 ns with 8.6 ns of reset, still shorter than the 18 ns the macro gives it.

Butterfly lobes beyond the stable points
   Beyond its stable points the butterfly's two curves part again and look like a lobe of the other sign. Points where a held node rises above the supply are masked.

The sizing tool's read energy stopped before the reset ended
   The sizing tool counted the supply charge of an amplifier's reset over 0.75 ns after ``sae`` fell, and left out the decision itself. The 0.44/0.94 reset devices were still recharging the internal nodes then, so the term read 58 fJ a read where the whole read draws 132 fJ (run ``polish_power2b``), and a long, weak reset device looked cheaper than a short one. The term now runs from ``sae`` rising to the end of the run, 2.3 ns after ``sae`` falls. The chosen amplifier predates the correction; under it the amplifier draws 68.9 uW against the tool's 40 uW bound (see Power at tt).

Periphery
---------

Late and slow ``sae``
   The first ``sae`` buffer was sized for the 16 tails alone, but each sense amplifier also hangs its four reset PMOS on ``sae``. With the sized reset devices (1.30/0.89 um) that is about 0.7 pF, and ``sae`` rose so late that the bitlines had split by 1.4 V. The buffer is now four stages ending in 25/60 um.

``dout`` over its stage budget at ss_cold
   The output stage took 0.66 ns against its 0.55 ns share, because the isolation gate's pull-up (6/0.5 in series with 3/0.15) was weak and the ``ld`` driver worked at an effort of 8. The pull-up became 10/0.5 with 5/0.15 and the ``ld`` drivers were resized, giving 0.47 ns.

Replica cells out of step with the bitcell
   The replica column was drawn with the first-cut cell sizes, and the bitcell was then resized by the sizing tool, so the replica no longer tracked the cell it stands for. The replica's cells now carry the chosen sizes, and a test holds them equal to the bitcell's.

Array core
----------

Read bitline swing past the project's 600 mV
   The read's wordline now falls with ``sae``: a cut NMOS on each wordline, gated by ``cut`` from the sense-enable driver, pulls it down while a shared 12 um header takes the drivers' supply ``vwl`` away. The access bench then printed a read swing of 703 mV at tt with a 1 um cut device (attempt 1), and 597 mV at tt but 696 mV at ff_hot with a 3 um cut device and a 3/6 um ``cut`` driver (attempt 2, ``signoff sim signoff/linestore.toml access``, decoder and replica schematic). A waveform of the ff_hot read showed why: the wordline is off within one gate of ``sae``, but the bitline was still 370 mV below its level at ``sae`` when precharge returned, and the other bitline, whose cell does not pull, had fallen 300 mV too. That is the StrongARM's kickback, the channel charge of its 1.96/0.52 input pair drawn from the bitlines when the tail turns on, about 0.33 V on a bitline at 1.98 V. A sweep of the replica's trip inverter from 2.52 to 10.08 um (attempt 3, ``python3 -m sizing replica --counts 16 --trip-widths 2.52,3.78,5.04,7.56,10.08``, run ``replica_swing``) moved ``sae`` earlier until the trip point stopped moving: the largest swing went from 697 to 663 mV, all of it at ff_hot, with a split of 337 mV there and the kickback on top. The sizing tool now holds the swing as a constraint and, where no candidate meets it, takes the one closest to it within the replica tile (3.1 um, run ``replica_final``, 655 mV at ff_hot on the schematic replica). On the drawn core the row reads 768 mV at ff_hot and 529 to 724 mV at the other corners (CI run of commit ccb5d9c), since the drawn replica trips later against the drawn decoder's wordline than the schematics did, and it stays on signoff/pending. Closing it needs less kickback, for example an amplifier isolated from the bitlines once it fires, or an earlier ``sae``, for example replica cells that pull the replica bitline from both sides, which would halve the replica's delay.

Latch-up taps in an array of columns
   A single column passed Magic's full rules, but 16 columns side by side gave 97 LU.2 marks ("N-diff distance to P-tap must be < 15.0um") in the interior columns' sense amplifiers. Magic grows a tap's reach in steps that may not cross an n-well, and the amplifier's two n-wells run edge to edge, so in an array they closed the latch NMOS strip off from every tap, while a single column reached one around its own edge. A tap tied to ``vss`` now sits on the centre line of that strip.

Wells of neighbouring tiles too close
   The predecoder's wells end 0.1 um from its right edge and the replica's start 0.9 um into its tile, 1.0 um apart against the 1.27 um rule (nwell.2a in the core's DRC). Both wells are on ``vdd``, so the core's script fills the gap and joins them.

The replica sized with no wire on its bitline
   Drawn, the replica tripped later than its schematic had: with the extracted replica and the schematic decoder the read split at tt went from 332 mV to 660 mV (access bench). The drawn replica bitline carries 16 cells' contacts and the trip inverter's wider PMOS, and the schematic's 7.7 fF estimate was low. The row decoder's extraction slowed the main wordline by a similar amount, which brought the split at tt back to 377 mV (access bench, every core tile extracted).

Wordline load taken as the access devices alone
   The first column bench with the replica loaded its two wordlines with the other 15 columns' access devices only. The split came out at 500 mV against 290 mV with whole extracted cells, because the cells' wordline wiring is about a third of a row's load and the lighter wordline rose 50 ps earlier, at a level where the cell current grows fast. The bench loads its wordlines with whole extracted cells.

The model's replica length read from a schematic
   The model counts the replica cells that pull the replica bitline from the netlist it simulates. With the replica drawn, that netlist is flat, and the count found none. It now also counts, in a flat netlist, nodes that an NMOS on ``vdd`` holds at ``vss`` and an NMOS on ``rwl`` joins to ``rbl``.

The sizing tool's area term and the drawn cell
   The area term was fitted to a cell that was never drawn: for the chosen sizes it gave 2.08 by 4.40 um, while the drawn cell is 6.00 by 3.05 um. It now follows the layout script: the height from the three device lengths and their contact rows, and the 6.00 um pitch, which widens only once the pull-down or access diffusion would come within the diffusion-to-tap spacing of the cell's edge tap. A test draws the cell with Magic at the chosen sizes and at two other sets of lengths and holds the term within 2% of each GDS (0% at all three). Run again under the true term with the same seed and budget (``python3 -m sizing optimise --blocks cell --folder optimise_cell_true_area --processes 3``, 264 evaluations), the optimizer's choice changes: pull-down 0.57/0.17, access 0.62/0.36, pull-up 0.53/0.25, a cell of 6.00 by 2.70 um (16.2 um2 against 18.3 um2), with every limit of the tool met (read SNM 227 mV at sf_cold, write trip 433 mV at fs_hot, leakage 0.96 nA at fs_hot). The new choice shortens the cell row pitch that every drawn tile of the core follows, so it was not taken in this step, and the cell stays at 0.45/0.28, 0.42/0.42 and 0.45/0.72.

Tcl's integer division in a drawn test size
   The first area test wrote a length of 1 um into the layout script as ``1``, and the script's ``$pu_l / 2`` then divided integers, so Magic drew the cell 0.3 um short. The test writes every size with decimals.

Crosstalk between the predecode lines
   The first drawn row decoder put its eight predecode lines 0.42 um apart, about 8 fF from each neighbour. A falling ``ph`` line dragged its weakly held neighbour, and the line being deselected stalled, so a wrong row rose to 86% of the supply at sf_cold and 24% at ss_cold (decoder bench), against 0.9% on the schematic. Moving the line-to-line coupling to ground in the extracted netlist gave 1.05%, which showed it was crosstalk. Shields at a 0.8 um pitch alone made it worse (76%), since each line then carried about 26 fF, and a schematic test found that the decoder fails past about 20 fF a line. The drawn rows now have ``vss`` shields between the lines, the low predecode lines on the outside and the high ones next to the NOR, with short stubs, and the high predecoder's NAND2 PMOS are 0.84 um instead of the minimum, so that a deselected line is restored before ``wl_en`` rises. The worst wrong row is now about 1.2% of the supply.

The core's replica wordline left without a pin
   The core's script brought out the tiles' pins that its own bench needed, and ``rwl``, which control's busy delay takes from the replica, was not among them. Its schematic was written from the same port list, so LVS matched, and the top level instantiates the separate tiles, so no bench could show it. A test now holds every net that the top level runs between a core tile and another block or pin to a port of the core's schematic and a pin of the drawn core. ``rwl`` now drops from the replica's metal2 on metal4 to a pin beside ``rtrip``. The first drop's via pad on metal3 was under the minimum area (m3.6 in the core's DRC) and was lengthened to 0.66 um. The core bench loads ``rwl`` with control's first busy inverter, and core_trip at tt went from 0.429 to 0.437 ns (``signoff run signoff/core.toml``).

Drawing the tiles
   The design-rule and LVS failures met while drawing the new tiles, each fixed in its script:

   - The PMOS generator's well reaches 0.31 um past the diffusion, so two rows' wells stood 1.17 um apart (nwell.2a). Each row has one well band, and each PMOS keeps its own well cut back to 0.18 um, because a PMOS with no well in its own cell is read back from the GDS as a tap.
   - Poly contacts need 0.235 um to p-diffusion (licon.9 with psdm.5a). The PMOS gate contacts sit 0.32 um off the diffusion, as in the write driver, and the decoder row's two input pads sit between its N and P rows.
   - A two-finger generated device draws gate contacts at both ends even when asked not to, and in the replica they landed on a local-interconnect link and shorted ``rwl`` to ``vss``. Each finger is a one-finger device, with the fingers sharing their contact rows.
   - Minimum-area, enclosure and spacing faults on li, metal1 and poly at single vias and pads in the replica and the output bit (li.5, li.6, met1.2, met1.5, poly.2). The pads were widened, shortened or dropped.
   - An implant sliver between a tap and a NOR PMOS in the decoder row (psdm.2). The tap moved down 0.04 um.
   - The output bit's ``q`` via sat under the column's ``bl`` line across the tiles' joint (met2.2). ``vddp`` moved directly above ``ld``, and the tile came to 9.55 um.

Power-down domain
-----------------

In-rush from the large header's gate
   With the small header cut to 20 um the wake-up still drew 5.7 mA from ``vdd`` at ff_hot (wakeup bench), at the edge that turns the large header on, when ``vddp`` was already within 0.5% of ``vdd``. The buf_16 pulled the 1.5 pF gate down in well under a nanosecond, and the gate's overlap capacitance to ``vdd`` drew the current. The gate is now driven by a buf_1, which takes a few nanoseconds, and the peak is 1.51 mA at ff_hot (signoff run of commit 92a4a75) and 1.81 mA at ff, 1.98 V, -40 C (crossings run).

Header leakage against length
   Off-current of pfet_01v8 at ff_hot falls steeply up to L = 0.25 um and then levels off (1.16 nA/um at 0.20 um, 0.196 at 0.22, 0.043 at 0.25). L = 0.22 would meet the budget on paper but sits on the steep part of the curve, so both headers are 0.25 um long. Together they leak 27 nA at ff_hot.

Large header gate
   The large header's gate is about 1.5 pF, not the few hundred fF first estimated, so ``hdr_large_n`` is driven by a buf_16.

Power at tt
-----------

The project's budget for the power row at tt is 250 uW, below the specification's 400 uW. It is not met after three attempts, and the row power_budget stays on signoff/pending. The three attempts below left it at 292 uW (``signoff sim signoff/linestore.toml power --corner tt`` after the bench fix below; extracted column, other blocks schematic). The read's wordline cut at ``sae`` then brought it to 284 uW with the decoder and replica as schematics, and the drawn decoder, replica and output bits, whose wires those schematics had underestimated, to 310 uW (CI run of commit ccb5d9c).

Where the power goes
   A design run of the power bench at tt with a 0 V meter on each block's supply (not one of the project's benches) splits the 297 uW drawn from ``vdd``, of which 5 uW charges the output-pin loads: precharge restoring the bitlines 72 uW, nearly all of it the bitline that every write pulls to ground in each of 16 columns; the 16 sense amplifiers 60 uW and the ``sae`` driver and its load 31 uW; the rest of the control block 63 uW (``pre_n`` 15, ``we_en`` 9, input-latch clocks 7, the inputs' hold-delay inverters 7); write drivers 14 uW; decoder 15 uW; replica 15 uW; output stage 8 uW; sequencer 9 uW.

Attempt 1: the read path's repair
   The wordline now falls at the replica trip, ``sae`` fires on reads only, and the sense amplifier was sized with a power term. The power bench then printed 264 uW, but that figure came from the faulty load subtraction described under Benches; measured correctly the same circuit draws 292 uW.

Attempt 2: the sense amplifier sized against its whole read energy
   With the sizing tool's read energy corrected (below), the chosen amplifier draws 68.9 uW in the tool's terms. Of its neighbours (run ``polish_power2b``: reset devices 0.44/0.5 and 0.44/0.7, tail 1.0 um with reset 0.42/0.5, latch 1.4 um, input pair 1.6/0.45), the best that keeps the offset bound saves 7 uW (61.7 uW, tail 1.0 um, reset 0.42/0.5), and the smaller input pair saves 11 uW but misses the offset bound (61.2 mV against 60). At the macro that is under 15 uW of the 42 uW needed, so the amplifier was not changed. The run was ``python3 -m sizing polish --folder polish_power2b --processes 4 --chosen COPY --candidate l_rst=0.5 --candidate l_rst=0.7 --candidate w_rst=0.42,l_rst=0.5,w_tail=1.0 --candidate l_rst=0.7,w_ln=1.4,w_lp=1.4 --candidate l_rst=0.5,w_in=1.6,l_in=0.45`` on a copy of sizing/chosen.json; no candidate met the 40 uW bound, and ``polish`` now leaves the record alone when none meets every bound.

Attempt 3: a lighter ``sae`` driver
   Three design runs of the power bench with the ``sae`` driver's NMOS cut from 8 to 3 um, its PMOS from 20 to 14 um, or its NAND widened from 3 to 5 um, moved the ``sae`` path's charge from 5.55 pC to at best 5.24 pC over the 16-cycle window, under 2 uW. The driver was left as it is. The same runs printed 229 to 275 uW for circuits whose block charges all agreed within 2%, which exposed the bench fault below.

What would close it
   The precharge of written bitlines and the sense amplifiers' own switching are most of the power. A write scheme that does not pull a bitline fully to ground, or a sense amplifier whose internal nodes do not all swing on every read, would be needed; neither is a sizing move.

Behavioural model and sequencer
-------------------------------

A split from a wordline that switched at once
   The model's first split equation, I_cell (t_replica + t_sae) / C_bl with the full-wordline cell current from the replica wordline's 50% point, gave 645 mV at tt against 342 to 384 mV on the extracted column (model bench, 2 samples). With 16 replica cells the replica bitline trips about 50 ps after its wordline crosses 50%, while the wordlines are still rising, so most of the time counted at full current was spent on the ramp. The model now takes each wordline as a ramp through its measured 10% and 90% points and the cell current against wordline level from the array bench, and integrates the charge. The split came to 364 to 370 mV at tt, and the replica delay to 38 ps against 50 ps in the path bench.

Sense-amplifier states that the operating point did not keep
   The model's path bench first set each amplifier's previous output with ``.nodeset``. Some bits kept their final value from the start and gave no edge to time, with the transient operating point and without it. The bench now makes two reads, the first of the other value, and times the second.

Clock-tree buffers ahead of the periphery clock gate
   In the sequencer's first OpenROAD run the tree builder balanced ``clk`` with buffers ahead of the periphery clock gate, so ``pclk`` left late and hold repair failed. The tree is now built on the sequencer's own clock alone, and ``clk`` reaches both clock gates directly. The named kit cells are kept from resizing, except that the tree builder, which cannot rewire them, is given them for its own step.

Benches and simulation cost
---------------------------

The transient operating point ignores initial conditions
   Taking the operating point from a short transient (``optran``) cut the wakeup bench from about 8 minutes to 75 s at tt, but ngspice then ignores ``.ic`` and ``.nodeset``: the preloaded word came up as zeros and ``vddp`` started at 1.1 V. Forcing cell nodes from the bench does not carry over to the drawn column, whose inner nets have other names. The benches now write what they later read, and a bench transistor pulls ``vddp`` to ground while the operating point is found and again once the macro is powered down.

A kit cell opened in place of our own
   Magic's search path holds the kit's own cells named ``write_driver`` and ``sense_amp``. A layout script that loaded ``write_driver`` by name drew onto the kit's cell and saved it back into the kit. Every layout script now creates its cell in memory before loading it, and the column reads its blocks from their GDS.

Kit device expansion dominates the macro runs
   Each kit MOS instance of the combined library expands a subcircuit of about 5,300 lines with its own binned models, which costs about 1 MB and grows faster than linearly in time (500 devices parsed in 12.5 s, 2,000 in 112 s). The first macro run at tt (about 4,200 devices with the bench's flip-flops) took 1,439 s and 3.1 GB, of which about 6 minutes was parsing. The macro-level benches now use ngspice's device bypass (a third off the transient on an idle array), a coarser maximum step where only function is judged, and the reader flip-flop's D pin (1.68 fF) in place of the whole cell. ``signoff run`` is given as many jobs as memory allows, at 5 GB a job. With the model's ten runs added, the whole run was estimated from single runs at about 118 CPU-minutes, past the 110 allowed, so only the store-and-return bench, which carries the input latches' hold time, still drives its inputs from 22 flip-flops. The access deck drives them from sources and takes the reader's D pin too (38 s of CPU at tt instead of about 75 s; access time 1.545 ns against 1.543 ns, split 389 mV against 384 mV), and the wake-up, retention and power benches keep a flip-flop on ``sleep`` alone, because its edge just after ``clk`` starts the wake-up time (with ``sleep`` from a source, changing mid-cycle, the wake-up read 71.4 ns at tt instead of 81.2 ns). The CI run of commit cf26e73 then took 104.3 CPU-minutes.

Thresholds taken as vectors
   The first access deck took its 50% level as ``v(vdd)/2``, which is a vector over the whole transient, so every later ``set`` failed and the bit count printed as a table. Levels are now taken from the first point, ``v(vdd)[0]``.

Measures that kept an old value
   A failed ``meas`` leaves its vector undefined, and a ``let`` that reads it prints an error but keeps its old value. The access and wake-up maxima therefore ignored a bit that never switched, the split could be taken at a stale ``sae`` time, and the power figure came out of a run that stopped inside its window. Each step of a running worst now has a name of its own, the split is found at its own read's ``sae`` crossing, and the power and retention windows measure their own end, so a missing input leaves no figure. The bench-measurement tests plant each of these cases.

The power bench subtracted the output loads four times over
   The power row excludes the output-pin loads, and the bench took their charge as the positive part of each ``dout`` meter's current. Under trapezoidal integration that current alternates in sign from one time step to the next around a capacitor's true current, and its positive part counted about 0.34 pC per bit where the load takes 0.06 pC, so the printed power was about 25 uW low, and changed by up to 46 uW between circuits that drew the same charge. The bench now takes each load's charge as its capacitance times every rise of the pin's voltage, which gives 292 uW at tt for the circuit that printed 264 uW. The bench-measurement test drives the pins with known steps and no load current.

CI past its budget once the core was drawn
   The first CI run with the drawn core (commit 954d068, in a fresh clone with an empty HOME) took 30.5 minutes and 136 CPU-minutes, against 30 and 120. By bench, from its run folders' file times: macro 48.4 CPU-minutes over five corners, model 20.9 over ten runs, write 15.2 over 16, column 15.2 over 200, wakeup 11.9, retention 8.2, access 4.0, power 3.2, the core 2.0, the two SNM benches 3.8, the decoder 1.7. The column bench had already been cut from 10.3 s to 4.1 s a run by finding the offset in four bisection steps instead of seven ladder steps and by loading its wordlines and ``sae`` with the other columns' devices in parallel (the split moved by 0.3%), and the decoder bench from 10.7 to 1.1 CPU-minutes the same way. The rest of the excess was the maximum time step: in the macro-level decks most time points were set by it, not by the circuit. A rerun of one deck at each step gave the same figures at a coarser one: access at ff_hot 1.4424 ns against 1.4423 ns and a split of 412.3 mV in both, at 0.2 ns instead of 0.1 ns (31 s instead of 44 s); write at fs, -40 C a flip margin of 0.766 ns against 0.764 ns at 0.25 ns; wakeup at ff_hot 81.264 ns in both and an in-rush of 1.604 mA against 1.602 mA at 0.5 ns instead of 0.25 ns (1,576 time points instead of 2,267); power at tt 310.0 uW against 309.8 uW at 0.5 ns; and store and return at tt no bit error at 1 ns instead of 0.5 ns. The access and write decks now step at most 0.2 ns, wakeup and power 0.5 ns, and store and return 1 ns. The column bench keeps 50 ps, because 0.1 ns moved its split by 6%, and the retention bench keeps 0.5 ns, because at 1 ns its standby current read 0.79 uA against 1.01 uA.

The sequencer's flow under a parallel make
   With the configurations run side by side, ``make`` passes its -j and -k to every command through MAKEFLAGS, and the stock flow's Makefile, started by the flow script, lost its floorplan SDC target ("No rule to make target ... 2_1_floorplan.sdc"), so the slack and route rows gave no value. The flow script now removes the parent make's variables before it starts the flow.
