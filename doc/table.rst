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

At every grid point the study simulates each state of each cell and the reference devices of the cells study, in the decks of the cells study (54 states and two reference devices in one deck) at other operating points. A table deck holds at most ``table.points_per_deck`` points (60), spread evenly over the fewest decks, with the temperature as the outer loop. ngspice solves each ``op`` afresh, so a state gives the same number at one point whatever other points its deck holds. The supplies and temperatures of the default cells study lie on the starting grid, so a value of the written Liberty and the table's value at the same corner are one number. ``tests/test_table.py::test_cells_study_and_table_give_one_number`` runs the cells deck of tt and a table deck that shares one of its points, and compares the leakage power of all 54 states there to the last bit.

Interpolation
-------------

Between grid lines the table is linear in the natural log of the current, in supply and in temperature. For a point at fraction s of the way from supply line i to i+1 and fraction t from temperature line j to j+1,

    ln I = (1 - s)(1 - t) ln I(i, j) + s (1 - t) ln I(i+1, j) + (1 - s) t ln I(i, j+1) + s t ln I(i+1, j+1)

The top line of each axis closes its last interval, and a point outside the grid in either axis is refused. A current that rises exponentially with temperature is therefore reproduced exactly between two lines. The table refuses a state that lacks a grid point, holds one twice or draws a current at or below zero, because the log of the current needs a current above zero. A written table is also refused when its rows cover other lines than the grid that its header names, so a table that lost a whole line is not read as a coarser one. Only the cell states are interpolated, and the reference devices stay in ``table.csv`` for the stacking factor at the grid points.

``pileguard leak`` prints the table's value at any point of the grid::

    $ .venv/bin/pileguard leak nand4_1 0111 --section tt --supply 1.5 --temp 30
    nand4_1 0111 at tt, 1.5 V, 30 C
      leakage current 1.32054e-13 A (132.05 fA)
      leakage power   1.98081e-13 W
      grid cell       1.44 to 1.56 V, 25 to 34.375 C, linear in the log of the current
      configuration   sha256 8efe63c954902d1466247cdfc8752c22cdc8a87e34af7fddef7eb759aca3a121

The power is the current times the supply, as in the written Liberty. The last line is the digest of the configuration that wrote the table, from its first line.

Refinement
----------

The study refines the grid in rounds. Each round simulates the midpoint of every interval of each axis, the last interval included: a temperature midpoint at every supply line and a supply midpoint at every temperature line. Each state there is compared with the table of the grid so far, and its error is divided by the locked ``[playback_fine]`` bound, 5% of the table's current or 10 fA, whichever is larger. A midpoint at which any state of any cell misses the bound becomes a grid line, and the next round starts. Points that an earlier round simulated are not simulated again. The study fails and names its five worst midpoints when a round at ``table.max_rounds`` (8) still misses, or when a section's grid would need more than ``table.max_lines`` (64) lines in both axes together.

On the starting grid the interpolation is far off between 25 and 100 C, where the leakage of many states turns from a floor that does not move with temperature to a channel current that rises exponentially with it (nand4_1 at 1111 under Figures below is one). In round 1 the worst midpoint was o211ai_1 at 1011, tt, 1.56 V and 62.5 C, where ngspice gave 1.107 pA and the starting table 2.774 pA, 151% above the simulated value and 12.0 times the bound. Every miss of every round lay at a temperature midpoint. The worst supply midpoint in any round stood at 0.54 of the bound, so the supply lines of the headers were kept as they are.

=======  =========  ============  ========  =============================================
 Round    Section    Compared      Missed    Worst, as a share of the bound
