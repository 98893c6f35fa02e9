Crossing runs
=============

The locked corners pair each process with one temperature and one supply. Slow runs cold at the lowest
supplies, fast runs hot at the highest, sf runs cold and fs hot. The specification's ranges also allow
the pairings in between, and one of them can set a worse case than any locked corner, for example
leakage against a weak gate at fast, hot and low supply. We run each block's shortest bench once at
seven such crossings. These runs are outside CI and gate nothing. A block that stops working there, or
misses the figure that its bench feeds, is mended and the case kept, or the case is listed below.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Fast supply
     - Low-energy supply
     - Temperature
     - Wires
   * - ss_hot
     - ss
     - 1.08 V
     - 0.855 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - 0.945 V
     - -40 C
     - bcs
   * - sf_hot
     - sf
     - 1.08 V
     - 0.855 V
     - 85 C
     - typical
   * - fs_cold
     - fs
     - 1.08 V
     - 0.855 V
     - -40 C
     - typical
   * - ff_hot_low
     - ff
     - 1.08 V
     - 0.855 V
     - 85 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 0.945 V
     - 85 C
     - wcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 0.855 V
     - -40 C
     - bcs

The first four keep the wire corner that the locked corners give their process. The last two put the
heaviest wires against the most leakage and the lightest wires against the slowest gates.

Benches
-------

