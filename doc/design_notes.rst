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
- **Poly notch at the bus's right contact.** In the narrow rdpath the early-detect NMOS's gate finger
  came 0.005 um from the poly pad of the bus's right contact, a Gat.b notch. Each end contact now sits
  under the outer cut of its Via1 pair, and layout/rdcol.py stops when an RBL gate comes within 0.18 um
  of either pad. A limiter 0.18 um wide on a patched copy had shown that the first check, on the gate
  centres alone, let the notch through.
- **Metal1 notch between a strip and a contact pad.** The det strip from the detector PMOS ended on its
  track 0.115 um beside the 0.31 um pad of the accelerator's gate contact, a notch of one net (M1.b).
  A contact takes the minimum-area pad only when it is alone on its track, and otherwise the track's
  0.16 um run.
- **Two strips of one net side by side.** With the detector removed (a trial on a patched copy), SO had
  tracks above and below the bus, and the sense NMOS and PMOS drains both ran the whole channel 0.06 um
  apart (M1.b). A PMOS drain now stops at its net's lowest track when an NMOS drain crosses the channel.
- **VFT step against an RBL pair across a short row.** With a 0.30 um limiter (a trial on a patched
  copy) the NMOS row moved up, and the vertical Via1 pair on the accelerator's drain came 0.03 um under
  the VFT step on Metal2 (M2.b). However short its devices are, the NMOS row's centre now stays 1.05 um
  under the VSS rail, and a row's centre 0.70 um from its channel track.
- **RBL wiring up after narrowing.** The redrawn column has 13.27 fF of wiring on RBL against 11.95 fF.
  The VDD strap now runs 0.35 um beside RBL over the column's height, and with both straps moved 3 um
  further out extraction gives 12.18 fF (WBL 7.61 fF against 8.76 fF, beside the VSS strap). A Via1
  pair in the bitcell moved 0.14 um nearer the rail put RBL at 13.46 fF and was not kept.
- **Supply metal beside and under the bitlines.** On a copy of the column's GDS, removing the VDD strap
  took 1.07 fF off RBL, and cutting the Metal1 rails where they crossed under RBL another 0.78 fF. The
  straps now run on Metal4 over the middle of the cell, where no bitline runs below, and each rail spans
  only the 1.70 um between its tap and its via stack. With the bitlines at the minimum 0.20 um width,
  extraction gives RBL 11.31 fF, VFT 9.88 fF, WBL 6.79 fF and WBLB 8.92 fF at the same 7.28 um width,
  and the sign-off run passes (sense_margin 182.5 mV at ss_cold). The Metal1 straps had also made the
  column impossible to place unmirrored, since the VDD strap of one column would touch the VSS strap
  of the next, and the wordlines stopped at the cell's edge. They now cross the margins.
- **Margins kept for the next column.** One column's extraction does not see its neighbour. Three
  columns extracted together give RBL 11.95 fF in the middle one at a 7.28 um pitch, 12.94 fF at 6.84 um
  and 18.36 fF at 6.40 um, where the next column's WBL comes within 0.28 um, so the column keeps
  0.44 um on each side. The column with Metal1 straps gave 13.86 fF in the same set-up, mirrored.
- **Read wordline raised next to the write wordline.** Raising the RWL contact stack by 0.24 um, as far
  from the RBL via pair as the WWL track allowed, took 0.27 fF off RBL, but put RWL 0.21 um from WWL on
  Metal3. RWL then carried 2.43 fF a column against 1.50 fF, and access_fast at tt rose from 1.742 ns to
  1.872 ns (`signoff sim signoff/tusvel.toml access_fast --corner tt`), so RWL stays at its old height.
- **Other trials not kept.** VFT moved 0.10 um towards WBLB took 0.10 fF off RBL but added 0.48 fF to
  WBLB and 0.29 fF to VFT. A channel pitch of 0.70 um in rdpath raised RBL by 0.11 fF (longer gate
  fingers) and the area to 385.7 um2.
- **Notches at the supply stacks.** The first stacks had a Metal1 pad wider than the rail, which left a
  0.02 um notch beside the centre strip of the inverter sources (M1.b). The rail alone now encloses the
  Via1 cut. A stack laid along the rail at the VDD rail of rdpath came within 0.17 um of the keeper's
  tail net on Metal2 (M2.b). Only the column's first and last rail take a stack along the rail.
- **Two layout builds at once.** The faults check builds both faulted copies at the same time, and the
  kit's PCell library writes a module under one fixed name in the temporary folder and deletes it after
  loading. One build failed with "No such file or directory: '/tmp/NoFillerStack_code_pre.py'", and the
  faults check reported an error. Each checkout's layout build now uses its own temporary folder
  (build/tmp), and the next sign-off run passed.