=======  =========  ============  ========  =============================================
 1        tt         3564          721       12.0, o211ai_1 1011 at 1.56 V, 62.5 C
 1        ff         3564          774       12.0, nor3_1 011 at 1.56 V, 62.5 C
 1        ss         3564          629       12.5, nand4_1 1111 at 1.28 V, 62.5 C
 2        tt         6642          442       6.26, o211ai_1 1011 at 1.28 V, 43.75 C
 2        ff         6642          688       6.04, nand4_1 1111 at 1.28 V, 8.75 C
 2        ss         6642          339       4.68, nand4_1 1111 at 1.44 V, 81.25 C
 3        tt         9720          167       1.77, o211ai_1 1011 at 1.44 V, 53.125 C
 3        ff         10746         226       1.89, o211ai_1 1111 at 1.56 V, 34.375 C
 3        ss         9720          55        1.58, nand4_1 1111 at 1.35 V, 71.875 C
 4        tt         13824         0         0.665, nor3_1 000 at 1.95 V, -23.75 C
 4        ff         15876         0         0.921, nand4_1 1111 at 1.35 V, 0.625 C
 4        ss         11772         0         0.830, nand4_1 1111 at 1.35 V, 53.125 C
=======  =========  ============  ========  =============================================

After four rounds every section keeps the ten supplies of the headers and the temperature lines below.

=========  ======  ====================================================================================
 Section    Lines   Temperatures (C)
=========  ======  ====================================================================================
 tt         14      -40, -7.5, 8.75, 25, 34.375, 43.75, 53.125, 62.5, 71.875, 81.25, 90.625, 100, 112.5, 125
 ff         16      -40, -23.75, -7.5, 8.75, 16.875, 25, 34.375, 43.75, 53.125, 62.5, 71.875, 81.25, 90.625,
                    100, 112.5, 125
 ss         12      -40, -7.5, 8.75, 25, 43.75, 62.5, 71.875, 81.25, 90.625, 100, 112.5, 125
=========  ======  ====================================================================================

Running the study
-----------------

Run it as ``.venv/bin/pileguard table`` or ``make table``. It prints a line as each deck finishes and a line per round and section, then the report. After a run, ``build/table/`` holds these files.

=============================  ============================================================================
 File                           Content
=============================  ============================================================================
 ``table.csv``                  the long table, like ``states.csv``, at every point of each section's final
                                grid, study ``table``, after a header line with the configuration digest
                                and one naming the grid of each section
 ``midpoints.csv``              every midpoint comparison of every round, with the simulated and tabled
                                currents, the error over the bound and the term that set it
 ``report.txt``                 each section's final grid, each round's comparisons, misses and worst
                                midpoint, and the names of the figures
 ``leak_CELL_SECTION.png``      leakage against temperature of the cell's highest and lowest state
=============================  ============================================================================

The figures on this page come from the run of ``pileguard table`` in ``bash .ci/run`` on a fresh clone at commit ``2d38760``, with the configuration ``default``, SHA-256 ``8efe63c954902d1466247cdfc8752c22cdc8a87e34af7fddef7eb759aca3a121``. It ran 24 decks of the three sections on an empty cache in 161.3 s on two workers, each deck of 43 to 58 points in 9.3 to 14.6 s, and drew the 18 figures in 5.0 s. The rerun from the cache took 10.0 s and wrote the same bytes in every file. The tt section alone, run with ``sections = ["tt"]`` at commit ``accd9c8`` on an empty cache, took 48.7 s for its eight decks and 3.3 s from the cache.

Playback
--------

``pileguard bench playback`` runs under ``signoff run`` at each corner of the limits and plays back the table of the corner's section. Its points lie where the table never simulated: one third of the way through every interval of the final grid in supply and in temperature at once, the last interval of each axis included, and ``playback.draws`` points (16) drawn evenly over the grid with ``playback.seed`` (1). Its decks differ from the table's. Each cell has a deck of its own with a single instance, and its states are set by ``alter`` of one voltage source per input, inside a loop over temperature and supply. The models and cells come from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, as in the twin check.

Each state's leakage is compared with the table's value at the same point under two bounds. ``playback_worst`` is the worst error over 5% or 1 pA, the specification's bound, and ``playback_fine_worst`` the worst over 5% or 10 fA. The spec rows ``acc_playback`` and ``acc_playback_fine`` hold each to at most 1 at every corner. Nearly every state lies below 20 pA, so the 1 pA floor decides most comparisons of the first bound, and a table of zeros would meet it. The finer bound is the one that judges the table, and the bench prints how many comparisons each term of each bound decided.

