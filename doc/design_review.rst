Design review findings
======================

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete
cases through the plan by hand and reported the faults below, each with its failing case. A second
reading of the plan added cases S1 and S2. The first working macro and the plan for its corners, layout
and model were then reviewed, with short runs of the sense bench and of a bench comparing the column with
itself with the limiter bypassed, which gave cases R1 to R9. The built macro was then compared with a
plain 8T column and read back-to-back with mixed words, and its plan's new sections were worked through by
hand, which gave cases R10 to R21. This table keeps, for each finding, what we
changed and the test or run that covers it. Figures quoted in the last column come from the schematic at the typical
corner unless the column says otherwise, and name the bench that printed them.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR1
     - serious
     - A write to a word followed by a read of the same word at 100 MHz, with WE falling just ahead of the
       read's rising edge, is taken as a second write if the controller decides the launch.
     - A, CE and WE are latched in rowdec while CLK is low and RWLH is low, and every launch is made
       locally from the buffered CLK and the latched levels. The controller only sets levels for the
       following edges.
     - func: inputs change 1 ns (fast) and 2 ns (low energy) ahead of the rise, and each pattern's first
       read follows the write of the same word.
   * - DR2
     - serious
     - In a low-energy read the address moves after the launch, the input latches reopen in the first low
       half and a second row joins or replaces the first.
     - The input latches stay closed while RWLH (BUSY) is high, and RWLH holds the row through the low half.
       CLK itself closes the latches, so the hold time stays short at 0.855 V, slow and cold, and they
       reopen only after the delayed clock that ends the row has fallen.
     - func moves A to another word 1 ns after every low-energy launch, and prints wl_overlap_ns, the
       time for which two or more of the 32 wordlines are above half the supply.
   * - DR3
     - serious
     - Back-to-back writes of word k and k+1 with inverse data: the data latch reopens at the falling edge
       while WWL of word k is still high, so word k takes the new data.
     - A dummy write wordline (WWLD) at the far end of the rows. The write drivers release and the data
       latch reopens only after WWLD has fallen.
     - func writes the checkerboard in consecutive cycles, and on every write checks on column 0 that WWLD
       falls after the selected WWL and that the bitline is released after WWLD (order_errors).
   * - DR4
     - serious
     - At ff, 85 C and a slow clock, leakage of the 15 unselected cells holding the discharging value
       droops RBL through the trip point during a read-1, and the DA completes a false read-0.
     - A lowest clock of 5 MHz in both modes, and a weak keeper gated by SO where the droop needs it.
     - sense bench, read-1 at 5 MHz with the other 15 cells at the discharging value (read1_margin_mv),
       held by the row read1_hold at ff_hot. make walk runs walking-one and walking-zero.
   * - DR5
     - serious
     - An ungated clock into every latch and driver, a lower clamp and bench loads on the macro supply
       push the read energy to 1.1 to 1.5 pJ.
     - The clock is gated by the latched CE, the data latches are clocked only in writes, and the macro's
       supplies have sources of their own. RBAL is sized for the highest clamp that keeps the sense margin.
     - energy bench on the split supply, with the charge of each supply pin (array, rows, write, output,
       lines) printed against the budget.
   * - DR6
     - serious
     - Standby at 1.32 V, ff, 85 C with a running clock and wide periphery devices reaches 2 to 3.1 uA.
     - Minimum-width devices in the array and off-state periphery devices, CLK held low and gated by CE.
     - standby bench, all-zero and all-one contents, with the array's and the periphery's shares printed.
   * - DR7
     - minor
     - QLE, DAE and the precharge change on one controller event, so the latch closes before the
       precharge restores SO only by buffer skew.
     - The output latch closes on the local CLK edge (QLF), and each column's precharge waits for QLF low.
     - func checks on column 0, in every read, that the latch enable QLF falls before the read wordline and the
       precharge gate turns the precharge on only after it (order_errors).
   * - DR8
     - minor
     - The precharge ended through the controller after RWL rose on the direct path, so 16 read stacks
       fight the precharge.
     - The precharge turns off straight from the gated CLK inside rdpath, in fewer stages than the path to RWL.
     - energy bench.
   * - DR9
     - minor
     - func compared Q at the next clock edge, which in low-energy mode comes before the evaluation ends.
     - Q is compared at the rising edge that launches the next access.
     - func.
   * - DR10
     - minor
     - func with flip-flop loads takes 15 to 40 minutes a corner against a 30-minute run limit.
     - Q loads are kit buffer inputs, func has a 60-minute limit, and only measured nodes are saved.
     - func's run time at tt, recorded in the README.
   * - DR11
     - minor
     - Nothing times the controller at 0.855 V.
     - The flow times the controller at a 5 ns period.
     - flow_period and the slack rows (flow bench); the datasheet calls the 0.855 V figure a derived one.
   * - DR12
     - minor
     - A 10% precharge residue and the read-1 droop together use up the read-1 headroom.
     - RBL is back within 2% of VDD before the next evaluation.
     - func checks RBL of column 0 at every read launch (order_errors), and the sense bench's read-1 run
       starts from the real precharge.
   * - DR13
     - minor
     - RST_N released after a falling edge leaves no edge to set the first access's enables.
     - RST_N is released with CE low at least one cycle before the first access.
     - func releases RST_N 3 ns ahead of a rising edge and starts in the first cycle the rule allows.
   * - DR14
     - minor
     - The fast-mode RWL-to-SO budget needs an RBAL of W/L at least about 0.5.
     - RBAL is sized for the fast-mode read delay as well as for the clamp.
     - access_fast.
   * - S1
     - serious
     - A low-energy read ended by RWLH through the controller, not by CLK: RWL stays high into the next
       low half while the precharge is on.
     - RWLE stays high in both cycles of a low-energy read. RWLH rises in the first high half and falls in
       the second, so CLK's second fall ends RWL and closes the output latch.
     - func checks on column 0 that QLF falls before RWL and that RBL is precharged at every launch.
   * - S2
     - serious
     - The clamp near RBAL's threshold keeps falling with the logarithm of time, so a margin taken at a
       slow clock hides a small one at 100 MHz, and no row samples it under mismatch.
     - The sense bench takes the clamp at the end of a 100 MHz evaluation in both modes. The project row
       sense_margin_mc holds it over a fixed-seed mismatch run at ss_cold.
     - sense bench; rows sense_margin and sense_margin_mc.
   * - R1
     - serious
     - func at fs_hot stopped with "timestep too small" at 822 ns, in the first low-energy writes, and
       make walk stopped the same way at tt at 872 ns.
     - Not reproduced on the present circuit: the one-process runs that stopped, the low-energy halves
       alone, and a half shifted to the old stop's absolute time all ran to the end with tolerances
       unchanged. The circuit change that removed it was not isolated (design notes).
     - func's four rows at all five corners; make walk at tt in both modes (doc/walk.log).
   * - R2
     - serious
     - Against itself with VFT tied to VSS and the DA off, the column drew between 7% more and 3% less
       read-0 energy over the corners, and took 66% to 153% longer from RWL to SO.
     - One timing driver (coltime) for the 16 columns, the DA turned on by an early detector, and the
       limiter resized from the ss_cold margin (1.8/0.5 um).
     - technique bench with the rows technique_saving (at least 10% at tt) and technique_overhead (at
       most 100% at ss_cold); the crossing runs print its saving at seven more corners.
   * - R3
     - serious
     - The precharge release chain, precharge gate and DA enable in every rdpath toggled in all 16
       columns on every read, about half of the array pin's energy.
     - coltime drives the precharge gates and DA enables of all 16 columns, released by the far column's
       latch enable.
     - energy bench, split by supply pin.
   * - R4
     - serious
     - The clamp rises to 0.5 to 0.6 V at ss_cold, where a skewed inverter trips at 0.47 to 0.53 V, so the
       55% swing stretch row is out of reach of a plain inverter.
     - The limiter is sized from the ss_cold margin. The swing row is printed as unmet until a sense
       reference that tracks the limiter is designed and reviewed.
     - sense_margin and sense_margin_mc at ss_cold; swing, printed.
   * - R5
     - serious
     - At ss_cold and 0.855 V the DA, gated by SO, conducted only after SO's edge and saved 0.12 ns of
       5.88.
     - The DA is gated by a small early copy of the sense stage (det). The sense PMOS is 0.35 um long, so
       SO rises briskly once RBL passes the trip point.
     - technique_overhead at ss_cold; design notes give the DA's share.
   * - R6
     - serious
     - Once rdcol is extracted its nets are flat, and .ic and probe paths through the analog top name
       nodes that no longer exist.
     - The whole-macro decks place the macro's contents at their top level (scripts/gen_tusvel.py gives
       the body), so every path starts at a column of the deck. func and walk, a command bench, map the
       cell paths to the flat names themselves when the netlist is extracted.
     - signoff sim func at tt on the extracted column, then the whole run.
   * - R7
     - serious
     - The model's delay stopped at the trip point and took the read-port current with VFT at ground.
     - The model integrates RBL, VFT, SO and the detector output as four charged nodes, so SO's rise is its
       second stage and the read port's current is taken with VFT loaded by the limiter.
     - model_agreement at ss_cold, 0.855 V; the planted fault read_port_long.patch.
   * - R8
     - serious
     - A row with no samples gets no mismatch models, so the model's failure probability would be a step.
     - A second command bench, model_fail, holds 48 read ports, limiters and sense stages in every run,
       with a row of our own (model_failure) that has three samples at ss_cold. Its first runs found the
       sense stage's trip-point spread too wide, and the sense stage was doubled in width.
     - model_failure; make model for the curves at ss_cold and tt.
   * - R9
     - minor
     - The plan timed the controller at two periods and misstated RWLE in a low-energy read.
     - The flow runs at 5 ns, and the README's timing table follows the controller (RWLE stays high).
     - flow_period and the slack rows (flow bench); ctrl_bench against a cycle model written from the
       timing table.
   * - R10
     - serious
     - Against a plain 8T column (same cells, precharge, sense stage and keeper, read ports on VSS, the
       drawn RBL wiring) a low-energy read-0 at 100 MHz took 19% more energy at tt and 0.9 V, 2% to 40%
       more at the other corners, and 68% to 114% more RWL-to-SO delay. The technique rows compared with
       the same column bypassed, which keeps the limiter's and detector's gates on RBL.
     - The plain column (cells/plaincol.sp) is the reference of three new rows of our own. The read path
       was swept against it (make sweep) and the limiter set to the least delay at ss_cold (2.70/0.50 um,
       detector PMOS 0.15/0.50 um). The bypassed rows keep their reference and say so.
     - technique bench at every corner: technique_plain_overhead met at ss_cold, technique_plain_saving
       and technique_plain_saving_all missed and pending with the sweep as their attempts. energy_plain
       prints the plain macro's worst word beside the energy bench's.
   * - R11
     - serious
     - A read-0 after a read-0 made every Q rise and fall again, and the energy bench measured the cheap
       transition from the launch, so the worst word sat within 2% of the 1.2 pJ limit.
     - Q changes at most once a read: outlat takes a read-0 while OPN is open and a read-1 only at the
       strobe. The energy bench reads back-to-back words at 100 MHz over the four transitions of every
       bit, each from its address change to the next (the array pin from launch to launch), and reports
       the worst.
     - read_energy on the worst transition; q_glitches (own row) at every corner from func's Q waveforms.
   * - R12
     - serious
     - At the second rising edge of a low-energy read RWLH may fall before the delayed clock rises, so RWL
       dips and PG pulses with the latch open. Nothing measures RWL or PG in that half cycle.
     - tb_handover takes RWLH from the kit flip-flop that the controller's registers map to, clocked
       straight from CLK, and from a slow controller. RWLH's line falls after the delayed clock has risen
       at all five corners (77 ps at ff_hot to 211 ps at ss_cold), so its fall is not stretched. coltime's
       low-energy strobe needs GCLK high within three stages, so RWLH falling first cannot fire it.
     - handover_rwl and handover_pg at every corner (held RWL and PG at least 99.9% of the supply in
       signoff sim); a scratch copy with RWLH 0.5 ns ahead of the edge takes RWL to ground.
   * - R13
     - serious
     - The model's failure figure moves 5000 times within the statistical error of its 48 copies, its
       capacitances come from the wrong bias, its read-1 leaves out the read path's own current, its
       energy is 20% low, and its tests pass with the sense stage's mismatch shift halved.
     - RBL's capacitance is split into wiring, cells and each read-path device, and RBL, VFT, SO and the
       detector are coupled through a matrix measured with the limiter on in two bands of RBL. The energy
       counts the read path's supply current with its crowbar. The read port is simulated on a grid of
       its two devices' own threshold variables instead of fitted, the margin's sigma is taken at its
       upper 95% bound, the read-1 counts the selected cell, the 15 others and the read path, each grid
       prints its floor, and one transistor run checks the most likely failing point. ``make model``
       sweeps the limiter's width in the model.
     - model_agreement 1.28% and model_energy 5.46% at ss_cold, 0.855 V; model_failure 7.0e-13 and
       8.7e-13 in two samples at ss_cold on the coupled column, and 1.69e-9 in the third sample of the CI
       run of commit 4be3d7b, missed and pending and model_failure_read1 at its 3.7e-15 floor (two
       samples at ff_hot), signoff sim. The transistor check puts SO at 57% to 60% of the supply where
       the model puts it at 50%, so the figure is an upper estimate (datasheet). tests/test_model.py
       pins each term, and tests/test_model_faults.py applies a halved and a dropped shift to a copy,
       where two of the model's tests fail.
   * - R14
     - moderate
     - benches/func.py has no tests, the sense margin cannot see a read-0 whose SO is still low at the end
       of the evaluation, wm does not drive through the write driver, and the data latches follow D in
       reads.
     - The sense bench prints the read-0's slack against the end of the evaluation in both modes, and a
       read whose SO never rises gives -1 ns. func.py's Q-transition count and its reader have tests (a
       missing figure, a measure error, a garbled line and a failed run fail, 512 bits a mode sum to
       1024). wm_driver writes a cell through wrdrv's own latch and series stack with its WDE timing. The
       data latches still follow D in reads (R21).
     - sense_slack at every corner and sense_slack_mc over 30 samples at ss_cold; tests/test_func.py;
       write_margin_driver at every corner, worst 200.5 mV at sf_cold (signoff sim, three samples a
       corner).
   * - R15
     - serious
     - rdpath was 9.14 um wide, so the column was 10.01 um. RBL and VFT passed single cuts, one poly
       contact fed the five gates on RBL, and the limiter and sense NMOS were called matched at 23 times
       the gate area.
     - rdpath is drawn in rows under the 6.40 um bitcell, the column is 7.28 um wide, every Via1 on RBL
       and VFT has two cuts, and the RBL poly bus has a contact at each end. The supply straps moved to
       Metal4 and RBL's wiring fell to 11.4 fF. The matching rests on sense_margin_mc and model_fail.
     - signoff/rdcol.toml: drc, lvs, pex, sense_margin at five corners and both planted faults.
   * - R16
     - serious
     - A read-1 taken at the end of a fast evaluation reaches Q at about 5.7 ns at ss_cold, past the 5 ns
       row.
     - The fast-mode strobe comes from a replica column (two read ports in series) started by a replica
       wordline, 2.71 ns after RWL at ss_cold against the model's 1.58 ns for the slowest read-0 at 1e-9.
       The low-energy strobe is GCLK's fall while RWLH is low.
     - access_fast and access_le on both data values; tb_replica at tt, ss_cold and ff_hot; q_glitches.
   * - R17
     - moderate
     - With the new latch a read-0 whose SO rises after the strobe makes a wrong Q, while the model judged
       a read-0 at the end of the RWL pulse.
     - model_fail takes a read-0 as due at its mode's read-1 strobe less the latch's SO-to-Q time: 2.6 ns
       after RWL in fast mode (the replica) and 12.5 ns in low-energy mode (15 ns less CLK to RWL and SO
       to Q at ss_cold).
     - model_failure at ss_cold; the deadlines' runs are named beside the bench in signoff/tusvel.toml.
   * - R18
     - serious
     - No recorded size met the plain-column rows, and re-measuring the met technique rows against the
       plain column would have failed CI at once.
     - New rows of our own against the plain column, pending while missed. The sweep chose in its order:
       failure and access, then delay, then energy.
     - The sweep's table in the design notes; technique_plain_overhead met at 99.6% on the extracted
       column, the two saving rows pending.
   * - R19
     - serious
     - With smaller devices the spread of the trip point less the clamp grows, so a fixed 60 mV margin is
       only 3 to 4 sigma.
     - The sweep ran model_fail on its candidates, and the chosen size is under 1e-9 in both modes.
     - model_failure on the chosen size; sense_margin_mc.
   * - R20
     - moderate
     - At 5 MHz the clamp decays about 0.1 V further, so a 10% saving at 100 MHz is about even at 5 MHz.
     - The targets stay at 100 MHz, and the technique bench and the datasheet also give 5 MHz.
     - technique bench, *_5mhz_pct figures, printed.
   * - R21
     - minor
     - A data latch qualified by the latched WE alone stays open in idle cycles with WE high, and a
       hand-over bench on PG's highest level cannot fail.
     - The hand-over bench takes PG's lowest level. A write clock gate that holds WCLK high unless the
       latched CE and WE are both high was built and passed func at tt and ss_cold, but func stopped with
       "timestep too small" at sf_cold, so it was not kept (design notes, Periphery).
     - handover_pg; write_latch_gating listed in signoff/pending as not built.

