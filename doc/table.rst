Leakage table
=============

``pileguard table`` gives the leakage of every state of every configured cell at any supply and temperature of the operating range, in each model section. It simulates the states on a grid of supplies and temperatures, interpolates between the grid lines, and refines the grid until the interpolation holds at the midpoints of every interval. ``pileguard bench playback`` then checks the finished table under signoff, with decks of another structure, at points that the table never saw.

The grid
--------

The starting grid is read from the kit at run time. Its supplies are every ``nom_voltage`` of the shipped hd Liberty headers, and its temperatures every ``nom_temperature`` of the same headers and the top of the temperature range, 125 C.

================  ======================================================================
 Axis              Starting lines
================  ======================================================================
 supply (V)        1.28, 1.35, 1.40, 1.44, 1.56, 1.60, 1.65, 1.76, 1.80, 1.95
 temperature (C)   -40, 25, 100, 125
================  ======================================================================

At every grid point the study simulates each state of each cell and the reference devices of the cells study, in the decks of the cells study at other operating points. Such a deck holds one instance of each of the six cells, powered for its own states alone, and the two reference devices. A table deck holds at most ``table.points_per_deck`` points (60), spread evenly over the fewest decks, with the temperature as the outer loop. Each state is judged against the solver's resolution as in the cells study (Cells page, section Reference current and Xs), and its row in ``table.csv`` carries the verdict.

The supplies and temperatures of the default cells study lie on the starting grid, so the table holds a value at every operating point of the cells study and at every corner of the written Liberty. The two runs do not give bit-identical values there. ``tests/test_table.py::test_cells_study_and_table_agree_within_resolution`` runs the cells deck of tt and a table deck that shares one of its points, and holds the 54 states and two reference devices there within the larger of ``reltol`` times the current and 100 aA. In the runs quoted on this page and the Cells page, 221 of the 1008 currents at the 18 shared points differ, all within that limit. The farthest apart is o211ai_1 at 1100 (tt, 1.80 V, -40 C), 198.6 aA in the cells study and 109.3 aA in the table, 0.89 of its limit, and ten states are resolved in one run and below resolution in the other. At tt_025C_1v80, 18 of the 56 currents differ, by at most 21.7 aA, and at tt_025C_1v28 none differs.

Interpolation
-------------

Between grid lines the table is linear in the natural log of the current, in supply and in temperature. For a point at fraction s of the way from supply line i to i+1 and fraction t from temperature line j to j+1,

    ln I = (1 - s)(1 - t) ln I(i, j) + s (1 - t) ln I(i+1, j) + (1 - s) t ln I(i, j+1) + s t ln I(i+1, j+1)

The top line of each axis closes its last interval, and a point outside the grid in either axis is refused. A current that rises exponentially with temperature is therefore reproduced exactly between two lines. A corner that carries no weight at the point is not read, so a point on a grid line takes the two corners of that line alone. A grid point at which a state is below resolution has no log, and the table forms no value where such a corner carries weight.

The table refuses a state that lacks a grid point or holds one twice, and a current at or below zero at a point that is not marked below resolution, because the log of the current needs a current above zero. A written table is also refused when its rows cover other lines than the grid that its header names, so a table that lost a whole line is not read as a coarser one. Only the cell states are interpolated, and the reference devices stay in ``table.csv`` for the stacking factor at the grid points.

``pileguard leak`` prints the table's value at any point of the grid. These are its answers on the table of the run named under Running the study::

    $ .venv/bin/pileguard leak nand4_1 0111 --section tt --supply 1.5 --temp 30
    nand4_1 0111 at tt, 1.5 V, 30 C
      leakage current 1.22913e-13 A (122.91 fA)
      leakage power   1.8437e-13 W
      grid cell       1.44 to 1.56 V, 25 to 34.375 C, linear in the log of the current
      configuration   sha256 0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1

