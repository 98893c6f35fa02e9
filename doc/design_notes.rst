Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was kept.

Bitcell
-------

- **Write margin below the limit at sf_cold.** The first cut (pull-up 0.15/0.13 um, write access 0.20 um)
  gave 98 mV of write margin at sf_cold, 0.855 V, nominal devices, under the 100 mV limit. The pull-up
  was too strong against the access device at the slow-NMOS, fast-PMOS corner. We lengthened the pull-up
  to 0.40 um and widened the write access device to 0.40 um, which gives 189 mV or more over ten
  mismatch samples at sf_cold and ss_cold (hnm and wm benches, schematic).
- **Hold margin missed in a transient sweep at ss_cold.** A 200 ns noise ramp flipped the cell late
  because the currents near the flip point are only nanoamperes at -40 C, and the second flip was
  never found. The hnm bench now uses two DC sweeps with the two noise sources tied to one control,
  each starting where only one state is stable.
- **Write-margin ramp too fast.** A 200 ns wordline ramp read about 13 mV low at -40 C. The wm bench
  ramps over 2 us, within 1 mV of a 20 us ramp.
- **Nominal runs at the wrong supply.** A run with no mismatch samples leaves out a row's ``at``
  values, so an early nominal hnm run was at 1.2 V. Nominal runs of hnm and wm are made with
  ``--at vdd=0.855``.

Read path
---------

- **Clamp above the trip point at ss_cold.** With RBAL at 0.5/1 um and a sense stage of P 0.6/0.13 and
  N 0.15/0.5 um, SO never switched at ss_cold: the clamp sat at 0.48 V against a 0.38 V trip point.
  A long RBAL has the lower threshold in this kit (0.55 V at L 0.13 um, 0.33 V at 1 um, ss_cold), and a
  minimum short sense NMOS raises the trip point. We kept RBAL at 1.0/1.0 um and the sense NMOS at
  0.15/0.13 um, which leaves 187 mV of margin at ss_cold (sense bench, schematic, nominal devices).
- **Keeper too strong.** A single 0.15/0.5 um keeper held RBL at 0.54 to 0.62 V, so no read-0 finished
  at ss_cold, and a 0.15/4 um one put about 7 fF on SO. The keeper is now a minimum device gated by SO
  in series with an always-on 0.15/2 um PMOS that sets its current.
- **Slow SO after the trip at ss_cold.** Near the clamp the sense PMOS is still close to its threshold,
  so SO creeps up after RBL crosses the trip point. RWL to SO was 1.38 ns in fast mode and 5.89 ns in
  low-energy mode at ss_cold against stage budgets of 0.9 and 3.0 ns. With the shared column timing,
  the early detector and the wider sense stage it is 4.10 ns in low-energy mode on the extracted column
  (model bench, CI run on commit 5e71f29). This stage budget is still open. The access rows (5 and 30 ns)
  are judged on the whole macro.
- **Measures printed as figures.** ngspice's control-block ``meas`` prints ``name = value``, which the
  sign-off reads as a figure. The sense bench writes its intermediate values to ``details.log`` in its
  run folder and prints only its two figures.