- **Trip-point sweep at ss_cold depends on its start.** With one intermediate layout the low-energy DC
  sweep of the sense bench found its first point only through ngspice's transient fallback, and its
  trip point came out 2.3 mV lower (475.2 against 477.5 mV) with the same devices. Nothing holds the 15
  unselected cells in that sweep: on the column with Metal1 straps they drift to their metastable point
  (0.43 V on both nodes) from a precharge supply of about 0.5 V onwards. The final layout needs no
  fallback and gives 477.5 mV.
- **The planted limiter fault no longer fitted.** xrbal at 18.0u by 5.00u is 5.68 um long and does not
  fit the NMOS row, nor does a fivefold or tenfold length. The slips that fit kept sense_margin positive
  at some corner: the width tenfold (205.7 mV at ss_cold and 493.6 mV at ff_hot, extracted), because the
  stronger limiter clamps lower and the accelerator still drains the added gate charge, the width a
  tenth (74.9 mV at sf_cold, 323.4 mV at ff_hot), the sense NMOS ten times wider (114.4 mV at ss_cold),
  the sense PMOS a tenth as wide and the keeper's long PMOS at a tenth of its length (338.6 and 388.9 mV
  at ff_hot on the schematic). A tenfold length gave 207.0 mV at ff_hot on the schematic. The fault is
  now the width's decimal point dropped (180u), whose hundredfold gate area leaves RBL above the trip
  point in both modes, -376.5 mV (ss_cold) to -293.2 mV (ff_hot) on the extracted column.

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
- **Write clock gate held high outside writes, not kept.** To keep the data latches shut in reads and
  idle cycles, WCLK was made CLK or not (latched CE and WE), so it stays high outside writes. A driver
  whose pull-down stack took the clock with WDE then drove the latch's contents onto the bitlines from
  WCLK's rise until WDE fell, one controller clock-to-output and a line buffer after the next rising edge
  (tb_wrdrv pulled WBLB to ground in the read after a write, at tt). The stack and the release pull-up
  were changed to take WWLD alone with WDE, which started the drive at WWLD's rise (a write took 0.44 ns
  from WWL's rise at 1.2 V against 0.16 ns). The data latch then opened late ahead of a write, since the
  latched CE and WE had to pass the write-enable NAND, the gate and the 63 fF WCLK line, and at ss_cold
  WCLK did not fall before the edge at all until the NAND's NMOS, the gate's series PMOS and the WCLK
  driver's NMOS were widened (then 0.30 ns ahead of CLK's rise at ss_cold). func passed at tt and
  ss_cold with all of this, but at sf_cold its low-energy half stopped with "timestep too small" at
  986.5 ns, at the end of the last read of the inverse pattern (signoff sim func at sf_cold), where no
  write is under way. The cause was not found in time, so the gate and the driver stay as they were, and
  the latch gating stands in signoff/pending.
- **Time step collapsed in write-margin samples.** The wm_driver bench stopped with "timestep too small"
  in up to three of 20 samples at ss_cold, sf_cold, fs_hot or ff_hot, always as the written cell
  flipped. In a stopped sample the simulator had taken 1 ns steps up to the flip's onset, and no step
  then converged. Setting every cell with .ic did not cure the stop, nor did a 1 Tohm shunt on every
  node, the cells' RBL tied low, the row decoder's own wordline stage in place of the kit buffer, or a
  wider data PMOS in the driver. With kit buffers driving the bitlines in place of wrdrv, and with wrdrv
  driving the written cell alone, 20 samples at ff_hot each ran through, so the stop needs the write
  driver and the column together, and which device makes it was not isolated. A 0.2 ns step limit, which
  func and the energy bench take for the stops in their writes, let ten samples each at ss_cold and
  fs_hot run through, at about 31 s of CPU a sample against 9 s. The bench keeps its .ic and takes the
  limit, and write_margin_driver runs three samples a corner. These runs used the driver of the gate
  that was not kept. The driver as kept gives 204.0 mV (ss_cold), 200.5 mV (sf_cold), 283.7 mV (tt),
  357.2 mV (ff_hot) and 361.4 mV (fs_hot), worst of three samples at 0.855 V (signoff sim wm_driver at
  each corner), with no stop.
- **Hold of D in low-energy mode given as 1 ns.** The timing tables gave every input a 1 ns hold in both
  modes, but func holds D for the rest of the cycle, so nothing tested it. A scratch whole-macro bench,
  not kept in the repository, co-simulated the controller, took CLK from sg13g2_buf_4 with 20 fF of wire
  and every input from sg13g2_buf_1, and wrote the checkerboard and its inverse to words 0, 5, 10 and 15
  with 2 ns of set-up, moving every input to its complement after the hold. Read back in low-energy mode
  at ss, 0.855 V, -40 C, holds of D of 1.00, 1.09, 1.21 and 1.27 ns at the pins gave 64, 56, 24 and 0
  of 64 bits written wrong, and a 2 ns hold none, while the reads returned what the cells held. Fast
  mode at ss, 1.08 V, -40 C and low-energy mode at tt, ff_hot, sf_cold and fs_hot wrote right with a
  1 ns hold. The cause is wrdrv's data latch, open while WCLK and WWLD are low. WCLK is CLK through its
  line buffer and rowdec's write clock gate and driver into all 16 write drivers, where the driver's NOR
  makes the latch enable, so at ss, 0.855 V, -40 C the enable falls about 1.64 ns after CLK's rise at
  the pin. A, CE and WE are latched on CLK itself. The circuit is unchanged. The timing tables now give
  D's hold in low-energy mode as lasting until the set-up time of the next access, which func applies,
  and a shorter figure needs a run that moves D at that time at all five corners. The figures above are
  from that one run, which was not repeated.

