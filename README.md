# Tusvel

Tusvel is a 256-bit (16 words of 16 bits) single-port SRAM hard macro on IHP SG13G2 for a battery-powered
microcontroller. Every bit is an 8T cell with a decoupled single-ended read port, and every read bitline
(RBL) carries a one-NMOS read bitline amplitude limiter (RBAL) and a two-NMOS discharge accelerator (DA),
so a read-0 stops swinging at the clamp near RBAL's threshold instead of at ground. Its main figure is the
energy of a 16-bit read in low-energy mode. Fast mode runs from 1.08 to 1.32 V and low-energy mode from
0.855 to 0.945 V, both from -40 to 85 C, with no trim. The circuit is written in SPICE with sg13_lv MOS
only, and a SystemVerilog timing controller is co-simulated with it in ngspice.

The read column (16 cells and their read path) is drawn by one KLayout script, extracted with Magic and
simulated in all 16 places of every whole-macro bench. The other blocks are simulated from their
schematics. A Python model of the read column (model/column.py) gives its delay, energy and failure
probability from block simulations made at the same corner, and the controller goes through the kit's
stock OpenROAD flow. doc/datasheet.rst is the macro's datasheet. Each figure below says which source it
comes from.

## Block diagram

```
  CLK RST_N MODE CE WE        A[3:0] CE WE CLK                D[15:0]
          |                          |                              |
   +--------------+ RWLE RWLH  +-------------------+  WWLD   +-------------+
   | tusvel_ctrl  |----------->| rowdec            |-------->| wrdrv x16   |
   | RTL, d_cosim |   WWLE     | input latches,    |  WCLK   | data latch, |
   | kit buffers  |            | predecode, drivers|-------->| WBL drive   |
   +--------------+            | clock gates       |         +-------------+
     | PCHE DAE QLE WDE        +-------------------+               |
     v  (linebuf x6)             RWL[15:0] WWL[15:0] GCLK RRWL     WBL  WBLB
   +-------------+  PG DAL                           |     |           |
   | coltime     |-------------------------------------------------+   |
   | window,     |       +-------------------------+ |     |       |   |
   | OPN_N, STB, |<------| replica: two read ports | |     |       |   |
   | PG, DAL     |  RSO  | in series, rdpath       |<------+       |   |
   +-------------+       +-------------------------+ |             v   v
     | OPN_N STB   +----------------------------------------------------------+
     |             | 16 x rdcol (drawn): 16 bitcells on RBL, VFT, WBL, WBLB,  |
     |             | one rdpath: precharge PMOS, RBAL (gate RBL, drain VFT),  |
     |             | early detector, DA, skewed sense inverter, weak keeper   |
     |             +----------------------------------------------------------+
     |               | SO[15:0]
     v               v
   +----------------------------------------+
   | outlat x16: read-0 while OPN is open,  |----> Q[15:0]
   | read-1 while STB is high               |
   +----------------------------------------+
```

## Results