Each block is judged by the figure that its bench feeds. Where two values are given, the first is at the
fast supply and the second at the low-energy supply.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Required
   * - hnm
     - bitcell
     - hold noise margin at 0.855 V at least 150 mV (limit 120 mV)
   * - wm
     - bitcell
     - write margin at 0.855 V at least 150 mV (limit 100 mV)
   * - sense
     - rdpath in rdcol
     - margin of the trip point over the clamp above 0, read-1 margin above 0
   * - technique
     - rdcol
     - read-0 energy saving against the bypassed column above 0; the saving against the plain column is
       printed, and its rows stand in signoff/pending
   * - tb_rowdec
     - rowdec
     - no decode error, never more than one wordline high
   * - tb_wrdrv
     - wrdrv
     - no write error
   * - tb_outlat
     - outlat
     - no hold error
   * - tb_coltime
     - coltime
     - no timing error (levels of PG, DAL, OPN_N and STB, PG after STB and OPN_N at each end of evaluation)
   * - tb_replica
     - replica
     - no strobe error (Q of a read-0 and a read-1 right, fast RWL to STB within 4 ns, no
       replica output in low-energy mode and no strobe there before the clock's fall)

The sense bench places the read column, and the technique bench places it twice. In the bypassed copy VFT
is tied to VSS by its flattened name (``xbyp.vft``), because VFT is not a port of rdcol. The technique
bench prints the charge through that tie (``tie_fc``, 31 to 38 fC in the runs below), which shows that the
bypassed read runs through it.

Runs
----

The figures below come from ``make crossings CROSSING_JOBS=4`` on commit 3816ba8, with the limiter at
2.70/0.50 um, the output latch that changes Q at most once a read and the present precharge gate. It
runs ``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0`` for every pair and
lists the figures from each run's log (``scripts/crossings.py``). A run that leaves no figure counts as
failed. The hnm and wm benches run at 0.855 V at every crossing. Every run is nominal, with no mismatch
samples. The sense and technique benches simulate the read column extracted from its drawn layout
(capacitance only), and every other bench simulates the schematic. The 63 runs took 19 minutes of wall
time, four at a time beside two func runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Action
   * - hnm
     - ss_hot
     - 369 mV
     - none
   * - hnm
     - ff_cold
     - 368 mV
     - none
   * - hnm
     - sf_hot
     - 355 mV
     - none
   * - hnm
     - fs_cold
     - 372 mV
     - none
   * - hnm
     - ff_hot_low
     - 322 mV
     - none
   * - hnm
     - ff_wcs
     - 322 mV
     - none
   * - hnm
     - ss_bcs
     - 395 mV
     - none
   * - wm
     - ss_hot
     - 301 mV
     - none
   * - wm
     - ff_cold
     - 302 mV
     - none
   * - wm
     - sf_hot
     - 303 mV
     - none
   * - wm
     - fs_cold
     - 301 mV
     - none
   * - wm
     - ff_hot_low
     - 383 mV
     - none
   * - wm
     - ff_wcs
     - 383 mV
     - none
   * - wm
     - ss_bcs
     - 225 mV
     - none
   * - sense
     - ss_hot
     - margin 310 mV, read-1 margin 368 mV
     - none
   * - sense
     - ff_cold
     - margin 319 mV, read-1 margin 431 mV
     - none
   * - sense
     - sf_hot
     - margin 348 mV, read-1 margin 353 mV
     - none
   * - sense
     - fs_cold
     - margin 225 mV, read-1 margin 413 mV
     - none
   * - sense
     - ff_hot_low
     - margin 383 mV, read-1 margin 386 mV
     - none
   * - sense
     - ff_wcs
     - margin 429 mV, read-1 margin 430 mV
     - listed: repeats ff_hot
   * - sense
     - ss_bcs
     - margin 188 mV, read-1 margin 389 mV
     - listed: repeats ss_cold
   * - technique
     - ss_hot
     - saving 11.6 % and overhead 17.8 % against the bypassed column, -21.1 % and 66.0 % against the plain column
     - listed: plain saving missed, as technique_plain_saving_all
   * - technique
     - ff_cold
     - saving 10.7 % and overhead 13.2 % against the bypassed column, -34.3 % and 78.2 % against the plain column
     - listed: plain saving missed, as technique_plain_saving_all
   * - technique
     - sf_hot
     - saving 9.4 % and overhead 14.4 % against the bypassed column, -28.5 % and 67.9 % against the plain column
     - listed: plain saving missed, as technique_plain_saving_all
   * - technique
     - fs_cold
     - saving 14.1 % and overhead 23.7 % against the bypassed column, -23.6 % and 85.0 % against the plain column
     - listed: plain saving missed, as technique_plain_saving_all
   * - technique
     - ff_hot_low
     - saving 3.6 % and overhead 14.8 % against the bypassed column, -45.6 % and 77.0 % against the plain column
     - listed: plain saving missed, as technique_plain_saving_all
   * - technique
     - ff_wcs
     - saving 2.8 % and overhead 14.8 % against the bypassed column, -38.3 % and 65.1 % against the plain column
     - listed: the column repeats ff_hot; plain saving missed, as technique_plain_saving_all
   * - technique
     - ss_bcs
     - saving 18.4 % and overhead 42.8 % against the bypassed column, -18.8 % and 117.2 % against the plain column
     - listed: the column repeats ss_cold; plain saving missed, as technique_plain_saving_all; plain overhead above 100 %
   * - tb_rowdec
     - ss_hot
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.140 / 0.293 ns
     - none
   * - tb_rowdec
     - ff_cold
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.050 / 0.099 ns
     - none
   * - tb_rowdec
     - sf_hot
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.109 / 0.202 ns
     - none
   * - tb_rowdec
     - fs_cold
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.091 / 0.199 ns
     - none
   * - tb_rowdec
     - ff_hot_low
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.075 / 0.120 ns
     - none
   * - tb_rowdec
     - ff_wcs
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.059 / 0.100 ns
     - none
   * - tb_rowdec
     - ss_bcs
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.135 / 0.357 ns
     - none
   * - tb_wrdrv
     - ss_hot
     - write errors 0 / 0, WWL to release 0.663 / 1.040 ns
     - none
   * - tb_wrdrv
     - ff_cold
     - write errors 0 / 0, WWL to release 0.434 / 0.571 ns
     - none
   * - tb_wrdrv
     - sf_hot
     - write errors 0 / 0, WWL to release 0.547 / 0.733 ns
     - none
   * - tb_wrdrv
     - fs_cold
     - write errors 0 / 0, WWL to release 0.590 / 0.931 ns
     - none
   * - tb_wrdrv
     - ff_hot_low
     - write errors 0 / 0, WWL to release 0.502 / 0.624 ns
     - none
   * - tb_wrdrv
     - ff_wcs
     - write errors 0 / 0, WWL to release 0.452 / 0.570 ns
     - none
   * - tb_wrdrv
     - ss_bcs
     - write errors 0 / 0, WWL to release 0.645 / 1.165 ns
     - none
   * - tb_outlat
     - ss_hot
     - hold errors 0 / 0, SO to Q 0.356 / 0.702 ns
     - none
   * - tb_outlat
     - ff_cold
     - hold errors 0 / 0, SO to Q 0.135 / 0.271 ns
     - none
   * - tb_outlat
     - sf_hot
     - hold errors 0 / 0, SO to Q 0.272 / 0.483 ns
     - none
   * - tb_outlat
     - fs_cold
     - hold errors 0 / 0, SO to Q 0.267 / 0.595 ns
     - none
   * - tb_outlat
     - ff_hot_low
     - hold errors 0 / 0, SO to Q 0.200 / 0.323 ns
     - none
   * - tb_outlat
     - ff_wcs
     - hold errors 0 / 0, SO to Q 0.155 / 0.274 ns
     - none
   * - tb_outlat
     - ss_bcs
     - hold errors 0 / 0, SO to Q 0.339 / 0.843 ns
     - none
   * - tb_coltime
     - ss_hot
     - timing errors 0 / 0, CLK to PG 0.297 / 0.589 ns, STB width 0.554 / 0.953 ns, STB to PG 0.329 / 0.650 ns
     - none
   * - tb_coltime
     - ff_cold
     - timing errors 0 / 0, CLK to PG 0.128 / 0.272 ns, STB width 0.226 / 0.361 ns, STB to PG 0.132 / 0.282 ns
     - none
   * - tb_coltime
     - sf_hot
     - timing errors 0 / 0, CLK to PG 0.251 / 0.473 ns, STB width 0.449 / 0.688 ns, STB to PG 0.247 / 0.438 ns
     - none
   * - tb_coltime
     - fs_cold
     - timing errors 0 / 0, CLK to PG 0.227 / 0.461 ns, STB width 0.347 / 0.552 ns, STB to PG 0.271 / 0.583 ns
     - none
   * - tb_coltime
     - ff_hot_low
     - timing errors 0 / 0, CLK to PG 0.198 / 0.330 ns, STB width 0.363 / 0.514 ns, STB to PG 0.197 / 0.325 ns
     - none
   * - tb_coltime
     - ff_wcs
     - timing errors 0 / 0, CLK to PG 0.143 / 0.265 ns, STB width 0.279 / 0.433 ns, STB to PG 0.143 / 0.264 ns
     - none
   * - tb_coltime
     - ss_bcs
     - timing errors 0 / 0, CLK to PG 0.285 / 0.682 ns, STB width 0.446 / 0.763 ns, STB to PG 0.330 / 0.793 ns
     - none
   * - tb_replica
     - ss_hot
     - strobe errors 0 / 0, RWL to STB 2.403 ns (2.03 times the read-0), CLK to read-1 Q 3.559 / 16.59 ns
     - none
   * - tb_replica
     - ff_cold
     - strobe errors 0 / 0, RWL to STB 0.955 ns (2.10 times the read-0), CLK to read-1 Q 1.423 / 15.69 ns
     - none
   * - tb_replica
     - sf_hot
     - strobe errors 0 / 0, RWL to STB 1.953 ns (2.05 times the read-0), CLK to read-1 Q 2.824 / 16.09 ns
     - none
   * - tb_replica
     - fs_cold
     - strobe errors 0 / 0, RWL to STB 1.852 ns (2.08 times the read-0), CLK to read-1 Q 2.791 / 16.40 ns
     - none
   * - tb_replica
     - ff_hot_low
     - strobe errors 0 / 0, RWL to STB 1.543 ns (2.10 times the read-0), CLK to read-1 Q 2.247 / 15.82 ns
     - none
   * - tb_replica
     - ff_wcs
     - strobe errors 0 / 0, RWL to STB 1.131 ns (2.15 times the read-0), CLK to read-1 Q 1.650 / 15.68 ns
     - none
   * - tb_replica
     - ss_bcs
     - strobe errors 0 / 0, RWL to STB 2.583 ns (2.11 times the read-0), CLK to read-1 Q 3.701 / 16.92 ns
     - none

Every block works at every crossing. Every ``tb_*`` bench counts zero errors, and every margin lies above
its bound, so no block was mended in this run and no case was added as a row.

- The lowest nominal hold margin is 322 mV (ff, 85 C) and the lowest nominal write margin is 225 mV
  (ss_bcs). The targets apply to the worst of 100 mismatch samples, which the locked rows run at the
  locked corners.
- The smallest sense margin is 188 mV at ss_bcs, followed by 225 mV at fs_cold.
- Against the bypassed column the limiter saves least at fast and hot, 3.6 % at ff_hot_low and 2.8 % at
  ff_wcs, and 9.4 % at sf_hot. It draws less read-0 energy than the bypassed column at every crossing.
- Against the plain column it costs energy at every crossing (-18.8 % at ss_bcs to -45.6 % at
  ff_hot_low), as at the locked corners.
- The strobe reaches STB's fall before PG's at every crossing, by 0.13 ns (ff_cold) or more in fast mode
  and 0.26 ns (ff_wcs) or more in low-energy mode. The fast-mode strobe comes 2.03 to 2.16 times the
  replica's read-0 after RWL.
- The hnm and wm benches place no wire, so ff_wcs gives the same figures as ff_hot_low at 0.855 V.

An earlier run of the same benches, before the precharge gate was last changed, found tb_coltime's one
timing error in fast mode at ff_cold and ff_wcs (PG 0.22 to 0.26 ns ahead of STB's fall), which the
design notes record with its fix.

Listed cases
------------

- **Delay against the plain column at ss_bcs.** The technique bench gives 117.2 % more RWL-to-SO delay
  than the plain column at ss_bcs, above the 100 % that technique_plain_overhead allows at the locked
  ss_cold (99.6 %). The plain column's RBL wiring is a kit capacitor, which follows the wire corner,
  while the extracted column's capacitance does not (next case), so at ss_bcs only the reference gets
  its lighter wires. ss_bcs is outside the locked corners, and the case stays listed here.
- **No wire crossing for the read column.** The extracted column's capacitance does not follow the wire
  corner, and the sense and technique benches place no other wire. Their runs at ff_wcs and ss_bcs
  therefore repeat ff_hot and ss_cold. ``signoff sim signoff/tusvel.toml technique --corner ff_hot`` and
  ``signoff sim signoff/tusvel.toml sense --corner ss_cold --samples 0`` printed the same figures to the
  last digit on commit ebd1493 (saving 3.3538 %, overhead 24.18 %, margin 178.71 mV, read-1 margin
  384.12 mV), and were not run again with the wider sense stage. The crossing
  of wires against transistors is not covered for the read column.

Technique on the drawn column
-----------------------------

The technique bench simulated the schematics of the bitcell and rdpath, with 9.6 fF of estimated wire
load on RBL and on VFT, until it was moved onto the read column. Its two rows moved as follows
(``signoff sim signoff/tusvel.toml technique`` at tt and at ss_cold, on commit 21aee5d before the move
and on ebd1493 after it).

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Schematic, estimated wires
     - Extracted column
     - Bound
   * - technique_saving
     - tt
     - 14.1 %
     - 12.6 %
     - at least 10 %
   * - technique_overhead
     - ss_cold
     - 73.3 %
     - 86.7 %
     - at most 100 %

With the sense stage widened (commit e961b07), the same two runs give 13.4 % at tt and 69.8 % at ss_cold
on the extracted column.
