Cells
=====

``pileguard cells`` simulates every input state of each configured hd cell and gives its leakage and its stacking factor Xs, as Table 1 and figure 3 of "Topological Analysis for Leakage Prediction of Digital Circuits" (Jiang, Tiwari, de la Iglesia, Sinha, section 2.2) give them for a 4-input NAND. The default configuration runs six cells at the sections tt, ff and ss, at 1.80 and 1.28 V, and at -40, 25 and 100 C.

Describing a cell
-----------------

Each cell is described once, in ``cells/sky130_fd_sc_hd.toml``, by its Liberty ``function`` and its pull-down network as a series-parallel expression. ``*`` joins series terms, which run from the output to VGND, and ``+`` joins parallel branches. The pull-up network is the dual of the pull-down network. Where the kit stacks its pfets in another order than the dual gives, ``pull_up`` names the pull-up network in series terms from the output to VPWR.

==========  ========================  =======================  ======================
 Cell        Function                  ``pull_down``            ``pull_up``
==========  ========================  =======================  ======================
 inv_1       ``!A``                    ``A``                    dual
 nand2_1     ``!(A&B)``                ``A * B``                dual
 nand4_1     ``!(A&B&C&D)``            ``A * B * C * D``        dual
 nor3_1      ``!(A|B|C)``              ``A + B + C``            ``C * B * A``
 a21oi_1     ``!((A1&A2)|B1)``         ``A1 * A2 + B1``         ``B1 * (A1 + A2)``
 o211ai_1    ``!((A1|A2)&B1&C1)``      ``C1 * B1 * (A1 + A2)``  ``C1 + B1 + A2 * A1``
==========  ========================  =======================  ======================

The flavour, width and length of each device are read from the kit's SPICE of the same cell, device by device on the same input and network, so each generated cell is sized like the kit's ``_1`` cell. In the six cells every nfet is an ``nfet_01v8`` of W = 0.65 um and every pfet a ``pfet_01v8_hvt`` of W = 1.0 um, both with L = 0.15 um. The study writes each generated subcircuit to ``build/cells/`` and its Verilog model to ``build/verilog/``. A cell whose networks disagree with its function at any state is refused before any deck runs.

Vectors list the inputs in the kit's pin order, so ``0001`` on nand4_1 is A = 0, B = 0, C = 0, D = 1. In the generated nand4_1 the nfet on A sits at the output and the nfet on D at VGND.

Reference current and Xs
------------------------

Each state is one instance of the cell with its inputs at the supply or at 0 V, and VPWR, VPB, VGND and VNB each go through a zero-volt source of their own. The leakage I(v) of state v is the current delivered by VPWR and VPB together. The currents returned through VGND and VNB are recorded apart.

The deck of each section also holds one off device of every flavour and size that the cells use. An off nfet has its drain at the supply and its source, gate and bulk at 0 V, and its leakage is its drain current. An off pfet has its source, gate and n-well at the supply and its drain at 0 V, and its leakage is its source current plus its n-well current, as in a cell. The reference current I_ref of a cell is the sum of these leakages over the cell's devices, taken at the same operating point as the states. For nand4_1 it is four off nfets and four off pfets.

Xs of a state is I_ref / I(v). Where every device has one I_off per micron this is the paper's equation 3. Table 1 gives, per cell and operating point, the least and the greatest Xs with their vectors (``xs_min``, ``xs_max``), and ``xs_avg``, which is I_ref over the mean of I(v) over the equiprobable states. Where two states tie, the first in vector order is picked. A state whose current is not positive has no Xs, and the study then fails and names the cell, state and operating point.

Running the study
-----------------

Run it as ``.venv/bin/pileguard cells`` after ``make venv``, or as ``make cells``. ``--config FILE`` lays a configuration over ``configs/default.toml``. The study prints a line as each deck finishes, then the report. After a run, ``build/cells/`` holds these files.

==============================  ============================================================================
 File                            Content
==============================  ============================================================================
 ``states.csv``                  the long results table, with every terminal current, output voltage,
                                 Xs and Table 1 value
 ``report.txt``                  Table 1 of every cell at every section, supply and temperature, the state
                                 currents at the operating points of ``lib_corners``, and the names of
                                 the figures
 ``xs_CELL_SECTION.png``         Xs of every vector of one cell at one section, one series per supply
                                 and temperature
 ``sky130_fd_sc_hd__CELL.sp``    the generated subcircuit
==============================  ============================================================================

The first line of ``states.csv`` and of the report names the configuration and its SHA-256, and each figure carries the same line as a footer. The report fails when a Table 1 value of any cell at any operating point is missing or stands twice in the table, and the figures fail when an Xs of any vector is missing, stands twice or is not positive. A rerun from the cache writes the same bytes in every file, the figures included.

