Cells
=====

``pileguard cells`` simulates every input state of each configured hd cell and gives its leakage and its stacking factor Xs, as Table 1 and figure 3 of "Topological Analysis for Leakage Prediction of Digital Circuits" (Jiang, Tiwari, de la Iglesia, Sinha, section 2.2) give them for a 4-input NAND. The default configuration runs six cells at the sections tt, ff and ss, at 1.80 and 1.28 V, and at -40, 25 and 100 C.

Describing a cell
-----------------

Each cell is described once, in ``cells/sky130_fd_sc_hd.toml``, by its Liberty ``function`` and its pull-down network as a series-parallel expression. ``*`` joins series terms, which run from the output to VGND, and ``+`` joins parallel branches. The pull-up network is the dual of the pull-down network. Where the kit stacks its pfets in another order than the dual gives, ``pull_up`` names the pull-up network in series terms from the output to VPWR.

============  ========================  =========================  =========================
 Cell          Function                  ``pull_down``              ``pull_up``
============  ========================  =========================  =========================
 inv_1         ``!A``                    ``A``                      dual
 nand2_1       ``!(A&B)``                ``A * B``                  dual
 nand4_1       ``!(A&B&C&D)``            ``A * B * C * D``          dual
 nor3_1        ``!(A|B|C)``              ``A + B + C``              ``C * B * A``
 a21oi_1       ``!((A1&A2)|B1)``         ``A1 * A2 + B1``           ``B1 * (A1 + A2)``
 o211ai_1      ``!((A1|A2)&B1&C1)``      ``C1 * B1 * (A1 + A2)``    ``C1 + B1 + A2 * A1``
============  ========================  =========================  =========================

The flavour, width and length of each device are read from the kit's SPICE of the same cell, device by device on the same input and network, so each generated cell is sized like the kit's ``_1`` cell. In the six cells every nfet is an ``nfet_01v8`` of W = 0.65 um and every pfet a ``pfet_01v8_hvt`` of W = 1.0 um, both with L = 0.15 um. Each device also carries the drain and source area and perimeter (``ad``, ``as``, ``pd``, ``ps``) of the same device in magic's netlist of the kit's layout, as ``cells/sky130_fd_sc_hd_diffusion.csv`` gives them (README, section Diffusion geometry). The study writes each generated subcircuit to ``build/cells/`` and its Verilog model to ``build/verilog/``. A cell whose networks disagree with its function at any state is refused before any deck runs.

Vectors list the inputs in the kit's pin order, so ``0001`` on nand4_1 is A = 0, B = 0, C = 0, D = 1. In the generated nand4_1 the nfet on A sits at the output and the nfet on D at VGND.

Reference current and Xs
------------------------

A leakage deck holds one instance of each of its cells and the reference devices, at most ``deck.max_instances`` (8) in all, so the six default cells run in one deck a section. Each cell instance is fed by a supply source of its own, which is switched on for that cell's states alone, so the other cells sit at 0 V meanwhile. The inputs of the powered cell are set by ``alter`` for each state, and VPWR, VPB, VGND and VNB of every instance go through a zero-volt source of their own. The leakage I(v) of state v is the current delivered by VPWR and VPB together, its supply reading. The current returned through VGND and VNB, its rail reading, is recorded apart.

The deck also holds one off device of every flavour and size that the cells use, with the contacted diffusion of a device of that flavour and size drawn by magic on both sides (0.1885 um² and 1.88 um for the nfet, 0.29 um² and 2.58 um for the pfet). An off nfet has its drain at the supply and its source, gate and bulk at 0 V, and its leakage is its drain current. An off pfet has its source, gate and n-well at the supply and its drain at 0 V, and its leakage is its source current plus its n-well current, as in a cell. The reference current I_ref of a cell is the sum of these leakages over the cell's devices, taken at the same operating point as the states. For nand4_1 it is four off nfets and four off pfets.

The supply and rail readings of a state must agree, because the current that enters the cell also leaves it. Where they differ by more than the larger of 100 aA and 1% of the larger reading, or where the supply reading is under 100 aA, the state is below resolution. Its readings stand raw in ``states.csv`` with ``below`` in the ``resolution`` column, and it gets no Xs. A cell whose reference takes in a device current under 100 aA gets no Xs at that operating point.