- **Read wordline fell before the output latch closed.** The first whole-macro func run at tt had no bit
  error but 64 order errors, one in every read: RWL fell 0.14 ns (1.2 V) to 0.28 ns (0.9 V) before QLF.
  The wordline path from the buffered CLK is two stages to RWL's fall, while QLF goes through the clock
  gate, its driver and the output latch's AOI, four stages. The same count also let RWL rise one stage
  before the precharge was off. The latches, timing lines and WWLD of rowdec now run on a copy of CLK
  four inverters late, while GCLK and WCLK stay on CLK, and the precharge in rdpath is released six
  stages after QLF falls. A shortened func at tt then showed QLF 100 ps ahead of RWL's fall and RWL
  44 ps ahead of the precharge at 1.2 V (212 and 112 ps at 0.9 V) with four release stages, which
  we widened to six. The hold of A, CE and WE grows with the delay, so it is 1 ns, and func moves the
  address 1 ns after each low-energy launch.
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
- **The precharge turned on ahead of the strobe's fall at ff corners.** The crossing runs (make
  crossings) gave tb_coltime one timing error in fast mode at ff_cold and at the crossing ff_wcs, and the
  same bench at the locked ff_hot gave it too (no row reads tb_coltime, so CI had not run it there): in
  the read whose QLE falls 0.2 ns ahead of GCLK, PG fell 0.22 to 0.26 ns before the STB line, so a
  read-0's SO could fall under a strobe that was still high. Two causes were found. The precharge
  gate's interlock took the STB line itself, and its 2.0 um PMOS overpowered the 0.30 um NMOS while the
  line was still near 0.9 V at 1.32 V. And with the window closed early, the six-stage delayed window
  released the precharge before the end-of-evaluation strobe had risen. The interlock now takes a copy of
  the line through an inverter with a low trip point (stbl), and the fall pulse that starts the strobe
  holds the precharge gate too, through two small stages that keep its load off the pulse (a first try
  without them lost the low-energy strobe at ss_cold, 0.855 V). tb_coltime then passed at the five
  locked corners and at ff_cold and ff_wcs, with the strobe down 0.29 to 0.68 ns before PG falls in fast
  mode and 0.58 to 1.52 ns in low-energy mode.
- **Too little precharge before a low-energy launch at ss_cold.** With that interlock, CI's func at
  ss_cold counted 15 order errors, all in low-energy mode. After each read-0 of column 0, RBL stood at
  0.67 V of 0.855 V at the next launch, because PG fell 0.72 ns before it, against 1.64 ns before the
  change. The low-trip pair and a fourth PMOS in the gate's stack had added 0.92 ns between the strobe's
  fall and PG's. A probe of one column on tb_coltime's low-energy half at ss_cold needs 1.05 ns from PG's
  fall to 98 % of the supply on RBL. The gate now takes the STB line again, with its PMOS next to pchb and
  its NMOS widened from 0.30 to 1.0 um, so the stack cannot pull pchb up while the line is high. The
  low-energy clock fall to PG's fall went from 3.06 to 2.35 ns in that probe. tb_coltime then passed at
  the five locked corners and at ff_cold and ff_wcs with the line at 0.6 to 7.0 mV when PG crosses half
  the supply, and a strobe-to-PG gap of 0.13 to 0.34 ns in fast mode and 0.26 to 0.81 ns in low-energy
  mode. func at ss_cold then gave no order error, with RBL at 99.1 % of the supply or more at every
  low-energy launch and PG falling 1.0 ns after RWL, and func at the other four corners passed too
  (signoff sim, all five with 0 bit errors and 0 Q glitches).
- **Time step collapsed in the energy bench.** After the interlock change the energy bench stopped at tt
  with "timestep too small" at 62.4 ns (node a1), in the writes that set up the words. It now takes the
  0.2 ns step limit of func. Its array pin is now integrated from each read's launch to the next launch,
  while the other pins keep the address-change windows. A read-0's precharge runs past the next address
  change, so with address-change windows part of it was counted in the next read (a read-1 after a read-0
  carried it). With the new window each read holds its own precharge, and the worst word went from
  1.052 pJ (read-0 after read-0) to 1.096 pJ (read-0 after read-1) on the same circuit. With the
  precharge gate of the note above it reads 1.136 pJ, read-0 after read-1 (signoff sim energy at tt,
  0.9 V). The STB line now carries the gate's wider NMOS, and the output latches' supply drew 0.126 pJ
  in that read against 0.100 pJ before.