The figures below come from `signoff sim` runs of each bench on the extracted column with the limiter at
2.70/0.50 um and the output latch that changes Q at most once a read, and the run of .ci/run named at
the end of this section judged every row again. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C),
ff_hot (1.32 V, 85 C), sf_cold and fs_hot, with the low-energy supply at 0.9, 0.855 and 0.945 V.
"Extracted" means the drawn column in all 16 places with the other blocks from their schematics,
"schematic" a block bench on schematics only, "model" the read column's model, "RTL" the controller in
Icarus and "flow" the controller through OpenROAD.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| function_tt, function: bit errors, both patterns, both modes | 0 | 0 of 1024 | every corner | extracted |
| function_bits: bits compared | at least 1024 | 1024 | every corner | extracted |
| access_fast: CLK to last Q, fast mode, worst of read-0 and read-1 | at most 5 ns | 3.91 ns (read-1; read-0 3.05 ns) | ss_cold | extracted |
| access_le: CLK to last Q, low-energy mode, 100 MHz | at most 30 ns | 17.40 ns (read-1; read-0 8.61 ns) | ss_cold, 0.855 V | extracted |
| read_energy: 16-bit low-energy read, worst of the four transitions | at most 1.2 pJ | 1.136 pJ (0 after 1) | tt, 0.9 V | extracted |
| read_energy_stretch | at most 0.8 pJ | 1.136 pJ, missed (stretch) | tt, 0.9 V | extracted |
| read_energy_plain (own row): the same macro with plain 8T columns | at most 1.2 pJ | 0.988 pJ (0 after 1) | tt, 0.9 V | schematic columns |
| standby_leakage | at most 2 uA | 1.086 uA (array 0.475, periphery 0.611) | ff_hot, timing controller excluded | extracted |
| hold_margin, worst of 100 mismatch samples | at least 120 mV | 281.2 mV | worst at ff_hot, 0.855 V | schematic (bitcell) |
| write_margin, worst of 100 mismatch samples | at least 100 mV | 186.7 mV | worst at ss_cold, 0.855 V | schematic (bitcell) |
| write_margin_driver (own row): the cell written through wrdrv's latch and series stack, worst of 3 samples | at least 100 mV | 200.5 mV | worst at sf_cold, 0.855 V | schematic (wrdrv and 16 cells) |
| sense_margin: trip point above the clamp, both modes | at least 0 | 188.2 mV (200.6 mV in signoff/rdcol.toml) | worst at ss_cold | extracted |
| rbl_swing_stretch, mean of 30 samples | at most 55% | 80.0%, missed (stretch) | tt, 0.9 V | extracted |
| model_agreement: RWL-to-SO delay, model against column | at most 15% | 1.28% (model 3.69 ns, column 3.74 ns) | ss_cold, 0.855 V | model and extracted |
| model_energy (own row): read-0 energy, model against column | at most 15% | 5.46% (model 25.67 fJ, column 27.15 fJ) | ss_cold, 0.855 V | model and extracted |
| ctrl_bench, ctrl_bench_checks, ctrl_reset | 0, at least 64, 0 | 0, 510, 0 of 14 | one run | RTL |
| flow_route, flow_period | 0, at most 10 ns | 0, 5 ns | one run | flow |
| flow slack, slow and fast library, 5% derate | at least 0 | see the CI run | one run | flow |
| q_glitches (own row): Q transitions beyond the first in a read | 0 | 0 | every corner | extracted |
| edge_order, wordline_overlap (own rows) | 0, 0 ns | 0, 0 ns | every corner | extracted |
| handover_rwl, handover_pg (own rows): lowest held RWL and PG from the second rise to the second fall of a low-energy read | at least 90% | 99.95%, 99.95% | worst at ff_hot | tb_handover, extracted columns |
| read1_hold (own row): RBL above the trip in a 5 MHz read-1 | at least 0 | 430.5 mV | ff_hot | extracted |
| sense_margin_mc (own row), worst of 30 samples | at least 0 | 173.2 mV | ss_cold | extracted |
| sense_slack (own row): end of the evaluation less SO's rise, both modes | at least 0 | 3.35 ns | ss_cold | extracted |
| sense_slack_mc (own row), worst of 30 samples | at least 0 | 3.22 ns | ss_cold | extracted |
| technique_saving (own row): read-0 energy below the bypassed column | at least 10% | 10.9% | tt, 0.9 V | extracted |
| technique_overhead (own row): RWL-to-SO delay beyond the bypassed column | at most 100% | 42.8% | ss_cold, 0.855 V | extracted |
| technique_plain_saving (own row): read-0 energy below the plain column | at least 10% | -27.7%, missed (pending) | tt, 0.9 V | extracted against schematic |
| technique_plain_saving_all (own row) | at least 0 at every corner | -10.5% (ss_cold) to -47.9% (ff_hot), missed (pending) | every corner | extracted against schematic |
| technique_plain_overhead (own row): RWL-to-SO delay beyond the plain column | at most 100% | 99.6% | ss_cold, 0.855 V | extracted against schematic |
| model_failure (own row): column failure probability, both modes, read-0 at its strobe | at most 1e-9 | 1.69e-9 in one sample of three, missed (pending); 7.0e-13 and 8.7e-13 in the others (low-energy read-0; pessimistic at its failing point by the transistor check) | ss_cold | model |
| model_failure_read1 (own row): read-1 failure at 5 MHz, both modes | at most 1e-9 | under 3.7e-15 (the grid's floor) | ff_hot | model |

The technique rows compare one low-energy read-0 of one column at 100 MHz with two references. The
plain column (cells/plaincol.sp) is what a designer would build without the technique: the same 16
cells, precharge, sense stage and keeper, with the read ports on VSS, no limiter, detector, accelerator
or VFT, and the drawn column's 11.40 fF of RBL wiring. The bypassed column is the drawn column itself
with VFT tied to VSS and the DA off, which keeps the limiter's and detector's gates on RBL, so it pays
for the technique's own load at full swing. The technique bench prints both at 5 MHz too. Against the
plain column the limiter costs energy at every corner, because its gate and the detector's add more to
RBL than the clamp saves in swing. The read-path sweep (`make sweep`, doc/limiter_sweep.png, table in
the design notes) shows that only limiters that are two to six times slower at ss_cold save energy, so
we set the limiter for the least delay there (technique_plain_overhead met) and leave the two saving
rows pending with the sweep as their record.

The energy bench reads back-to-back low-energy words at 100 MHz, each with a new address at the set-up
time, over the four transitions of every bit, and integrates each read from its address change to the
next, except the array pin, which runs from its launch to the next launch because a read-0's precharge
lasts past the next address change. The worst is 0 after 1 (1.136 pJ); 0 after 0 gives 1.071 pJ, 1
after 0 0.750 pJ and 1 after 1 0.491 pJ. The bench before read one transition from the launch only and
printed 0.948 pJ, while a read of 0x0000 after 0x0000, whose every Q rose and fell again, cost about
1.19 pJ.

The two stretch rows are printed and gate nothing. They stand in signoff/pending with their best figures,
and the design notes record the attempts on them.

The run of .ci/run on a clean clone of commit d0317f0, with an empty HOME and the locked files beside it,
passed in 72.9 minutes of wall time and 521 CPU minutes on 8 cores, with the lock check passed.
signoff/rdcol.toml ended SIGNOFF PASS, and signoff/tusvel.toml ended SIGNOFF OPEN with
technique_plain_saving, technique_plain_saving_all and model_failure open, as signoff/pending lists them.
It gave the figures in the table above for access (3.907 and 17.399 ns), read energy (1.1359 pJ), the
plain macro (0.98838 pJ), standby (1.0855 uA), func at all five corners (0 errors in 1024 bits, 0 order
errors, 0 Q glitches), the hand-over rows (99.946% at ff_hot for both), write_margin_driver (200.5 mV at
sf_cold, 15 samples over five corners), model_agreement (1.28%), model_energy (5.46%), model_failure
(7.04e-13 to 1.69e-9 over three samples, the last missed), model_failure_read1 (at its 3.66e-15 floor)
and the flow (a 5 ns period with no routing violation, setup and hold slack 0.379 and 0.461 ns at the
slow library and 0.753 and 0.192 ns at the fast one), and caught both planted faults of each
configuration.

func runs its fast-mode and low-energy halves as two ngspice processes side by side, about 20 minutes of
wall time at a corner. `make walk` gives 0 errors in 1024 bits and 0 extra Q transitions at tt in both
modes (doc/walk.log).

## Blocks

| File | Block | Ports |
|---|---|---|
| cells/bitcell.sp | 8T cell from two half cells (inverter and write access) and the read port, whose buffer is on QB | wbl wblb rbl wwl rwl vft vdd vss |
| cells/rdpath.sp | precharge PMOS, RBAL, early detector, DA, skewed sense inverter, keeper | rbl vft pg dal so vdd vss |
| cells/rdcol.sp | 16 bitcells and one rdpath; drawn by layout/rdcol.py | wbl wblb wwl0..15 rwl0..15 pg dal so vdd vss |
| cells/coltime.sp | read window, output latch lines OPN_N and STB, precharge gate and DA enable, one driver for the 16 columns | gclk pche dae qle rwlh mode rso pg dal opn_n stb vdd vss |
| cells/replica.sp | replica column: two read ports in series on a bitline with 16 ports' load and the column's wiring, one rdpath | rwl pg dal so vdd vss |
| cells/wrdrv.sp | data latch and bitline drivers, released after WWLD falls | d clk wde wwld wbl wblb vdd vss |
| cells/rowdec.sp | A, CE and WE latches, 2+2 predecode, 16 RWL and 16 WWL drivers, WWLD, replica wordline RRWL, clock gates | a0..a3 ce we mode clk rwle rwlh wwle rwl0..15 wwl0..15 wwld gclk wclk rrwl vdd vss |
| cells/outlat.sp | SO inverter, clocked inverter onto the storage node (pull-up enabled by OPN_N, pull-down by STB), keeper, Q driver | so opn_n stb q vdd vss |
| cells/linebuf.sp | two-stage driver of a control line across the 16 columns | a y vdd vss |
| cells/tusvel.sp | analog top: the blocks above, row and line wires | macro pins, controller outputs, five supplies |
| model/column.py | read column model: RBL, VFT, SO and detector as charged nodes, read-0 and read-1 failure | parameters from benches/model.py |
| rtl/tusvel_ctrl.sv | timing controller | clk rst_n mode ce we rwle rwlh wwle pche dae qle wde |

Ports added to the plan's:
- rowdec drives GCLK (CLK gated by the latched CE, the clock of coltime) and WCLK (CLK gated by the
  latched CE and WE, the clock of wrdrv). The gate sits beside the latches that it uses.
- The analog top has five supply pins (array, rows, write drivers, output latches, lines), all tied to
  VDD in use, so that the energy and standby benches can split the macro's current by block.
- linebuf is a leaf block of its own, so that every long control line is driven inside the macro.
- coltime drives the precharge gate line PG and the accelerator enable line DAL of all 16 columns, which
  replace each column's CLK, PCHE, DAE and QLF inputs. It also makes the read window once from GCLK,
  QLE and RWLH and drives the two output latch lines OPN_N and STB, so the columns carry no latch
  enable logic of their own. PG stays high until the STB line is down and the window closed six stages
  earlier.
- MODE is a port of the analog top. It is static, so it may feed logic directly: rowdec qualifies the
  replica wordline RRWL with fast mode, and coltime the replica's strobe.
- The replica column (replica.sp) sits on vdd_array, its wordline RRWL comes from rowdec and its
  sense output RSO goes to coltime.

cells/tusvel.sp and cells/rowdec.sp are typed out by scripts/gen_tusvel.py and scripts/gen_rowdec.py.
The other cells are hand-written.

## Drawn column

layout/rdcol.py draws one read column from the kit's SG13_dev PCells and writes build/gds/rdcol.gds
(`make layout`; no GDS is committed). One bitcell is drawn as a cell of its own and placed 16 times,
mirrored in pairs so that neighbours share their rails and taps, with rdpath below the array. RBL, VFT,
WBL and WBLB run up the column on Metal2, the wordlines cross it on Metal3, and every cell pair has a
substrate and an n-well tie. Each Metal1 rail runs only 1.70 um across the middle of the cell, where
it meets its tap and rises through a via stack to a Metal4 strap over the cell: VDD at 1.40 um and VSS
at 2.30 um from the cell's left edge, where no bitline runs below. No supply metal runs beside or under
a bitline in the array. The column is 7.28 um by 53.48 um (389.3 um2): the cell's 6.40 um and a margin
of 0.44 um on each side that only the wordlines cross, so columns placed side by side, mirrored or not,
join their wordlines and keep the next column's WBL about as far from RBL (1.16 um) as VFT is (1.12 um).

rdpath fits under the bitcell's width in rows of devices with straight wires. From the array down there
are the NMOS row, a channel, the PMOS row, the VDD rail and a tail row that holds the keeper's long PMOS
under a second VSS rail. The channel holds the contacts of the other NMOS gates, the poly bus of the five
gates on RBL and the contacts of the other PMOS gates. The script takes each device's sizes and nets from
one table and its place from one list of rows, so a new size or a device added or removed is an edit of
those two. Every Via1 on RBL and VFT has two cuts, in the bitcells as well as in rdpath, and the poly bus
has a contact at each end, each joined to the RBL strap through its own pair of cuts. A device contact
on RBL or VFT has a single cut where the active area is only 0.30 um wide.

The limiter and the sense NMOS differ in size (2.70/0.50 um against 0.30/0.13 um), so the matching of
the clamp against the trip point rests on the mismatch runs (sense_margin_mc and model_fail), not on
placement.

![The drawn read column](doc/rdcol_layout.png)

signoff/rdcol.toml judges the column alone: DRC, LVS against cells/rdcol.sp, extraction with Magic
(capacitance only), and the sense margin of the extracted column at the five corners. scripts/rules.py
(`make rules`) measures two rules of the kit on the GDS that we check ourselves: N+ active outside NWell
within 20 um of a substrate tie (LU.b), and the space beside wide lines on Metal1 to Metal5 and TopMetal2.

The column was redrawn from 10.01 um to 7.28 um wide, first with Metal1 supply straps beside the cell and
then with the straps on Metal4, and then took the limiter's present width. The figures below compare the
columns, all extracted (pex of signoff/rdcol.toml; sense margins from `signoff sim signoff/rdcol.toml
sense` at each corner for the first two columns and from `signoff run signoff/rdcol.toml` for the others).

| Figure | First column | Metal1 straps | Metal4 straps | Limiter 2.70/0.50 um |
|---|---|---|---|---|
| Width by height | 10.01 by 51.93 um | 7.28 by 52.58 um | 7.28 by 52.58 um | 7.28 by 53.48 um |
| Wiring on RBL / VFT | 11.95 / 10.05 fF | 13.27 / 10.58 fF | 11.31 / 9.88 fF | 11.40 / 9.96 fF |
| Wiring on WBL / WBLB | 7.66 / 9.93 fF | 8.76 / 9.94 fF | 6.79 / 8.92 fF | 6.79 / 8.92 fF |
| sense_margin, ss_cold / ff_hot | 176.0 / 407.8 mV | 180.9 / 406.2 mV | 182.5 / 408.6 mV | 200.6 / 428.6 mV |

Of the 1.96 fF taken off RBL by the Metal4 straps, the VDD strap that ran 0.35 um beside it was 1.07 fF
and the rails that crossed under it about 0.8 fF. A single column's extraction cannot see the next one.
With three columns side by side at the 7.28 um pitch, extracted together in a scratch run, the middle
RBL carries 11.95 fF (11.86 fF mirrored); at a 6.40 um pitch it would carry 18.36 fF, which is why the
column keeps its 0.44 um margins. The plain reference column (cells/plaincol.sp) takes the drawn
column's 11.40 fF of RBL wiring.

## Timing

A read launches on the rising CLK edge. A, CE and WE pass the latches in rowdec while CLK is low and RWLH
is low: CLK's rise closes them, and they reopen only once a four-inverter delayed copy of CLK has fallen
too, after the row has fallen. Every edge that starts or ends an evaluation is made inside the analog blocks from the buffered
CLK. The controller only sets levels that qualify those edges.

| Signal | Fast mode | Low-energy mode |
|---|---|---|
| RWLE, WWLE, PCHE | high after reset | high after reset |
| RWLH (BUSY) | low | rises after the launching rise, falls after the second rise |
| DAE, QLE | rise after the launching rise, fall after the next fall | rise after the launching rise, fall after the second fall |
| WDE | rises after a write's rise, falls after the next rise that is no write | same |

A fast read evaluates while CLK is high. A low-energy read evaluates from the first rise to the second
fall, with RWLH holding the row through the low half between, so CLK's second fall ends it. In a
write, WWL falls, then WWLD, and only then do the write drivers release and the data latch reopen.

Q changes at most once in a read. The output latch takes a read-0 as soon as SO rises, through its
pull-up while OPN is open, and a read-1 through its pull-down while STB is high. OPN closes when STB
rises, so a read-0 whose SO is still low at the strobe reads as a 1 and moves Q no more. OPN is open
from the window's start (GCLK and QLE, or RWLH) until STB rises or the window closes. STB depends on the mode:

- Fast mode: the replica column's sense output, which rises 2.71 ns after RWL at ss, -40 C, 1.08 V
  (1.44 ns at tt, 1.08 ns at ff_hot, tb_replica), about twice the column's nominal read-0. The model's slowest read-0 at a failure probability
  of 1e-9 there takes at most 1.58 ns, and under 1 ns at tt and ff_hot (model_fail, two samples each).
- Low-energy mode: GCLK's fall while RWLH is low, at the end of the evaluation. A fall of RWLH ahead
  of GCLK at the second rising edge cannot start it, because the strobe needs GCLK to have been high
  within the last three long-channel stages.

Either strobe lasts until three long-channel stages after GCLK's fall. At the end of every evaluation
OPN closes, then RWL falls, and the precharge turns on only once STB is down again.
A low-energy read-1 is therefore valid one and a half periods and the strobe-to-Q delay after the
launch (17.40 ns at 100 MHz, ss_cold, 0.855 V in access_le), and a fast read-1 CLK-to-RWL, RWL-to-STB and
STB-to-Q after it (3.91 ns at ss_cold in access_fast).

At the second rising edge of a low-energy read the row passes from RWLH to the delayed clock, six stages
behind CLK. If RWLH's line fell first, RWL would dip and PG would pulse while the output latch is open.
tb_handover takes RWLH from the kit flip-flop that the controller's registers map to (sg13g2_dfrbpq_1),
clocked straight from CLK and loaded only by the controller's output buffer, which is the earliest fall
that the controller allows. It repeats the reads with RWLH falling 2 ns after the edge, as from a slow
controller. At all five corners RWLH's line falls after the delayed clock has risen, by 77 ps at ff_hot
to 211 ps at ss_cold, and the held RWL and PG stay above 99.9% of the supply in both cases, so RWLH's
fall is not stretched. These figures come from `signoff sim` at each corner, and the CI run named under
Results gave the same worst level (99.946% at ff_hot). A scratch copy of the bench with the slow
controller's RWLH falling 0.5 ns ahead of the edge takes the held RWL to ground at tt and ff_hot and PG
down to 83.8% at ff_hot, so the bench does see the race when it happens.

| Parameter | Value |
|---|---|
| Clock | 5 to 100 MHz |
| Set-up of A, D, CE, WE to the launching rise | 1 ns fast, 2 ns low energy |
| Hold of A, CE, WE after the rise | 1 ns |
| Hold of D after the rise | 1 ns fast, and in low energy until the set-up time of the next access (a 1 ns hold of D fails at ss, 0.855 V, -40 C) |
| RST_N | released with CE low, at least one cycle before the first access |
| MODE | changed only after two cycles with CE low; the supply moves only with CE low |
| Q | valid t_access after the rise, held until the next read |

## Read column model

model/column.py writes the read column as four charged nodes, RBL, VFT, SO and the early detector's
output, with the currents of the read port, limiter, accelerator, keeper, sense stage and detector taken
from DC tables. benches/model.py makes those tables from the schematic bitcell and rdpath through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and the capacitances from the extracted column, each by the
charge drawn over two ramps of different length. Two command benches use it:

- **model** (nominal devices): the model's RWL-to-SO delay in two stages (RBL to the trip point, SO to
  half the supply) and its read energy, against the extracted column's own read-0 at the same corner.
  The four nodes are coupled through a capacitance matrix of the extracted column, measured in two
  bands of RBL level with the limiter on, and RBL's capacitance is split into wiring, cells and each
  read-path device on RBL. The energy adds the supply current of the sense stage, detector and keeper
  (their crowbar current included, from a DC table) to RBL's recharge. model_agreement holds the delay
  error and model_energy the energy error at ss_cold, 0.855 V.