``tests/test_resolution.py`` shows what the rail reading guards against. It reads nand4_1 at 0111 (tt, 1.80 V, -40 C, default options) in a deck of its own and in the deck of the six cells. Run at commit ``20def02``, it printed VGND and VNB at 283.3535 aA and 2.0363 aA in both decks, VPWR at 291.4335 and 290.5662 aA, and VPB at 76.3278 and 55.5112 aA, which are 11 and 8 whole steps of 2^-57 A (6.9 aA). BSIM4's own well terms of the four pfets (``ibd``, ``ibs``, ``igidl``, ``igisl``, ``igb``, ``isub``) sum to -1.9e-30 A and -5.5e-30 A there. The VPB reading of such a state is therefore the solver's rounding, not a current of the cell.

Xs of a state is I_ref / I(v). Where every device has one I_off per micron this is the paper's equation 3. Table 1 gives, per cell and operating point, the least and the greatest Xs of the resolved states with their vectors (``xs_min``, ``xs_max``), and ``xs_avg``, which is I_ref over the mean of I(v) over the equiprobable states. Where other resolved states draw within the resolution of an extreme's current (the larger of 100 aA and 1% of the larger current), the extreme is a tie of all of them: the vector column of ``states.csv`` joins their vectors with ``/``, and the report writes ``tie of N`` and lists the vectors below its table. Where no state of the cell is resolved, both read not judged (``n.j.``), and ``xs_avg`` stands only where every state is resolved.

Running the study
-----------------

Run it as ``.venv/bin/pileguard cells`` after ``make venv``, or as ``make cells``. ``--config FILE`` lays a configuration over ``configs/default.toml``. The study prints a line as each deck finishes, and a line for each retry of a failed op (README, section Runs, failures and the cache), then the report. After a run, ``build/cells/`` holds these files.

==============================  ============================================================================
 File                            Content
==============================  ============================================================================
 ``states.csv``                  the long results table, with every terminal current, output voltage,
                                 Xs and Table 1 value, and the resolution of each state
 ``report.txt``                  Table 1 of every cell at every section, supply and temperature, the state
                                 currents at the operating points of ``lib_corners``, and the names of
                                 the figures
 ``xs_CELL_SECTION.png``         Xs of every vector of one cell at one section, one series per supply
                                 and temperature
 ``sky130_fd_sc_hd__CELL.sp``    the generated subcircuit
==============================  ============================================================================

The first line of ``states.csv`` and of the report names the configuration and its SHA-256, and each figure carries the same line as a footer. The report fails when a Table 1 value of any cell at any operating point is missing or stands twice in the table. The figures fail when an Xs of any vector is missing or stands twice, or is not a positive number although its state is resolved. A figure leaves the states below resolution out and says how many it left. A rerun from the cache writes the same bytes in every file, the figures included.

The run quoted on this page is ``pileguard lib`` followed by ``pileguard convergence``, both at commit ``5570646`` with the configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, on ngspice with the version line ``** ngspice-45 : Circuit level simulation program``, on two workers of a shared machine. ``pileguard lib`` ran the study on an empty cache in 64.4 s, 9.5 s of it drawing the 18 figures, and ``pileguard convergence`` ran it again from the cache in 11.0 s, 9.1 s of it drawing. In the first run, three ops failed in their decks, all nor3_1 at 111 and -40 C (at tt at both supplies and at ss at 1.28 V). Solved again alone at the deck's options they failed again, and with ten times the ``itl1`` they converged.

In that run 210 of the 972 states were below resolution. 194 of them lie at -40 C, and the other 16 at 1.28 V and 25 C (6 at tt, 10 at ss). No state at 100 C, and none at 1.80 V and 25 C, was below resolution. At ss and -40 C the reference nfet draws 74.6 aA at 1.80 V and 36.4 aA at 1.28 V, so no cell has an Xs there.

Table 1 of the six cells
------------------------

The table gives Table 1 at tt, 1.80 V and 25 C from the run above, where every state of the six cells is resolved. Currents are in fA. The vectors of the three ties come from ``pileguard lib`` at commit ``bbf55cf`` on the same configuration, whose every value in ``states.csv`` equals the run above. In the report's detail table of that run the tied states of nor3_1 and a21oi_1 draw 1500 to 1504 fA and those of o211ai_1 4508 and 4512 fA, of which VPB (the n-well of the off pfets) delivers all but 0.2 to 14 fA.

==========  ========  ===================  ========  ========  ========  ========
 Cell        Xs min    vector               Xs max    vector    Xs avg    I_ref