- **The limiter did not pay for itself.** Against the same column with VFT tied to VSS and the DA held
  off, the first cut (RBAL 1.0/1.0 um, a local six-stage precharge release, precharge gate and DA enable
  in every column, the DA gated by SO) drew between 7% more and 3% less read-0 energy over the five
  corners and took 66% to 153% longer from RWL to SO. Three causes were found. The long limiter put its
  gate on RBL and clamped it at 0.1 to 0.26 V, so little swing was saved. The per-column timing logic
  toggled in all 16 columns on every read. At ss_cold the DA, gated by SO, conducted only after SO's
  own edge. We moved the precharge release, precharge gate and DA enable into one driver for the 16
  columns (coltime), gave the DA an early detector of its own (a small copy of the sense stage with a
  long PMOS), and resized the limiter from the ss_cold margin. The technique bench then gave a 14.1%
  saving at tt, 0.9 V and 73.3% more delay at ss_cold, 0.855 V on the schematic with estimated wire
  loads, and 12.6% and 86.7% on the extracted column (signoff sim technique at tt and ss_cold), against
  targets of 10% and 100%. The limiter attempts on the way, all technique bench on the schematic at
  ss_cold:

  - RBAL 0.3/0.5 um clamped at 0.457 V, about the trip point, and SO never rose.
  - RBAL 1.0/0.5 um gave 160% more delay, 1.5/0.5 um 91% and 1.8/0.5 um 73%. 2.0/0.5 um gave 65%, but
    its saving at tt fell to 13.6%, so 1.8/0.5 um was kept.
  - Early detectors with a higher trip point (a PMOS of 1.0/0.35 or 2.0/0.35 um over three stacked
    NMOS) were worse (86% to 98%), because their gates load RBL. At 0.855 V, slow and cold, any
    PMOS-input detector switches only once RBL is below about 0.4 V.
- **The DA adds little at ss_cold.** With the final limiter, holding the DA off gave 75% more delay than
  the bypassed column against 73% with it, and gating it by SO instead of the early detector gave 79%.
  Most of the gain came from the lighter RBL and the limiter's width. The DA stays, because its share
  grows at the faster corners where the clamp is lower.
- **Detector strip against the RBL via.** When the NMOS row of rdpath is the longer one, layout/rdcol.py
  placed the early detector right after the accelerator, and the detector's output strip touched the
  RBL Via1 pad on the accelerator's drain, so LVS saw RBL and det shorted. It showed only with the
  tenfold limiter of the planted circuit fault. The detector is now pushed right until its strip keeps
  Metal1 spacing from that pad. The clean column's GDS came out identical to the one before.
- **technique simulated the schematic.** The technique bench placed bitcells and rdpath instead of the
  column, so the layout key of rdcol did not reach it. It now places rdcol twice and ties VFT of the
  bypassed copy to VSS by its net name, and prints the charge through that tie to show that the tie
  holds. On the extracted column the saving at tt fell from 14.1% to 12.6% and the delay overhead at
  ss_cold rose from 73.3% to 86.7%, both still within their targets.
- **Estimated wire loads kept after drawing.** The read column had kit wire loads on RBL, VFT, WBL and
  WBLB until it was drawn. They were removed from cells/rdcol.sp when the column got its layout, and
  the extraction gives RBL 11.1 fF and VFT 9.8 fF of wiring and junctions (signoff/rdcol.toml, pex).

Periphery
---------

- **WWLD fell together with the WWLs.** With the same number of stages as a wordline, WWLD fell only
  5 ps after WWL at 0.9 V, and at the same time at 1.2 V, which leaves the write drivers free to change
  the bitlines while a row is still open. Four more inverters and a smaller final NMOS put WWLD's fall
  84 ps (1.2 V) and 173 ps (0.9 V) after WWL's (tb_rowdec, tt, schematic).
- **Too much off width in the row decoder.** The first rowdec had 57 um of off-state width with full
  drain bias at ff, 85 C. Smaller timing-line, WCLK and WWLD drivers, latches and predecode bring it to
  31 to 33 um. The wordline driver PMOS take their sources from the timing lines, which are at 0 V in
  standby, so they carry no drain bias there.
- **Energy window with two decodes.** The first rowdec energy window held two address changes and read
  0.43 pJ at 1.2 V. The bench now ends with a low-energy read whose window has no input change.

Whole macro
-----------