- **Standby timed out in CI.** A CI run on a clean clone stopped standby at ff_hot after 30 minutes, still
  in the operating point's gmin stepping, while func's ten runs and other work shared the machine. The
  same deck in the same clone finished in 3.4 minutes alone (signoff sim standby at ff_hot, 1.085 uA),
  and in the next CI run it took 20 minutes beside func. The bench now has 60 minutes. Why the operating
  point slows so much more than the load would explain was not found.
- **Hand-over rows without a reason.** The first CI run with tb_handover stopped both hand-over rows with
  "the deck of bench tb_handover never uses {vdd}": the bench reads in low-energy mode alone, at each
  corner's vdd_le. Each row now says so in its reason, and the next CI run met both (99.946% at ff_hot).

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
- **One RBL capacitance hid two errors.** The model took RBL's capacitance from VDD to the trip point,
  VFT's with RBL at 0 V, and no coupling, and matched the column to 0.01%. RBL is now split by source,
  each part from a short run of the schematic block at the bench's corner, and RBL, VFT, SO and the
  detector output are coupled through a matrix of the extracted column, measured with the limiter on
  in two bands of RBL level: VDD to the trip point, and the trip point to where SO latches. The model
  solves the matrix for the four slopes, with the band of RBL's present level. At ss_cold, 0.855 V
  (``signoff sim signoff/tusvel.toml model``, schematic blocks and extracted column):

  .. list-table::
     :header-rows: 1

     * - RBL part, VDD to the trip point
       - fF
     * - Wiring (extracted RBL net)
       - 11.49
     * - 16 cells, RWL low
       - 4.55
     * - Limiter gate, 2.70/0.50 um
       - 16.10
     * - Sense stage gates, PMOS and NMOS
       - 3.04, 0.53
     * - Detector gates, PMOS and NMOS
       - 0.26, 0.27
     * - Drains of precharge, keeper and accelerator
       - 0.67, 0.16, 0.28
     * - Rest
       - -2.10
     * - RBL in the matrix, VDD to the trip point and below it
       - 35.23, 29.25

  The rest is negative because each part is measured with the others' nets held, so the wiring's
  coupling to VFT and SO is counted again in the devices. Below the trip point the limiter's gate
  falls to 8.7 fF. The coupling to RBL is 9.0 and 5.0 fF for VFT, 1.2 and 1.7 fF for SO in the two
  bands. The model reads 3.69 ns against the column's 3.74 ns (1.28%), 3.39 ns with the matrix's
  diagonal alone. A first run gave 16.8%, because each ramp source slid between two held levels
  instead of holding, so the limiter's DC current differed between the two ramps and VFT's coupling
  came out at 28 fF. The planted read-port fault still gives 23.25%.
- **Read energy with the crowbar current.** The read path's supply current is a DC table over RBL and
  SO with the detector output low, and over RBL and the detector output with SO at VDD, where the sense
  stage and keeper draw nothing. The model's read-0 energy is that supply charge over the read plus
  RBL's recharge through the matrix's RBL row: 25.67 fJ (recharge 18.62, SO 3.74, detector 1.17,
  crowbar and keeper 2.15) against the extracted column's 27.15 fJ, 5.46% (model_energy). The crowbar
  current during the precharge's own rise is not counted. The column deck integrates the column's
  supply from 2 to 20 ns. At 20 ns RBL is at 854.9 mV and SO at 0.0 mV, so the window holds the read and
  the whole precharge at ss_cold.
- **Failure statistics that held up to their error.** model_fail fitted a lognormal to the read port's
  current over 48 copies, and the read port's weakest copy sat at -4.1 fitted sigma, so the fit's tail
  set the figure. The port is now simulated on a 9 by 9 grid of its two devices' own threshold variables
  (delvto of xra and xrb, -2 to +14 kit sigmas, from the kit's mismatch library and the cell's sizes),
  and the normal variables are integrated. The port's other kit variables widen that spread by 1.05 in
  fast mode and 1.02 in low-energy mode. The copies' own log-current sigma (0.060 to 0.119) agrees with
  the kit's variables (0.059 and 0.104). The trip point less the clamp keeps its normal fit, with its
  sigma at the upper 95% bound (10.5 to 11.3 mV at ss_cold). The first run with a grid to 8 kit sigmas
  found no failing read-0 in either mode and stopped with "no read-0 fails on the grid", so the device
  grid now reaches 14 sigmas and the margin -20 sigmas, and each grid prints its floor.