- **model_fail**: 48 read ports, limiters and sense stages in one run, each with the kit's mismatch
  draw, at each mode's supply. The read port is simulated on a grid of its two devices' own threshold
  variables (to 14 kit sigmas) and integrated over them, and the trip point less the clamp is fitted with
  its sigma at the upper 95% confidence bound. A read-0 is due at its mode's read-1 strobe less the
  latch's SO-to-Q time (2.6 ns after RWL in fast mode, 12.5 ns in low-energy mode), and a read-1 counts
  the selected cell, the 15 others and the read path's own current over the 5 MHz evaluation. Every grid
  prints its floor, and one transistor run of the extracted column at the most likely failing point
  prints SO's level at the deadline beside the model's. The row model_failure (three samples at ss_cold)
  holds the worst of both modes under 1e-9.
- **model_read1**: the read-1 half alone, for model_failure_read1 (three samples at ff_hot).

tests/test_model.py checks the equations against closed forms (a constant current into a known
capacitance, a ramp into a transconductor), pins each capacitance, coupling and energy term and each
statistical term (the margin's tail, the integration over the read port's device grid, the chi-square
bound, the pooled fit, the read-1 sum with a known selected cell and read path, the floors) with a known
answer, and checks that a missing or garbled parameter fails. tests/test_model_faults.py applies two
planted patches to a copy of the model, the sense stage's mismatch shift halved in the delay grid and
dropped from the node equations, and requires two of those tests to fail on each. `make model` runs the
model bench at both supplies and model_fail at ss_cold and tt, plots the failure curves into
doc/failure.png, then sweeps the limiter's width in the model into doc/model_sweep.png.