- **Read wordline fell before the output latch closed.** The first whole-macro func run at tt had no bit
  error but 64 order errors, one in every read: RWL fell 0.14 ns (1.2 V) to 0.28 ns (0.9 V) before QLF.
  The wordline path from the buffered CLK is two stages to RWL's fall, while QLF goes through the clock
  gate, its driver and the output latch's AOI, four stages. The same count also let RWL rise one stage
  before the precharge was off. The latches, timing lines and WWLD of rowdec now run on a copy of CLK
  four inverters late, while GCLK and WCLK stay on CLK, and the precharge in rdpath is released six
  stages after QLF falls. A shortened func at tt then showed QLF 100 ps ahead of RWL's fall and RWL
  44 ps ahead of the precharge at 1.2 V (212 and 112 ps at 0.9 V) with four release stages, which
  we widened to six. The input hold time grows with the delay, so it is 1 ns, and func moves the address
  1 ns after each low-energy launch.
- **Moved address latched at ss_cold.** In CI, func at ss_cold found no fall of the addressed RWL in the
  last eight low-energy reads. A bench of eight low-energy reads at ss_cold, 0.855 V, showed the cause:
  the input latches closed on the four-inverter delayed clock, which had not yet risen 1 ns after the
  source's clock edge (latch enable still at 0.85 V), so the address that func moves 1 ns after the
  launch passed the latches, and word 7 was launched as word 8. The latch enable is
  now a three-input NOR of CLK, the delayed clock and RWLH: CLK itself closes the latches, and they
  reopen only after the delayed clock has fallen, so the decode cannot move before the row has fallen.
  The same bench then closed the latches 0.86 ns after the source's clock edge, 0.39 ns ahead of the
  moved address, and launched the right row in all eight reads with no second row above 0.2 V.

- **Transient stalled at 0.855 V.** The access_le and energy benches stopped with "timestep too small"
  at about 6 ns, at 0.855 V only. The operating point had solved every symmetric bitcell at its
  metastable point (q and qb both near 0.4 V), and the 256 cells resolving together stalled the step
  control. Every whole-macro bench now sets each cell and each output latch to a defined value with
  .ic, so that only real writes flip them.
- **The controller loaded twice.** A deck with a .tran line and a control block that called run was
  simulated twice in batch mode, and the second load of the co-simulated controller found no ports.
  The whole-macro benches now make their one analysis, and all measures, inside the control block.
- **Measures not seen by the control block.** Results of dot-line .meas statements were not available
  as vectors to the control block, so the error counts could not be formed. All measures of the
  whole-macro benches are control-block meas commands.
- **Run time.** At the configuration's tolerances (reltol 1e-4) the macro took about 2 s of CPU for
  each simulated nanosecond, so func would have needed an hour. The whole-macro benches set reltol 1e-3,
  chgtol 1e-13 and vntol 1e-5, which halve the number of time steps, and a 0.5 ns maximum step. A
  10 ps print step had silently capped the time step at 10 ps at first.
- **func timed out in CI.** With five corners side by side, func at every corner was stopped by its
  60-minute limit after about 54 CPU minutes. At tt alone, before the order fix above, it had taken
  47 CPU minutes. We tried to shorten it without touching the circuit:

  - ngspice cuts the truncation tolerance trtol from 7 to 1 for the whole circuit when an XSPICE code
    model is present, as the controller's bridges are. Setting it back (``set xtrtol``) to 7 took
    fewer steps but more Newton iterations and was slower on a 250 ns piece of func. 3 stopped with
    "timestep too small" on that piece. 2, with a 2 ns step limit, was 25% faster on it but stopped
    with "timestep too small" at 40 ns of the whole func.
  - reltol 2e-3 took 11% off the piece, and func then ran at 31 ns of simulated time a minute in CI,
    but stopped with "timestep too small" at tt, ss_cold, sf_cold and fs_hot between 712 and 749 ns,
    in the first low-energy writes (ff_hot was still running when we stopped that run). A shortened func with the same tolerances passed that region, so the
    cause is not understood. abstol 1e-10, trap integration and ngspice's bypass gave nothing.
  - A shorter reset and mode change saved four of 172 cycles and was dropped with reltol 2e-3.

  func keeps reltol 1e-3 and gets a 90-minute limit. What is left is the circuit's size: 3,800 MOS,
  each step taking about 40 ms of device evaluation over 172 cycles of 10 ns. A lighter write driver
  (32 MOS a bit now) and simulating the two modes in two runs are the next means.