- **Read-1 with the read path's own current.** The read-1 half counted only the 15 unselected cells. A
  read-1 deck now gives the selected cell (RWL high, holding 1), an unselected cell and the read path with
  the precharge off and DAL high, over RBL. At ff_hot the path draws 7.2 nA (fast) and 1.5 nA (low
  energy) from RBL at VDD, against 8.6 and 7.0 nA for the 15 cells, and the keeper's 150 nA just below
  VDD holds RBL, so model_failure_read1 sits at its grid floor of 3.7e-15 (model_read1, two samples).
- **The model is optimistic at its failing point.** One transistor run of the extracted column with the
  read port and the sense stage shifted to the most likely failing point (low-energy mode, -7.8 sigma of
  the margin or 88 mV, xra at +2 kit sigmas) put SO at 38.3% and 35.2% of the supply at the 12.5 ns
  deadline, where the model puts it at 50.7% and 50.2% (two samples at ss_cold). A DC run showed the
  pair of threshold shifts moves the trip point by 86.4 of the 88 mV meant, and a hand sweep of the shift
  on the same deck put the failing edge near 84 mV, which would raise the figure about 15 times.
  model_fail took the scalar capacitances of the old model, while the model bench already coupled its
  nodes through the extracted column's matrix, which slows the read by 0.3 ns at ss_cold. With the matrix
  in model_fail too, the figure rose to 7.0e-13 and 8.8e-13 (two samples at ss_cold), the failing point
  moved to 81 to 83 mV, and the transistor run there puts SO at 59.8% and 57.4% against the model's 50%,
  so the coupled model errs on the safe side. A sample costs about 12 CPU minutes against 10 before.
- **model_failure missed in one sample of three.** In the CI run of .ci/run on commit 4be3d7b the third
  sample of model_fail at ss_cold fitted the trip point less the clamp at 13.96 mV (its upper 95% bound
  over 48 copies), against 11.4 mV in the first two, and gave 1.69e-9 against the row's 1e-9, from the
  low-energy read-0 due 12.5 ns after RWL. The two others gave 7.0e-13 and 8.7e-13. The transistor run at
  that sample's most likely failing point (86.8 mV of shift) put SO at 56.5% of the supply where the
  model puts 50.6%. The row stands in signoff/pending as missed. More copies a sample would tighten the
  bound, and a sense stage with a smaller trip-point spread would move the figure itself, and neither has
  been tried yet.