## Timing controller

benches/ctrl_bench.sv checks rtl/tusvel_ctrl.sv in Icarus against a cycle model written from the timing
table above: 871 cycles from a fixed seed at five clock periods, with reads, writes, idle cycles,
back-to-back accesses and mode changes after two cycles with CE low, every output compared twice in
every half cycle. benches/ctrl_reset.sv holds RST_N low from time zero in one controller in each mode
and counts every output that is x or z until six cycles after the release. Both compile the RTL from
source (benches/ctrl.sh, `make ctrl`).

flow/run.sh takes the controller through the stock OpenROAD flow on sg13g2_stdcell (`make flow` writes
into build/flow) with CORNERS slow and fast, a 5% derate and a 5 ns clock, then times the routed design
one corner at a time with the flow's parasitics. It has 36 cells (6 flip-flops) with 551.6 um2 of cell
area on a 95 by 95 um die, sized by the stock power grid. The slow library stops at 1.08 V, and the gates
at 0.855 V, slow and cold are about 1.7 times slower, which still fits the 10 ns cycle of 100 MHz, so
the controller's low-energy timing is a derived figure. No output of the flow is committed.

## Use

On a fresh machine with the tools below, two commands do all the set-up:

```
make func    # builds the controller and runs the func bench at typical; it prints errors and bits_read
make test    # draws the column, runs the unit tests and make rules, then signoff run on every
             # configuration in signoff/, then prints signoff/pending
```