- **Time step collapsed at ss_cold after the latch change.** With the new latch enable, func at ss_cold
  stopped with "timestep too small" at 50.9 ns, on the bench's clock driver. The first 80 ns of that
  run were repeated with six settings: as it was (stopped at the same point), trap integration (stopped
  at 51.5 ns), reltol 5e-4, a 0.2 ns step limit, chgtol 1e-14 with vntol 1e-6, and a 1 Tohm shunt on
  every node (rshunt). The last four passed, and the shunt was the cheapest (402 s against 471 to
  519 s for the 80 ns). func and walk now carry rshunt=1e12; its 1 pA a node moves a 24 fF bitline by
  under 1 uV in an evaluation. The other whole-macro benches, whose figures are currents and charges,
  keep no shunt.
- **Time step collapsed in the first low-energy writes.** With the shunt, func ran to the end with no
  error at tt, ss_cold, ff_hot and sf_cold, but stopped with "timestep too small" at 822 ns at fs_hot
  (on the bench's clock driver), and walk stopped the same way at 872 ns at tt (on the controller's RWLE
  buffer, whose input does not move). Both are in the first low-energy writes, where reltol 2e-3 had
  stopped before. The step had fallen to 6.25e-22 s in both, so the Newton solve failed even at a
  vanishing step. That a node which does not move is named suggests the conditioning of the whole
  solution rather than a fast edge, but that is not shown. This is open: func's four rows stay pending
  at fs_hot. Four settings (no KLU, reltol 5e-4, a 10 Gohm shunt, a 0.2 ns step limit) were started on
  walk's first 900 ns at tt and stopped unfinished, to free the machine for CI.
- **Paths through the analog top lost with the extracted column.** The extracted column is flat, and
  signoff maps a probe or .ic path onto its nets only where the path starts at a column placed in the
  deck itself, so ``v(xmac.xcol0.xcell0.q)`` would have named no node. scripts/gen_tusvel.py now gives
  the macro's contents as lines that each bench places at its own top level, and the benches name
  ``xcol0.xcell0.q`` and the top-level lines (``rwl3``, ``pg``). access_fast at tt was the first run on
  the extracted column (1.76 ns, signoff sim access_fast).
- **func in two processes.** func and walk now run their fast-mode and low-energy halves as two ngspice
  processes of one command bench (benches/func.py), each half from reset, which keeps every check. The
  low-energy half changes mode and supply with CE low before its first write, as the whole run did. A
  command bench gets no path mapping, so benches/func.py renames the cell paths to the flat names
  itself when the netlist holds the extracted column. func at tt on the extracted column took 15.7
  minutes of wall time and 28.8 CPU minutes for both halves (signoff sim func), against 47 CPU minutes
  for the one run on the schematic before. The first try took a "singular matrix" warning in the
  operating point at fs_hot, which ngspice resolves by gmin stepping, for a failure. The bench now
  fails only on errors, failed measures and stopped analyses.
- **The stop in the first low-energy writes did not come back.** The stop recorded above (func at
  fs_hot at 822 ns, walk at tt at 872 ns, both about 1.95 ns after a rising edge in the first
  low-energy writes, where a written cell flips at the low supply) was looked for again on the present
  circuit, with the shared column timing, the resized read path and the extracted column, and with the
  bench's tolerances and shunt unchanged. The low-energy half alone ran to the end at fs_hot (func) and
  at tt (walk), and so did walk's low-energy half started 68 idle cycles late, so that its writes fell at
  the absolute times of the old stop. The one-process func at fs_hot and walk at tt, as they stood when
  they stopped, also ran to the end with 0 errors in 1024 bits, in about 30 minutes each (scratch decks
  of scripts/gen_benches.py through signoff sim). So neither the absolute time nor the fast-mode history
  brings it back on this circuit, and we did not isolate which of the circuit changes removed it. The
  low-energy writes themselves are unchanged (bitcell, write driver, row decoder). func and walk keep
  their tolerances and run in two halves for their time, and func's four rows are judged at all five
  corners.