Status of the covering runs
---------------------------

Figures below come from the run of .ci/run on a clean clone of commit 5e71f29, with the extracted read
column in all 16 places of the whole-macro benches, unless a line names another run. Both configurations
ended SIGNOFF PASS.

- DR1, DR2, DR3, DR7, DR9, DR12, DR13 and S1 are covered by func, which gave 0 bit errors in 1024 bits,
  0 order errors and 0 ns of wordline overlap at all five corners. DR2's case first failed at ss_cold,
  where the moved address passed the input latches; CLK itself now closes them (design notes).
- DR4: read1_margin_mv is 430.1 mV at ff_hot (sense bench). make walk gives 0 errors in 1024 bits at tt
  in both modes (signoff sim walk on commit 11477a3, extracted column).
- DR5 and R3: read energy 0.948 pJ at tt, 0.9 V, against the plan's 0.83 pJ budget and the 1.2 pJ limit.
  The array pin takes 0.507 pJ (0.607 pJ before the column timing moved into coltime, 0.458 pJ before
  the sense stage was widened) and the line drivers, with coltime, 0.188 pJ.
- DR6: 1.013 uA at ff_hot, array 0.430 uA and periphery 0.583 uA.
- DR14: access_fast 2.99 ns at ss_cold.
- S2 and R4: sense_margin 180.3 mV at ss_cold with nominal devices (176.0 mV in signoff/rdcol.toml),
  and sense_margin_mc 156.2 mV, the worst of 30 samples at ss_cold. The swing stretch row is 77.6%,
  printed as missed.
- R1: func at all five corners as above. R2 and R5: technique_saving 13.4% at tt and technique_overhead
  69.8% at ss_cold; the saving lies between 3.7% and 21.5% at the seven crossing corners (Crossing runs).
  R6: func, access, energy, standby and swing ran on the extracted column.
- R7: model_agreement 2.81% at ss_cold, 0.855 V (model 3.98 ns, column 4.10 ns), and the planted fault
  read_port_long.patch gives 22.95%, caught.
- R8: model_failure 6.9e-12 at most over three samples at ss_cold, after the sense stage was doubled in
  width; before, two samples gave 8e-7 (design notes).
- DR8: the energy bench ran, and S1's order check covers the precharge against RWL. DR10: the whole CI
  run took 32.1 minutes. DR11 and R9: the flow met a 5 ns period with 0.379 ns of setup slack at the slow
  library and 0.192 ns of hold slack at the fast one, with no routing violation; ctrl_bench found 0
  mismatches in 510 accesses and its planted fault dae_early.patch 488.