The power is the current times the supply, as in the written Liberty. The last line is the digest of the configuration that wrote the table, from its first line. Where a corner that carries weight is below resolution, the command says so and prints the raw supply reading of each corner in place of a current, and still exits 0::

    $ .venv/bin/pileguard leak nand4_1 0000 --section tt --supply 1.5 --temp -20
    nand4_1 0000 at tt, 1.5 V, -20 C
      below resolution at 2 of the 4 corners of its grid cell, so the table forms no current here
      grid cell       1.44 to 1.56 V, -40 to 8.75 C, linear in the log of the current
      corners, raw supply reading (VPWR plus VPB)
        1.44 V, -40 C    -3.81639e-17 A (-0.038164 fA), below resolution
        1.44 V, 8.75 C   8.47412e-16 A (0.84741 fA), resolved
        1.56 V, -40 C    7.11237e-17 A (0.071124 fA), below resolution
        1.56 V, 8.75 C   9.4369e-16 A (0.94369 fA), resolved
      configuration   sha256 0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1

Refinement
----------

The study refines the grid in rounds. Each round simulates the quarter points and the midpoint of every temperature interval at every grid supply, and the midpoint of every supply interval at every grid temperature, the last interval of each axis included. Each state there is compared with the table of the grid so far, and its error is divided by the locked ``[playback_fine]`` bound, 5% of the table's current or 10 fA, whichever is larger. A comparison is not judged where the state is below resolution at the midpoint or where the table forms no value there. A midpoint at which any judged comparison misses the bound becomes a grid line, and the next round starts. Points that an earlier round simulated are not simulated again. The study fails and names its five worst midpoints when a round at ``table.max_rounds`` (8) still misses, or when a section's grid would need more than ``table.max_lines`` (64) lines in both axes together. It also fails when a round judges none of a section's comparisons.

On the starting grid the interpolation is furthest off between 25 and 100 C, where 3862 of the 4380 misses of round 1 lay. In that round the worst midpoint was nor3_1 at 111, tt, 1.44 V and 62.5 C, where ngspice gave 163.1 fA and the starting table 469.9 fA, 188% above the simulated value and 13.1 times the bound. At that supply the state draws 83.36 fA at 25 C and 2650 fA at 100 C, and most of its current comes through VPB at all three temperatures (83.17, 152.0 and 2365 fA). Every miss of every round lay at a temperature midpoint. The worst supply midpoint of any round stood at 0.551 of the bound (nor3_1 at 111, ss, 1.50 V, 71.875 C), so the supply lines of the headers were kept.

=======  =========  ============  ===========  ========  ==================================================
 Round    Section    Compared      Not judged   Missed    Worst, as a share of the bound
=======  =========  ============  ===========  ========  ==================================================
 1        tt         6804          1360         1335      13.1, nor3_1 111 at 1.44 V, 62.5 C
 1        ff         6804          912          1767      12.4, nor3_1 111 at 1.56 V, 62.5 C
 1        ss         6804          1636         1278      13.2, nor3_1 111 at 1.44 V, 62.5 C
 2        tt         21546         1859         351       1.85, o211ai_1 1111 at 1.44 V, 53.125 C
 2        ff         21546         2465         435       1.91, o211ai_1 1111 at 1.56 V, 34.375 C
 2        ss         19440         1747         295       1.87, o211ai_1 1011 at 1.44 V, 53.125 C
 3        tt         44712         2011         0         0.621, nor3_1 000 at 1.95 V, -3.4375 C
 3        ff         51030         3089         0         0.540, nor3_1 111 at 1.50 V, 62.5 C
 3        ss         38394         1747         0         0.875, nor3_1 000 at 1.95 V, 8.75 C
=======  =========  ============  ===========  ========  ==================================================

After three rounds every section keeps the ten supplies of the headers and the temperature lines below.

=========  ======  ====================================================================================
 Section    Lines   Temperatures (C)
=========  ======  ====================================================================================
 tt         22      -40, 8.75, 25, 34.375, 39.0625, 43.75, 48.4375, 53.125, 57.8125, 62.5, 67.1875,
                    71.875, 76.5625, 81.25, 85.9375, 90.625, 95.3125, 100, 106.25, 112.5, 118.75, 125
 ff         25      -40, -23.75, -7.5, 0.625, 8.75, 12.8125, 16.875, 20.9375, 25, 29.6875, 34.375,
                    39.0625, 43.75, 48.4375, 53.125, 57.8125, 62.5, 67.1875, 71.875, 76.5625, 81.25,
                    90.625, 100, 112.5, 125
 ss         19      -40, 25, 43.75, 48.4375, 53.125, 57.8125, 62.5, 67.1875, 71.875, 76.5625, 81.25,
                    85.9375, 90.625, 95.3125, 100, 106.25, 112.5, 118.75, 125