`make walk` runs walking-one and walking-zero over every word in both modes at typical and records the
result in doc/walk.log. `make model` runs the model benches and plots doc/failure.png, `make ctrl` the
controller's two Icarus benches, and `make flow` the OpenROAD flow. `make generate` types out the
generated netlists and benches again. The func and walk decks are not committed: benches/func.py makes
them in its run folder from the words of tests/cases/func_words.csv or tests/cases/walk_words.csv (data,
and the address that a low-energy read moves to after its launch) and the passes of
tests/cases/access_order.csv (mode, write or read, word order, data or its inverse).
`make crossings` runs each block's shortest bench once at the corners between the locked ones, outside
CI and two runs at a time, and lists the figures of every run. `make sweep` runs the read-path candidates
of scripts/sweep_points.csv against the plain column, two runs at a time, and writes its table to
build/sweep/table.txt and its plot to doc/limiter_sweep.png.

The project needs ngspice 45 with the XSPICE d_cosim model and its Icarus library (ivlng), Icarus
Verilog, KLayout with its Python module, Magic, Netgen, Yosys and OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in signoff/pending, which CI prints.

## Planted faults

Each fault is a patch in tests/faults whose first lines say that it is a deliberate test bug. The faults
check applies it to a copy of the project, runs the build named with it there, and expects the named
check to fail where the clean project passes. The results of the two faults of signoff/rdcol.toml come
from its run on the column with Metal4 straps (Drawn column), the others from the CI run above.