In the signoff run of the same ``bash .ci/run``, every corner met both rows. Both tt corners play back the tt table at the same points, so their figures are the same. The time is the bench's own, for all six decks of the corner.

================  ========  ===========  ==============  ======================  ===================  =======================  ======
 Corner            Points    Compared     playback_worst  Decided by 5%, by 1 pA  playback_fine_worst  Decided by 5%, by 10 fA  Time
================  ========  ===========  ==============  ======================  ===================  =======================  ======
 tt_025C_1v80      133       7182         0.454           140, 7042               0.775                4172, 3010               7.6 s
 tt_025C_1v28      133       7182         0.454           140, 7042               0.775                4172, 3010               6.5 s
 ff_100C_1v95      151       8154         0.454           1139, 7015              0.918                5576, 2578               7.6 s
 ss_100C_1v60      115       6210         0.408           3, 6207                 0.911                2912, 3298               6.0 s
================  ========  ===========  ==============  ======================  ===================  =======================  ======

Under the finer bound the worst comparisons lay one third through an interval: o211ai_1 at 1011 at tt (1.48 V, 56.25 C, 578.2 fA simulated against 601.6 fA in the table, decided by 5%), nand4_1 at 1111 at ff (1.303 V, -2.08 C, 149.3 against 158.5 fA, decided by 10 fA) and nor3_1 at 111 at ss (1.48 V, 104.2 C, 195.0 against 204.3 fA, decided by 5%). Under 5% or 1 pA the worst were o211ai_1 at 1111 at tt (1.85 V, 104.2 C, 23.40 against 23.95 pA) and nand4_1 at 1111 at ff (1.85 V, 46.88 C, 19.55 against 20.01 pA), both decided by 5%, and nand4_1 at 1111 at ss (1.85 V, 116.7 C, 12.98 against 13.39 pA), decided by 1 pA.

The planted fault ``tests/faults/table_axes_swapped.patch`` exchanges the two fractions of the interpolation, and its ``[[fault]]`` expects ``acc_playback_fine`` to fail. In the fault run of the same signoff, ``playback_fine_worst`` was 18.36 at both tt corners, 17.79 at ff_100C_1v95 and 19.72 at ss_100C_1v60, each at a drawn point (nor3_1 at 111, 1.917 V and 44.45 C). Only the drawn points can catch it. At a point one third of the way through both intervals the two fractions are equal, so the exchange reads the same value there.

Figures
-------

Each cell has one figure per section, ``leak_CELL_SECTION.png``, with its highest and its lowest state, picked by the mean of the log of the current over the grid. Each line is the table at one grid supply, through its grid points, and a straight segment on the log axis is exactly the table between two temperature lines. The playback points are marked at the table's value there, diamonds one third through an interval and stars where drawn, in the colour of their supply. The figure of nand4_1 at tt below comes from the same run at commit ``2d38760``.

.. image:: figures/leak_nand4_1_tt.png
   :alt: Leakage of nand4_1 at tt against temperature at each grid supply, state 1111 and state 0000

At 1111 the output is low and the four pfets are off with their drains at 0 V. In ``table.csv`` of the same run, the VPB current of that state is 96.5 fA at 1.28 V, 6036 fA at 1.80 V and 15.16 pA at 1.95 V, the same at -40, 25 and 125 C within 0.1 fA. At 1.80 V that is four times the 1509 fA of one off pfet_01v8_hvt's n-well, which ``tests/test_reference_well.py`` shows to be almost all gate-induced drain leakage. The VPWR current, the channel of the off pfets, is 0.009 fA at -40 C and 1.80 V and 132.5 pA at 125 C, so the state's leakage is flat with temperature until the channel overtakes the well current, and rises exponentially above that. At 0000 the four nfets are off in series, and the ten supply lines lie close together from about 10 fA at -40 C to 1.06 pA at 125 C.