=========  ======  ====================================================================================

Running the study
-----------------

Run it as ``.venv/bin/pileguard table`` or ``make table``. It prints a line as each deck finishes, a line for each retry of a failed op, and a line per round and section, then the report. After a run, ``build/table/`` holds these files.

=============================  ============================================================================
 File                           Content
=============================  ============================================================================
 ``table.csv``                  the long table, like ``states.csv``, at every point of each section's final
                                grid, study ``table``, after a header line with the configuration digest,
                                one with the files and overrides of the configuration and one naming the
                                grid of each section
 ``midpoints.csv``              every midpoint comparison of every round, with the simulated and tabled
                                currents, the resolution, the error over the bound and the term that set
                                it, or the reason it was not judged
 ``report.txt``                 each section's final grid, each round's comparisons, comparisons not
                                judged, misses and worst midpoint, the comparisons not judged by
                                midpoint, and the names of the figures
 ``leak_CELL_SECTION.png``      leakage against temperature of the cell's highest and lowest state
=============================  ============================================================================

The figures on this page come from the run of ``pileguard table`` at commit ``5570646`` with the configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, on ngspice with the version line ``** ngspice-45 : Circuit level simulation program``, on two workers of a shared machine. It ran 56 decks in three rounds on an empty cache in 1382.6 s, each deck in 28.8 to 102.4 s, and drew the 18 figures in 13.1 s. 26 ops failed in their decks. Solved again alone, 19 of them converged at the decks' own options, 5 with ten times the ``itl1``, and 2 with ``gmin`` ten times smaller as well.

Playback
--------

``pileguard bench playback`` runs under ``signoff run`` at each corner of the limits and plays back the table of the corner's section. Its points lie where the table never simulated: one third of the way through every interval of the final grid in supply and in temperature at once, the last interval of each axis included, and ``playback.draws`` points (16) drawn evenly over the grid with ``playback.seed`` (1). Its decks differ from the table's. Each cell has a deck of its own with a single instance, and its states are set by ``alter`` of one voltage source per input, inside a loop over temperature and supply. The models and cells come from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, as in the twin check.

The bench loads the configuration that made the table again, from the files and overrides that its header names, and refuses the table where that configuration no longer gives the digest of its first line. So its draws, seed and ngspice settings are those of the table's run. ``playback.draws`` may not exceed 1000, and a draw that lands on a grid line is drawn again, at most 100 times per point on the whole, after which the bench fails.