==========  ========  ===================  ========  ========  ========  ========
 inv_1       1.076     1                    14.21     0         2.000     1618
 nand2_1     1.076     11                   331.1     00        4.022     3236
 nand4_1     1.076     1111                 1494      0000      15.99     6473
 nor3_1      3.227     001/011/101/111      87.50     100       5.939     4855
 a21oi_1     3.227     001/011/101/111      40.10     110       5.809     4855
 o211ai_1    1.435     0111/1111            877.1     0000      8.001     6473
==========  ========  ===================  ========  ========  ========  ========

The nand4_1 row beside the 4-input NAND of the paper (section 2.2) is a comparison, not a pass mark.

==========================  ========  ========  ========  ========  ========
 Source                      Xs min    vector    Xs max    vector    Xs avg
==========================  ========  ========  ========  ========  ========
 paper, Table 1              1.75      1111      70.02     0000      9.95
 nand4_1, run above          1.076     1111      1494      0000      15.99
==========================  ========  ========  ========  ========  ========

The state currents of the report's detail table at this point show where the values come from.

* The reference is 93.0% pfet current. One off pfet_01v8_hvt draws 1504 fA (1499.8 fA from its n-well and 4.57 fA from its source) and one off nfet_01v8 draws 113.9 fA, so I_ref is 4 x 113.9 + 4 x 1504 = 6473 fA.
* At 1111 the four off pfets draw 6015 fA, 5997 fA of it from VPB. That is 0.04% below four times the reference pfet's leakage, so Xs min is close to I_ref over its pfet part.
* At 0000 the state draws 4.332 fA, the least of the 16 states, so the greatest Xs lies at the vector where the paper finds it. The next state, 0001, draws 5.675 fA, 1.343 fA more. The convergence sample, alone at ``gmin=1e-21 itl1=10000 reltol=1e-5``, reads 4.322 fA and 5.688 fA for the two, both within its bound (README, section Convergence sample of the cells). The readings of 0000 lie 90.8 aA apart, the closest of the 16 states to the 100 aA limit of resolution.
* The greatest Xs is 1389 times the least, where the paper gives a factor of about 40.
* The mean current of the 16 states is 404.7 fA, and the state 1111 gives 92.9% of it. The mean of the other 15 states is 30.68 fA.

The cells study before every device carried its diffusion geometry (configuration SHA-256 ``8efe63c954902d1466247cdfc8752c22cdc8a87e34af7fddef7eb759aca3a121``, options ``gmin=1e-18 reltol=1e-4``) gave nand4_1 at this point 30.99 fA at 0000, 30.92 fA at 0001 and 6054 fA at 1111, and its greatest Xs was 211.7 at 0001. Against that run the states 0000 to 1110 draw 0.12 to 0.93 times their former current, and 1111 draws 0.7% less. The two runs differ in their options and decks as well as in the geometry, so the comparison does not divide the change among them. ``tests/test_junction.py`` computes the reverse current of the drain of nand4_1's A nfet on Y (0.195 um², 1.90 um, tt, 1.8 V, 25 C) from the model card as 0.6924 fA, and ngspice's ``ibd`` reads 0.6942 fA, the rest being gmin across the junction. A pfet drain without area or perimeter reads 10.0 fA in ``tests/test_reference_well.py``, at both 25 and 100 C.

Figure 3 of nand4_1
-------------------

The figure below is ``build/cells/xs_nand4_1_tt.png`` of the run above, copied into ``doc/figures/``. It shows Xs of every vector of nand4_1 on a log axis, with the vectors grouped by the number of inputs at 1, as figure 3 of the paper does. Each line is one supply and temperature of the run, and dashed lines mark the group boundaries. The 31 states below resolution at tt are left out (11 at 1.80 V and -40 C, 15 at 1.28 V and -40 C and 5 at 1.28 V and 25 C), and the figure gives their number.

The paper finds Xs almost independent of which devices are on while their number stays the same. At 1.80 V and 25 C the four vectors with one input at 1 lie between 1069 (0100) and 1141 (0001), the six with two inputs at 1 between 607.2 (0110) and 648.9 (0011), and the four with three between 56.80 (0111) and 77.09 (1110). These groups therefore spread by 1.07, 1.07 and 1.36 times.

.. figure:: figures/xs_nand4_1_tt.png
   :alt: Xs per vector of nand4_1 at tt

   Xs per vector of nand4_1 at tt, 1.80 V and 1.28 V, -40, 25 and 100 C, with 31 states below resolution left out. Made by ``pileguard lib`` at commit ``5570646``, configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, ngspice ``** ngspice-45 : Circuit level simulation program``.