Output latch and read-1 strobe
------------------------------

- **Every Q rose and fell again in a read-0 after a read-0.** The output latch was transparent while its
  local enable QLF was high, from the launch on, and SO still showed the precharged RBL then, so Q went
  to 1 and back in every read-0 after a read-0 (design review, R11). The latch is now a clocked inverter
  onto its storage node: its pull-up, enabled by the shared line OPN_N, takes a read-0 as soon as SO
  rises, and its pull-down, enabled by the shared strobe STB, takes a read-1. coltime makes the window
  and both lines once for the 16 columns, so the eight MOS of each column's QLF logic are gone.
- **The end-of-evaluation strobe never rose.** The first strobe was a pulse from GCLK's fall five
  minimum inverters long, 80 ps at tt and 1.2 V, too short to lift the STB line (tb_coltime at tt). Three
  inverters of 0.15/1.00 um made it 1.3 ns at 1.2 V and 2.1 ns at 0.9 V, which delays the precharge.
- **No strobe when QLE fell ahead of GCLK.** The strobe was qualified by the clock term of the window
  five short stages late. In tb_coltime a read whose QLE falls 0.2 ns before GCLK, about ten stages at
  1.2 V, got no strobe at all, and the controller's QLE and the macro's GCLK reach coltime through a
  similar number of stages. The strobe is now qualified by the whole window three long stages late and
  holds itself once up, and that read is strobed.
- **The latch never flipped at 0.855 V, slow and cold.** With a keeper of a 0.15/0.50 um PMOS and a
  0.15/0.50 um NMOS fed from Q, no read reached Q in low-energy mode at ss_cold (tb_outlat, tb_replica):
  the long NMOS has the low threshold in this kit and held the storage node against the PMOS stack, and
  a 0.6 ns strobe ended before the heavily loaded Q had moved, so the keeper pulled the node back. The
  keeper is now fed from a small inverter of its own and is two minimum PMOS and three minimum NMOS in
  series, and the stacks are 1.0 um (pull-up) and 0.6 um (pull-down). A 0.4 um pull-down took 1.5 ns from
  STB to Q at ss_cold, 0.855 V against 0.67 ns at 0.6 um.
- **The strobe reached only 0.45 V in the macro.** access_le at ss_cold, 0.855 V found no Q crossing in
  any read: the end strobe, sized for the line in tb_coltime, rose to 0.45 V under the 16 latches'
  pull-down gates and the wire, and the read-1 never reached Q. The STB and OPN_N drivers were made
  larger and the block benches now carry the latches' real gate loads.
- **The precharge started too late at 0.855 V, slow and cold.** With strobes of three 0.15/0.50 um
  stages (0.98 ns wide at ss_cold, 0.855 V), PG fell 3.7 ns after CLK's fall in access_le at 100 MHz, and
  RBL was at 96.7% of the supply at the next rising edge, under the 98% that func's edge_order asks for
  (a scratch copy of access_le at ss_cold that saved RBL). With 0.15/0.30 um stages alone the strobe
  vanished at 0.855 V, and 0.15/0.40 um left it too narrow to flip the latches in the macro. The strobe
  path was then made faster instead: the STB driver is 3.6/1.8 um, its AOI 0.8 and 1.2 um, the clock-fall
  NOR's PMOS 1.0 um, with 0.15/0.30 um delay stages, which gives 0.82 ns at ss_cold, 0.855 V and 0.33 ns
  at tt, 1.2 V (tb_coltime). The same access_le copy then flipped every read-1 and had RBL back at the
  supply by the next rising edge, with PG falling 3.2 ns after CLK's fall. The precharge's own
  interlock waits for the STB line, so PG's driver NMOS went from 1.0 to 1.6 um.