- **Limiter width in the model.** ``make model`` sweeps the limiter's width at L 0.50 um in the model
  (``benches/model.py sweep``) from the model bench's coupled columns at ss_cold in each mode's supply and
  the first slow-cold sample of model_fail, so it simulates nothing of its own. The limiter's current table
  scales with the width, its gate's share of RBL and of the RBL-VFT coupling with the gate area, and its
  share of VFT with the width. The read-0 failure uses the spread fitted at the drawn size and the read
  port's device grid, with the read-0 due at the read-1 strobe less the latch's SO-to-Q time: 2.6 ns after
  RWL in fast mode and 12.5 ns in low-energy mode, as in model_fail. The energy is over a 5 ns RWL pulse
  in fast mode and 15 ns in low-energy mode. doc/model_sweep.png draws it beside the transistor points of
  the read-path sweep at L 0.50 um (scripts/sweep_figures.csv, taken from the table under "Read path
  against the plain column"). The figures below come from the sweep step of ``make model`` run by hand on
  commit 8b00678, with the copies of a model_fail run made before model_fail took the capacitance matrix
  (only the fit of the margin comes from those copies).

  .. list-table::
     :header-rows: 1

     * - Width (um)
       - LE delay (ns)
       - LE energy (fJ)
       - LE failure
       - Fast delay (ns)
       - Fast energy (fJ)
     * - 0.90
       - 4.60
       - 20.2
       - 1.3e-5
       - 1.05
       - 33.5
     * - 1.35
       - 3.98
       - 21.6
       - 3.4e-8
       - 1.01
       - 36.1
     * - 1.80
       - 3.77
       - 23.0
       - 3.9e-10
       - 1.02
       - 38.7
     * - 2.70 (drawn)
       - 3.69
       - 25.7
       - 7.3e-13
       - 1.08
       - 43.8
     * - 3.60
       - 3.79
       - 28.4
       - 1.1e-14
       - 1.16
       - 48.9
     * - 4.50
       - 3.96
       - 31.0
       - 6.2e-16
       - 1.25
       - 54.0
     * - 5.40
       - 4.15
       - 33.7
       - 6.4e-16
       - 1.34
       - 59.1

  The fast-mode read-0 stays under 5e-36 at every width. The drawn width is the model's fastest
  low-energy read, as the transistor sweep found between 2.4 and 3.0 um. Each 0.9 um of width costs
  about 2.7 fJ in low-energy mode, and below about 1.5 um the low-energy read-0 fails more often than 1e-9
  a column. At the drawn width the coupled column gives 7.3e-13, where model_fail on the uncoupled column
  of the same copies gave 1.1e-14, so model_fail now takes the same matrix. The sweep took 26 minutes of
  one core.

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
  give. The figures above read one cheap transition. Since the energy bench takes the worst of the four
  transitions of every bit over back-to-back words, the row reads 1.136 pJ (0 after 1, limiter
  2.70/0.50 um), and the same macro with plain columns reads its worst word for about 0.99 pJ, so the
  stretch row is out of reach of the limiter as built (read-path sweep below).
- **rbl_swing_stretch (55 %).** The attempts on record are the limiter sizing of the first cut (RBAL
  0.3/0.5 um clamped at the trip point and never read), and the four limiters above, of which the
  highest clamp still swings 72 %. A clamp near 0.4 V at tt rises to 0.5 to 0.6 V at ss_cold, above what
  a skewed inverter trips at there (design review, R4), so the row needs a sense reference that tracks
  the limiter's threshold.

Read path against the plain column
----------------------------------

The technique bench now places a plain 8T column beside the column and its bypassed copy, each on a
supply source of its own. The plain column (cells/plaincol.sp) has the same 16 cells, precharge, sense
stage and keeper, with the read ports' sources on VSS, no limiter, detector, accelerator or VFT, and the
drawn column's extracted bitline wiring as kit wire loads. The case is a read-0 of cell 3 with the other
15 cells at 1, in low-energy mode at 100 MHz and again at 5 MHz. Energy is the charge from a column's
own supply over the read and its precharge, two periods from the launch, times the supply. Delay is RWL
to SO at half the supply. These figures come from ``signoff sim signoff/tusvel.toml technique`` on the
extracted column (the plain column from its schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 0.9 V
     - ss_cold, 0.855 V
     - ff_hot, 0.945 V
   * - Read-0 energy, column, plain column (fJ)
     - 32.4, 27.3
     - 25.5, 25.1
     - 42.8, 30.5
   * - Saving against the plain column, 100 MHz
     - -19.0 %
     - -1.6 %
     - -40.4 %
   * - Saving against the plain column, 5 MHz
     - -29.3 %
     - -8.8 %
     - -42.7 %
   * - RWL to SO, column, plain column (ns)
     - 1.48, 0.88
     - 4.10, 1.92
     - 0.92, 0.53
   * - Overhead against the plain column
     - 68.1 %
     - 113.7 %
     - 72.4 %
   * - Saving and overhead against the bypassed column, 100 MHz
     - 13.4 %, 25.1 %
     - 21.5 %, 69.8 %
     - 3.7 %, 22.6 %
   * - Saving against the bypassed column, 5 MHz
     - 5.9 %
     - 16.0 %
     - -2.5 %

Three rows of our own hold the column against the plain one: technique_plain_saving (at least 10 % at tt),
technique_plain_saving_all (at least 0 at every corner) and technique_plain_overhead (at most 100 % at
ss_cold). All three are missed. technique_saving and technique_overhead keep the bypassed column, which
still carries the limiter's gate, the detector's gates and the accelerator's drain on RBL.

The read path was then swept against the plain column (``make sweep``, scripts/sweep.py, candidate points
in scripts/sweep_points.csv). Each point is a variant of rdpath, with the same sense stage in plainpath,
simulated on the column's schematic with the drawn column's extracted wiring (RBL 12.0 fF, VFT 10.1 fF,
WBL 7.7 fF, WBLB 9.9 fF) through a configuration of its own under build/sweep. The readpath bench gives
the energy at tt, 0.9 V (100 and 5 MHz) and the delay at ss_cold in both modes. The sense bench gives
the trip point less the clamp at ss_cold. model_fail (two samples, worst kept) gives the failure
probability at ss_cold, with the fast-mode read-0 due 2.1 ns after RWL (the replica strobe of the budget)
and the low-energy read-0 at the end of the 15 ns evaluation. On the present size the schematic with
drawn wiring reads 4.27 ns and 123 % against the extracted column's 4.10 ns and 114 %, and saves -18.5 %
against -19.0 %, so the sweep's overheads run about 9 points high.

We ran 32 points: 15 limiters with the present detector and sense stage, three wider or longer limiters,
the detector small (PMOS 0.15/0.50 um) or removed with the accelerator gated by SO, and a sense stage
whose NMOS is a stack of two (with the present PMOS or a 1.40/0.35 um one). No point passed both the
delay and the energy screen, so model_fail ran on the present size and the ends of the front.

   =========  ====================  ======================  ======  =====  ========  ========  ==========  =========  ========
   RBAL       Detector              Sense stage             Saving  5 MHz  LE delay  Overhead  Fast delay  Margin LE  Failure
   =========  ====================  ======================  ======  =====  ========  ========  ==========  =========  ========
   1.80/0.50  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    -18.5   -29.9  4.27      123       1.18        185        <1e-14
   0.30/0.13  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    -9.4    -75.7  no read   no read   no read     none       -
   0.60/0.13  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    3.8     -31.1  no read   no read   2.20        none       -
   0.90/0.13  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    6.7     -18.8  no read   no read   1.62        none       -
   1.20/0.13  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    7.1     -14.1  no read   no read   1.40        none       -
   1.80/0.13  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    5.4     -11.7  no read   no read   1.22        none       -
   0.30/0.25  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    6.8     -9.6   no read   no read   2.09        none       -
   0.60/0.25  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    6.3     -7.4   no read   no read   1.39        18         -
   0.90/0.25  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    4.0     -8.7   12.03     528       1.20        87         -
   1.20/0.25  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    1.3     -10.8  8.11      323       1.12        98         -
   1.80/0.25  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    -4.0    -15.8  5.58      192       1.06        131        -
   0.30/0.50  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    2.9     -11.5  no read   no read   2.06        19         -
   0.60/0.50  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    -0.2    -12.7  7.96      316       1.42        116        -
   0.90/0.50  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    -4.7    -16.7  5.70      197       1.26        150        -
   1.20/0.50  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    -9.3    -21.1  4.88      155       1.20        167        -
   2.40/0.50  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    -27.6   -39.0  4.09      114       1.21        197        -
   3.00/0.50  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    -36.7   -48.1  4.07      113       1.25        187        -
   1.80/0.70  0.30/1.00, 0.15/0.13  2.00/0.35, 0.30/0.13    -28.4   -40.1  4.49      135       1.32        194        -
   1.80/0.50  0.15/0.50, 0.15/0.13  2.00/0.35, 0.30/0.13    -13.7   -24.2  4.16      117       1.16        183        -
   2.40/0.50  0.15/0.50, 0.15/0.13  2.00/0.35, 0.30/0.13    -22.7   -33.1  4.00      109       1.19        188        <1e-14
   1.80/0.50  none                  2.00/0.35, 0.30/0.13    -10.3   -20.3  4.22      121       1.16        186        <1e-14
   2.40/0.50  none                  2.00/0.35, 0.30/0.13    -19.3   -29.3  4.05      112       1.19        190        -
   1.80/0.25  none                  2.00/0.35, 0.30/0.13    3.9     -6.0   5.53      189       1.04        143        -
   1.20/0.25  none                  2.00/0.35, 0.30/0.13    9.3     -0.8   8.11      324       1.09        109        0.07
   1.80/0.50  0.30/1.00, 0.15/0.13  2.00/0.35, 0.15/0.13x2  -18.4   -29.9  4.26      123       1.18        188        -
   2.40/0.50  0.30/1.00, 0.15/0.13  2.00/0.35, 0.15/0.13x2  -27.5   -39.2  4.08      114       1.20        192        -
   1.80/0.50  0.30/1.00, 0.15/0.13  1.40/0.35, 0.15/0.13x2  -22.4   -33.8  4.36      132       1.19        200        -
   1.80/0.50  none                  2.00/0.35, 0.15/0.13x2  -10.2   -20.2  4.22      121       1.16        194        -
   2.40/0.50  none                  2.00/0.35, 0.15/0.13x2  -19.3   -29.3  4.04      112       1.19        215        -
   3.00/0.50  0.15/0.50, 0.15/0.13  2.00/0.35, 0.30/0.13    -31.7   -42.2  3.99      108       1.23        208        <1e-14
   2.40/0.50  0.15/0.50, 0.15/0.13  2.00/0.35, 0.15/0.13x2  -22.6   -33.3  3.99      109       1.18        195        <1e-14
   0.90/0.25  none                  2.00/0.35, 0.30/0.13    12.0    1.7    12.25     540       1.17        89         0.34
   =========  ====================  ======================  ======  =====  ========  ========  ==========  =========  ========

Saving and overhead are against the plain column, at tt and 0.9 V and at ss_cold and 0.855 V. Delays are
in ns at ss_cold. "no read" is a read-0 whose SO did not rise within the 15 ns evaluation, and "none" a
clamp that never reaches the trip point. The failure is the worse mode, and under 1e-14 is the floor of
the model's grid.

- No point meets the delay row. The overhead falls with the limiter's width and levels off at 108 % to
  114 % from 2.4 um on (L 0.50 um). A longer limiter (0.70 um) or a shorter one (0.25 um) is slower.
- Only RBAL 0.90/0.25 um without the detector meets the energy row (12.0 %), at 540 % overhead, 12.3 ns
  and a failure probability of 0.34 in low-energy mode. Of the points run through model_fail,
  the best under 1e-9 saves -10.3 % (1.80/0.50 um without the detector).
- Removing the detector saves about 8 points of energy at no cost in delay (121 % against 123 %). The
  small detector saves about 5 points and takes 6 points off the overhead.
- The stacked sense NMOS raises the stage's trip point by about 20 mV in a DC run of the stage alone, and
  the column's fast-mode margin by 17 to 18 mV, but changes neither energy nor delay, since the plain
  column gets the same stage. With the smaller PMOS both columns draw less, and the saving falls.
- The stage budgets (0.9 ns fast, 3.0 ns low energy) are met by no point. The best figures are 1.04 ns
  (1.80/0.25 um, no detector) and 3.99 ns.

The choice takes the failure, then the stage budgets, then the delay row, then the energy row, each first
by whether it is met and then by how far it is missed. It ranks RBAL 2.40/0.50 um with the small detector
and the stacked sense NMOS first and the same point with the present sense stage second, 14 ps apart. The
first lost one of its 30 sense_margin_mc samples (below), so we recommend the second: RBAL 2.40/0.50 um,
detector PMOS 0.15/0.50 um and NMOS 0.15/0.13 um, the present sense stage. Against the present size it
takes the overhead from 123 % to 109 % and the delay from 4.27 to 4.00 ns, and costs 1.2 fJ (saving
-22.7 % against -18.5 %). Its sense_margin is 188.1 mV at ss_cold (worst of the five corners), its
sense_margin_mc 174.1 mV (worst of 30 at ss_cold) and its read1_hold 430.2 mV at ff_hot. Its failure
probability is under 1e-14 in both modes. technique_plain_saving, technique_plain_saving_all and
technique_plain_overhead stay pending, with the limiter pass, the detector pass and the sense-stage pass
above as their three attempts.

The recommended size was then drawn and extracted (RBAL 2.40/0.50 um, detector PMOS 0.15/0.50 um). On the
extracted column its overhead at ss_cold, 0.855 V was 100.3 %, just over the row, so we ran the limiter's
width on the extracted column with the small detector (technique bench at ss_cold, ``signoff sim`` on
scratch copies, each column redrawn and extracted):

.. list-table::
   :header-rows: 1

   * - RBAL (um)
     - Overhead against the plain column, ss_cold
     - Saving against the plain column, ss_cold
   * - 2.40/0.50
     - 100.3 %
     - -6.6 %
   * - 2.55/0.50
     - 99.7 %
     - -8.6 %
   * - 2.70/0.50
     - 99.6 %
     - -10.5 %
   * - 3.00/0.50
     - 100.1 %
     - -14.3 %

The delay is flat within 0.7 % over these widths, so the extracted point is at its least. We drew
2.70/0.50 um, which meets technique_plain_overhead (99.6 %) and is added to the sweep's table as the
drawn point (the schematic gives 108 % and -27.2 %). It costs read energy: the worst word rose from
1.079 pJ with the first limiter to 1.140 pJ (energy bench, tt, 0.9 V; 1.136 pJ after the later change to
the precharge gate and the energy windows), under the 1.2 pJ limit. On the
drawn column technique_plain_saving is -27.7 % at tt and -47.9 % at ff_hot, so both saving rows stay
pending. Its sense_margin is 200.6 mV at ss_cold (signoff/rdcol.toml), sense_margin_mc 173.2 mV (worst of
30 at ss_cold), read1_hold 430.5 mV at ff_hot, model_failure 9.95e-15 (the floor, two samples at
ss_cold) and model_agreement 0.01 %. technique_saving against the bypassed column fell to 10.9 % at tt,
because the bypassed column carries the wider limiter's gate as well. The sweep's wiring (RBL 12.0 fF)
is the one extracted when it ran. The column drawn now carries 11.4 fF, which the plain column takes too.

- **model_fail without a detector.** The tables deck forces each copy's detector output and sweeps the
  accelerator's gate through it, so on a read path whose accelerator is gated by SO it would have swept a
  node that does not exist and left the accelerator fully on. ``benches/model.py fail --accel-gate so``
  sweeps SO instead, takes the keeper's share off by repeating each sweep with the accelerator disabled,
  and lets the model's detector node follow SO through SO's own table and capacitance. The detector node
  then ignores the sense stage's mismatch shift. On 1.80/0.50 um without the detector the model gave
  4.07 to 4.11 ns against 4.22 ns from the readpath bench.
- **The sense bench needs a detector.** It saves and measures ``xcol.xread.det``, so on a read path
  without one it stops with "no such vector". The sweep takes the trip points and clamps from its
  details.log, but read1_margin_mv is lost. If the detector is removed, the bench must change with it.
- **A sense_margin_mc sample lost at the chosen point.** Sample 25 of the stacked sense stage at
  ss_cold stopped in the trip-point sweep at vpgs = 0.28 V ("timestep too small" on the precharge
  buffer's internal node, after gmin and source stepping failed), so its fast-mode trip point was not
  found. Its low-energy margin was 202 mV, and the other 29 samples gave 178.6 mV at worst.