Every CSV that a study writes ends with a line that counts the lines above it and gives their SHA-256 (``# end of table, N lines above, sha256 ...``). ``leak``, the benches and the diff's page generator read a table only through that line, so a table cut at any byte or edited after it was written is refused with exit status 2 and the advice to run its study again. The extracted diffusion tables under ``cells/`` carry the same line. A test case written as text is sealed with ``python -m pileguard.seal FILE``.

Each state's leakage is compared with the table's value at the same point under two bounds. ``playback_worst`` is the worst error over 5% or 1 pA, the specification's bound, and ``playback_fine_worst`` the worst over 5% or 10 fA. The spec rows ``acc_playback`` and ``acc_playback_fine`` hold each to at most 1 at every corner. A comparison is not judged where the table forms no value at the point, or where the state's supply and rail readings put it below resolution. The 1 pA floor decides most judged comparisons of the first bound, so the finer bound is the one that judges the table. The bench prints how many comparisons each term of each bound decided.

The figures below come from the signoff run at commit ``f4041cb``, on the table and libraries that the runs of commit ``5570646`` above built. Every corner met both rows. Both tt corners play back the tt table at the same points, so their figures are the same. The time is the bench's own, for all six decks of the corner.

==============  ========  ==========  ============  ================  =============  =====================  ==============  ========
 Corner          Points    Compared    Not judged    playback_worst    By 5%, 1 pA    playback_fine_worst    By 5%, 10 fA    Time
==============  ========  ==========  ============  ================  =============  =====================  ==============  ========
 tt_025C_1v80    205       11070       701           0.294             637, 9732      0.575                  7877, 2492      38.4 s
 tt_025C_1v28    205       11070       701           0.294             637, 9732      0.575                  7877, 2492      37.2 s
 ff_100C_1v95    232       12528       936           0.296             1339, 10253    0.582                  8442, 3150      39.4 s
 ss_100C_1v60    178       9612        687           0.331             147, 8778      0.582                  6662, 2263      36.9 s
==============  ========  ==========  ============  ================  =============  =====================  ==============  ========

Of the 701 comparisons not judged at tt, 22 have a state below resolution, 438 lie where the table forms no value, and 241 both.

Under the finer bound the worst comparisons lay one third through an interval, each decided by 5%: nor3_1 at 111 at tt (1.48 V, 68.75 C, 272.6 fA simulated against 280.7 fA in the table), nor3_1 at 101 at ff (1.85 V, 84.38 C, 5347 against 5507 fA) and nor3_1 at 101 at ss (1.48 V, 68.75 C, 200.8 against 206.8 fA). Under 5% or 1 pA the worst were o211ai_1 at 1111 at tt (1.85 V, 96.88 C, 18.93 against 19.23 pA) and nor3_1 at 101 at ff (1.85 V, 104.2 C, 15.88 against 16.17 pA), both decided by 1 pA, and nand4_1 at 1111 at ss (1.85 V, 120.8 C, 22.57 against 22.95 pA), decided by 5%.

The planted fault ``tests/faults/table_axes_swapped.patch`` exchanges the two fractions of the interpolation, and its ``[[fault]]`` expects ``acc_playback_fine`` to fail. In the fault run of the same signoff, ``playback_fine_worst`` was 18.31 at both tt corners, 18.13 at ff_100C_1v95 and 17.84 at ss_100C_1v60, each at a drawn point. Only the drawn points can catch it. At a point one third of the way through both intervals the two fractions are equal. In the fault run the table's value at those points moved by at most 5e-8 of itself and missed no bound, while at tt 429 of the 692 judged comparisons at drawn points missed the finer bound.

Figures
-------

Each cell has one figure per section, ``leak_CELL_SECTION.png``, with its highest and its lowest state, picked by the geometric mean of the current over the grid points at which every state of the cell is resolved. Each line is the table at one grid supply, through its grid points, and a straight segment on the log axis is exactly the table between two temperature lines. The playback points are marked at the table's value there, diamonds one third through an interval and stars where drawn, in the colour of their supply. Points below resolution are left out and counted under each panel. The figure of nand4_1 at tt below comes from the same run.

.. image:: figures/leak_nand4_1_tt.png
   :alt: Leakage of nand4_1 at tt against temperature at each grid supply, state 1111 and state 0000

At 1111 the output is low and the four pfets are off with their drains at 0 V. In ``table.csv`` of the same run, the VPB current of that state at 1.80 V is 5996 fA at -40 and 25 C, 6037 fA at 62.5 C, 7340 fA at 100 C and 15.81 pA at 125 C. At 25 C that is four times the 1499.8 fA n-well current of one off pfet_01v8_hvt in the cells study within 0.04%, and ``tests/test_reference_well.py`` finds 1499 fA of that pfet's well current to be gate-induced drain leakage. At -40 C the VPB current is 56.51 fA at 1.28 V and 15.12 pA at 1.95 V. The VPWR current, through the sources of the off pfets, is under 100 aA at -40 C and 1.80 V, 18.28 fA at 25 C, 962.0 fA at 62.5 C and 132.5 pA at 125 C. The state's leakage is therefore flat with temperature until the VPWR current overtakes the VPB current, between 62.5 and 100 C at 1.80 V, and rises steeply above that. At 0000 the four nfets are off in series, and the ten supply lines lie close together, from about 1 fA at 8.75 C to 15.58 to 16.75 pA at 125 C. Below resolution are 24 of its grid points: nine of the ten at -40 C, and some at 8.75 to 39.0625 C where the state draws about 1 to 15 fA.