- **tb_replica found no operating point at ss_cold.** The default solver's gmin and source stepping
  both failed on a kit input buffer. The bench now sets KLU, as the whole-macro benches do.

- **Time step collapsed in the first low-energy writes again.** With the new latch and column timing,
  func's low-energy half at tt stopped with "timestep too small" at 182.4 ns (step 6.25e-22 s, named node
  d0), in the eighth low-energy write, while the fast-mode half passed with 0 errors and 0 Q glitches.
  The first 300 ns of that half ran through with a 0.2 ns step limit (6.8 minutes) and with reltol 5e-4
  (7.5 minutes), against 4 minutes to the stop without either (scratch copies of the deck). func and walk
  now take the 0.2 ns limit, and func at tt passed in 20 minutes of wall time. The cause is still not
  understood.
- **Energy of the worst word.** The energy bench now reads back-to-back low-energy words and takes the
  worst of the four transitions of every bit. At tt, 0.9 V it gives 1.079 pJ for a read-0 after a
  read-1, 1.028 pJ for a read-0 after a read-0, 0.733 pJ for a read-1 after a read-0 and 0.475 pJ for a
  read-1 after a read-1 (signoff sim energy). The read-0 after a read-0 no longer carries a Q glitch. The
  macro with plain columns gives 0.981 pJ on the same bench (energy_plain). With the first strobe, whose
  precharge ended after the next address change, 0.997 pJ was read, because part of each read-0's
  precharge fell into the next read's window.

Read column model
-----------------

- **Second stage too slow with VFT held at its DC level.** The first model took the read port's current
  from a DC sweep of one bitcell with VFT loaded by the limiter, so VFT sat at its DC level for every RBL
  level. Stage 1 (RWL to RBL at the trip point) came out at 1.59 ns against the column's 1.64 ns, but the
  whole RWL-to-SO delay of 5.93 ns was 33% above the extracted column's 4.47 ns at ss_cold,
  0.855 V. In the column VFT carries about 17 fF and rises only slowly (56 mV when RBL passes 0.44 V), so
  the read port keeps more of its current while RBL nears the clamp, and RBL reaches the level at which
  SO moves about 1 ns earlier. VFT is now a node of the model with its own capacitance, charged by the
  read port and the accelerator and drained by the limiter, from tables with VFT forced. The error fell
  to 1.7% (model bench, hand run on the schematic blocks and the extracted column).
- **A narrower read port in the schematic did not move the model enough.** The first planted fault for
  model_agreement narrowed both read-port devices of the bitcell's schematic to 0.15u. The model's read
  current fell only from 9.27 to 8.23 uA, and the error rose only to 7.6%, because the minimum-width
  device carries much more current per micron in this kit. At 0.20u the error was 15.6%, too close to
  the 15% limit to be a fault that is always caught. A 0.20u channel length in the schematic gives the schematic's read
  port 40% more current (12.97 uA) than the drawn one, and the error 23.0% with the present sense stage
  (signoff sim model on a patched copy). It is now the planted fault.