In the run below the study took 49.5 s on an empty cache on a shared machine, 9.1 s of it drawing the 18 figures. A rerun from the cache took 9.8 s, 8.4 s of it drawing, and wrote the same bytes in every file.

Table 1 of the six cells
------------------------

The table gives Table 1 at tt, 1.80 V and 25 C from the run made by the command ``pileguard cells`` at commit ``d48e16c`` with the configuration ``default``, SHA-256 ``a5fbe94a2483b85cef3e45d4d6092e20075e6bd01e96368370bfa9ef201716e5``, on ngspice with the version line ``** ngspice-45 : Circuit level simulation program``. Currents are in fA.

==========  ========  ========  ========  ========  ========  ========
 Cell        Xs min    vector    Xs max    vector    Xs avg    I_ref
==========  ========  ========  ========  ========  ========  ========
 inv_1       1.081     1         13.29     0         2.000     1637
 nand2_1     1.081     11        100.6     00        3.970     3274
 nand4_1     1.081     1111      211.7     0001      14.82     6547
 nor3_1      3.244     001       51.81     110       5.853     4910
 a21oi_1     3.244     001       31.85     110       5.735     4910
 o211ai_1    1.442     0111      208.3     0000      7.829     6547
==========  ========  ========  ========  ========  ========  ========

The nand4_1 row beside the 4-input NAND of the paper (section 2.2) is a comparison, not a pass mark.

==========================  ========  ========  ========  ========  ========
 Source                      Xs min    vector    Xs max    vector    Xs avg
==========================  ========  ========  ========  ========  ========
 paper, Table 1              1.75      1111      70.02     0000      9.95
 nand4_1, run above          1.081     1111      211.7     0001      14.82
==========================  ========  ========  ========  ========  ========

The state currents of the report's detail table at this point show where the values come from.

* The reference is 92.5% pfet current. One off pfet_01v8_hvt draws 1514 fA and one off nfet_01v8 123.2 fA, so I_ref is 4 x 123.2 + 4 x 1514 = 6547 fA.
* At 1111 the four off pfets draw 6054 fA, 6036 fA of it from VPB. That is four times the reference pfet's leakage to within 0.002%, so Xs min is I_ref over its pfet part.
* At 0000 the state draws 30.99 fA, a quarter of one off nfet's 123.2 fA. The greatest Xs lies at 0001, whose 30.92 fA is 0.064 fA (0.21%) below the current at 0000. That is less than the 100 aA that the stack matrix takes as the solver's resolution (see the Stack matrix page, section Resolution), so the run does not settle which of the two vectors leaks least. The convergence sample adds to the doubt: alone at ``gmin=1e-21 reltol=1e-6`` the state 0000 draws 30.77 fA, 0.69% below the six-cell deck's value, which is one of the misses on ``signoff/pending`` (README, section Convergence sample of the cells). In ``tests/test_resolution.py`` two copies of nand4_1 at 0111 in one deck at -40 C read leakages 0.106 fA apart, all of it in their VPB currents, which ngspice resolves in steps of 2^-57 A. The pfets' own well terms in BSIM4 sum to -6.7e-23 A there, so these VPB readings are the solver's rounding.
* The greatest Xs is 196 times the least, where the paper gives a factor of about 40.
* The mean current of the 16 states is 441.8 fA, and the state 1111 gives 85.6% of it. The mean of the other 15 states is 67.66 fA.

Figure 3 of nand4_1
-------------------

The figure below is ``build/cells/xs_nand4_1_tt.png`` of the run above, copied into ``doc/figures/``. It shows Xs of every vector of nand4_1 on a log axis, with the vectors grouped by the number of inputs at 1, as figure 3 of the paper does. Each line is one supply and temperature of the run. Dashed lines mark the group boundaries.

The paper finds Xs almost independent of which devices are on while their number stays the same. At 1.80 V and 25 C the four vectors with one input at 1 lie between 131.9 (1000) and 211.7 (0001), the six with two inputs at 1 between 92.62 (1100) and 201.0 (0011), and the four with three between 43.39 (1110) and 56.58 (1011). These groups therefore spread by 1.6, 2.2 and 1.3 times.

.. figure:: figures/xs_nand4_1_tt.png
   :alt: Xs per vector of nand4_1 at tt

   Xs per vector of nand4_1 at tt, 1.80 V and 1.28 V, -40, 25 and 100 C. Made by ``pileguard cells`` at commit ``d48e16c``, configuration ``default``, SHA-256 ``a5fbe94a2483b85cef3e45d4d6092e20075e6bd01e96368370bfa9ef201716e5``, ngspice ``** ngspice-45 : Circuit level simulation program``.