| Patch | Configuration | Slip | Caught by | Result |
|---|---|---|---|---|
| rbl_via.patch | signoff/rdcol.toml | the Via1 pair, both cuts, between the bar of the precharge and keeper drains and the RBL strap left out | lvs | the two drains form a net of their own (93 nets in the layout, 92 in the schematic) |
| limiter_hundredfold.patch | signoff/rdcol.toml | xrbal at 270u wide in place of 2.70u (its decimal point dropped), in the schematic and the layout | spec:sense_margin | SO never rises, so sense_margin is negative (-322.8 mV at tt in `signoff sim` on a patched copy; -376.2 mV at ss_cold to -292.4 mV at ff_hot from the clamp and trip points of the faults check's runs) and slack_ns prints -1 ns |
| read_port_long.patch | signoff/tusvel.toml | the bitcell's read port at a 0.20u channel in the schematic alone, while the drawn column keeps 0.13u | spec:model_agreement | 22.95%: the model takes the schematic's stronger read port (3.16 ns against the column's 4.10 ns in `signoff sim` on a patched copy) |
| dae_early.patch | signoff/tusvel.toml | the controller's end-of-evaluation flag set by every read (its !mode term left out), so DAE and QLE fall on the first falling edge of a low-energy read | spec:ctrl_bench | 488 mismatches in 510 accesses |

The limiter fault was xrbal at 18.0u by 5.00u before the column was redrawn. Its 5.68 um long active
area no longer fits the NMOS row beside the other four devices, and neither does a fivefold or tenfold
length. Slips that fit were tried on a patched copy and none of them took the margin below zero at
every corner: the width tenfold (205.7 mV at ss_cold, 493.6 mV at ff_hot, extracted), the width a tenth,
the sense NMOS ten times wider and the keeper's long PMOS at a tenth of its length. A tenfold length did
not either (207.0 mV at ff_hot on the schematic). The dropped decimal point gives the hundredfold gate
area of the old fault, in a row about 270 um tall.