- **Sense stage mismatch made slow reads.** The first model_fail runs gave a column failure probability
  of 8e-7 at ss_cold for a 15 ns low-energy pulse, against the 1e-9 of our own row (signoff sim
  model_fail at ss_cold, two samples). The nominal read takes 4.5 ns, but the sense stage's trip point
  spreads with a sigma of 14 to 17 mV, mostly from the 0.15/0.13 um NMOS, and the delay grows steeply as
  the trip point moves down towards the level at which RBL stalls before SO rises: 9.3 ns at 3 sigma and
  no read within 1 us at 7 sigma. Four sense stages were run through model_fail on one mismatch draw
  (seed 3, schematic tables, extracted capacitances of the old column):

  - N 0.30/0.26 um: the trip point fell from 478 to 423 mV and its sigma to 9.8 mV, 1.6e-10.
  - N 0.60/0.52 um: trip 388 mV, sigma 6.9 mV, 5.7e-8, because the trip point now sat near the stall.
  - P 1.40/0.35 um with N 0.30/0.26 um: trip 428 mV, under the grid's floor of 1e-14.
  - P 2.00/0.35 um with N 0.30/0.13 um: trip 474 mV as before, sigma 12.1 mV, under the floor, and the
    model's nominal low-energy delay fell from 4.49 to 3.55 ns.

  The last one keeps the trip point, so it was kept. The drawn column passed DRC and LVS with it at once.
  On the extracted column the sense margin at ss_cold went from 180.4 to 176.0 mV, RBL's capacitance
  from 29.7 to 31.3 fF and the RWL-to-SO delay at ss_cold, 0.855 V from 4.47 to 4.10 ns, and the
  technique rows improved to 13.4% saving at tt and 69.8% overhead at ss_cold (signoff sim). The price is
  read energy. The energy bench at tt, 0.9 V gave 0.948 pJ against 0.894 pJ before, with the array pin
  at 0.507 pJ against 0.458 pJ (``make plots``, extracted column), from RBL's and SO's larger capacitance
  and the wider stage's crowbar current.
- **Quantised failure probability.** Both samples of the first run printed exactly 8e-7, because the
  read-0 failure summed whole rows of a delay grid in steps of half a sigma of the margin. The read rate
  (one over the delay) is now interpolated onto a grid twenty times finer before the failing edge is
  found.

Stretch rows
------------

Both stretch rows are printed as missed. The limiter sets both, because a shorter or narrower RBAL raises
the clamp, which cuts the RBL swing and the array's share of the read energy. Four limiters were run on
the wide sense stage of commit e961b07 with the column's schematic (no extracted wiring, so the energy
is about 0.09 pJ under the extracted figure): swing at tt, 0.9 V (nominal), sense margin at ss_cold and
the energy bench at tt, 0.9 V, each through ``signoff sim ... --schematic``.

.. list-table::
   :header-rows: 1

   * - RBAL (um)
     - Swing
     - Energy
     - Sense margin at ss_cold
   * - 1.80/0.50, kept
     - 79.0 %
     - 0.806 pJ
     - 179 mV
   * - 1.80/0.35
     - 77.7 %
     - 0.774 pJ
     - 166 mV
   * - 1.80/0.25
     - 75.5 %
     - 0.747 pJ
     - 129 mV
   * - 0.90/0.25
     - 72.4 %
     - 0.714 pJ
     - 83 mV

The last one was then drawn and extracted. The energy bench gave 0.843 pJ, still above 0.8 pJ, while the
RWL-to-SO delay at ss_cold, 0.855 V grew to 12.8 ns, 553 % over the bypassed column against the
technique_overhead bound of 100 %, because RBL now stalls close to the trip point before SO rises. It
was not kept.

- **read_energy_stretch (0.8 pJ).** The attempts on record are the move of the per-column timing logic
  into coltime (the array pin from 0.607 to 0.458 pJ), and the limiters above. The periphery alone (row,
  line and output pins) draws about 0.46 pJ, and 16 RBL swings of 31 fF from 0.9 V to a clamp near
  0.2 V another 0.3 pJ, so 0.8 pJ needs a smaller swing than a limiter that keeps the ss_cold delay can
  give.
- **rbl_swing_stretch (55 %).** The attempts on record are the limiter sizing of the first cut (RBAL
  0.3/0.5 um clamped at the trip point and never read), and the four limiters above, of which the
  highest clamp still swings 72 %. A clamp near 0.4 V at tt rises to 0.5 to 0.6 V at ss_cold, above what
  a skewed inverter trips at there (design review, R4), so the row needs a sense reference that tracks
  the limiter's threshold.