Leakage by mechanism
--------------------

The study runs every state again in a mechanism deck, which prints BSIM4's own terms of every device, and splits each state's current into channel, GIDL, junction and impact-ionisation current (README, section Leakage by mechanism). The channel current is the ``id`` of the off device nearest the supply, and the other three are the terms of the diffusions that the supply feeds directly. The figures and tables below come from the run of ``pileguard lib`` at commit ``6dd239c`` with the configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``. Its mechanism decks print the same terminal readings as its leakage decks (``tests/test_mechanism.py`` holds the two equal), and its Table 1 of the supply current at tt, 1.80 V and 25 C reads as the table above.

The table gives the split of nand4_1 at tt, 1.80 V and 25 C in fA, with (b) marking a term below resolution. With the output high, the off nfet at the output carries the channel current, and the drain junctions at the output add 0.69 to 2.10 fA, more where more nfets are on and their diffusions join the output. At 1111 the four off pfets carry 18.3 fA of channel current, and the GIDL of their drains at the output, 5996 fA, sets the state's leakage.

========  ==========  ==========  ============  ==========  ==============
Vector    Supply      Channel     GIDL          Junction    Impact
========  ==========  ==========  ============  ==========  ==============
0000      4.332       3.546       0 (b)         0.6942      0.001476 (b)
0001      5.675       4.903       0 (b)         0.6942      0.002154 (b)
0010      5.764       4.991       0 (b)         0.6942      0.002199 (b)
0011      9.975       9.207       0 (b)         0.6942      0.004485 (b)
0100      6.057       5.284       0 (b)         0.6942      0.00235 (b)
0101      10.32       9.546       0 (b)         0.6942      0.004678 (b)
0110      10.66       9.884       0 (b)         0.6942      0.004871 (b)
0111      114         113.1       0 (b)         0.6942      0.08161 (b)
1000      6.034       4.741       0 (b)         1.228       0.0005494 (b)
1001      10.15       8.85        0 (b)         1.228       0.001049 (b)
1010      10.45       9.176       0 (b)         1.228       0.001089 (b)
1011      87.47       86.19       0 (b)         1.228       0.01078 (b)
1100      10.51       8.806       0 (b)         1.665       0.000818 (b)
1101      84.88       83.16       0 (b)         1.665       0.007974 (b)
1110      83.97       81.8        0 (b)         2.102       0.006917 (b)
1111      6015        18.28       5996          0.5341      0.0001055 (b)
========  ==========  ==========  ============  ==========  ==============

Beside Table 1 of the supply current, the report ``build/cells/mechanism.txt`` gives Table 1 of the channel current, which is the quantity of the paper's stacking factor: Xs = I_ref / I_channel with I_ref the sum of the reference devices' ``id``. At tt, 1.80 V and 25 C, with the vector of each extreme in parentheses:

==========  ==================  ====================  ==================  ========================
Cell        Supply least Xs     Supply greatest Xs    Channel least Xs    Channel greatest Xs
==========  ==================  ====================  ==================  ========================
inv_1       1.076 (1)           14.21 (0)             1.04 (0)            25.75 (1)
nand2_1     1.076 (11)          331.1 (00)            2.081 (01)          25.77 (tie of 00, 11)
nand4_1     1.076 (1111)        1494 (0000)           4.162 (0111)        132.8 (0000)
nor3_1      3.227 (tie of 4)    87.5 (100)            1.04 (000)          1810 (111)
a21oi_1     3.227 (tie of 4)    40.1 (110)            1.561 (010)         471.4 (111)
o211ai_1    1.435 (tie of 2)    877.1 (0000)          2.886 (0011)        76.34 (0000)
==========  ==================  ====================  ==================  ========================

The GIDL of off pfets whose drain sits at the low output sets the supply current of the output-low states, and on the supply current the least Xs of inv_1, nand2_1 and nand4_1, 1.076, falls at the state whose pfets are all off. On the channel current alone, nand4_1's greatest Xs is 132.8 at 0000 against 1494 on the supply current, and nor3_1's is 1810 at 111, its three off pfets in series.

.. figure:: figures/mechanism_nand4_1_tt.png
   :alt: Supply current of nand4_1 by mechanism at tt

   Supply current of every state of nand4_1 by mechanism at tt, 1.80 V and 1.28 V, -40, 25 and 100 C, terms below resolution left out. Made by ``pileguard lib`` at commit ``6dd239c`` with the configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``, ngspice ``** ngspice-45 : Circuit level simulation program``.
