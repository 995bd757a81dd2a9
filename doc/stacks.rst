Stack matrix
============

``pileguard stacks`` measures off stacks of one to four devices of six sky130 device flavours at every gate vector. It gives the stacking factors S_n and Xs and the order of the node voltages along the all-off stack, as they are used in "Topological Analysis for Leakage Prediction of Digital Circuits" (Jiang, Tiwari, de la Iglesia, Sinha). The study runs at the sections tt, ff and ss, at the nominal supply of 1.80 V and the reduced supply of 1.28 V, and at 25 C.

Every number quoted on this page comes from one run of the default matrix, except where a test is named. The run was made by the command ``pileguard stacks`` at commit ``5570646`` with the configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, on ngspice with the version line ``** ngspice-45 : Circuit level simulation program``. The nine figures at the end of the page come from the same run.

What the study builds
---------------------

Every device of a stack has the flavour and the size of the table below. The 1.8 V devices have the sizes of the hd ``_1`` cells, and the 5 V devices have W = 1.0 um and L = 0.5 um.

================  ========  ==========  ==========
 Flavour           Type      W (um)      L (um)
================  ========  ==========  ==========
 nfet_01v8         nfet      0.65        0.15
 nfet_01v8_lvt     nfet      0.65        0.15
 pfet_01v8         pfet      1.0         0.15
 pfet_01v8_hvt     pfet      1.0         0.15
 nfet_g5v0d10v5    nfet      1.0         0.5
 pfet_g5v0d10v5    pfet      1.0         0.5
================  ========  ==========  ==========

Devices are counted from the supply side, so device 1 is the one nearest the supply. An nfet stack has its top drain at the supply and its bottom source and bulk at 0 V. A pfet stack has its top source and its n-well at the supply and its bottom drain at 0 V. Internal node K lies between device K and device K + 1. Each gate is at the supply or at 0 V, and a vector lists the gate levels from device 1 on. An nfet is on at 1 and a pfet at 0.

Each stack at each vector is one instance, and each outer terminal of an instance goes through its own zero-volt source. The bulk (n-well) of every device reaches the stack's common bulk through a zero-volt source of its own, so the common source gives the total body current and each device's share is measured rather than summed. All stacks of one flavour stand in one deck, so that S_n and Xs divide currents of one run. The whole default matrix of one section holds 588 devices and fits one deck under ``deck.max_devices``.

The matrix decks run at the configuration's ``options``, by default ``gmin=1e-18 itl1=1000 reltol=2e-3``. An op that fails in its deck is solved again alone, first at the same options, then with ten times the ``itl1``, then with a ``gmin`` ten and a hundred times smaller. In the run of this page every op converged in its own deck.

Diffusion geometry
------------------

Every device carries its drain and source area and perimeter (``ad``, ``as``, ``pd``, ``ps``). A stack's two outer terminals, at the supply and at the rail, take the contacted side of one device drawn by magic's device generator (``magic::gencell``) at the stack's W and L, with ``nf 1 m 1`` and the generator's other defaults. A single device takes that side at its drain and at its source. Both sides of every internal node take the uncontacted diffusion that the hd cells share between two series devices of the same class and width, where nfet_01v8 and nfet_01v8_lvt form one class and pfet_01v8 and pfet_01v8_hvt the other. Of the internal nets that join exactly two such devices by drain or source, the side found most often is taken, ties going to the smaller area. No hd cell uses the 5 V devices, so their internal nodes take the generator's contacted side as well. The values and their sources are the rows of ``cells/sky130_fd_pr_diffusion.csv``, which ``pileguard extract`` writes.

================  ==========  ============  ================  ==========================================================================================
 Flavour           Side        Area (um2)    Perimeter (um)    Source
================  ==========  ============  ================  ==========================================================================================
 nfet_01v8         end         0.1885        1.88              contacted side of the generator's device at W = 0.65 um, L = 0.15 um
 nfet_01v8         internal    0.08775       0.92              hd cells, 6 of 12 sides (nand2_1 ``a_113_47#``, nand4_1 ``a_109_47#`` and ``a_193_47#``)
 nfet_01v8_lvt     end         0.1885        1.88              contacted side of the generator's device at W = 0.65 um, L = 0.15 um
 nfet_01v8_lvt     internal    0.08775       0.92              hd cells, 6 of 12 sides (nand2_1 ``a_113_47#``, nand4_1 ``a_109_47#`` and ``a_193_47#``)
 pfet_01v8         end         0.29          2.58              contacted side of the generator's device at W = 1.0 um, L = 0.15 um
 pfet_01v8         internal    0.135         1.27              hd cells, 4 of 6 sides (nor3_1 ``a_109_297#`` and ``a_193_297#``)
 pfet_01v8_hvt     end         0.29          2.58              contacted side of the generator's device at W = 1.0 um, L = 0.15 um
 pfet_01v8_hvt     internal    0.135         1.27              hd cells, 4 of 6 sides (nor3_1 ``a_109_297#`` and ``a_193_297#``)
 nfet_g5v0d10v5    end         0.29          2.58              contacted side of the generator's device at W = 1.0 um, L = 0.5 um
 nfet_g5v0d10v5    internal    0.29          2.58              the same contacted side, because no hd cell uses the flavour
 pfet_g5v0d10v5    end         0.29          2.58              contacted side of the generator's device at W = 1.0 um, L = 0.5 um
 pfet_g5v0d10v5    internal    0.29          2.58              the same contacted side, because no hd cell uses the flavour
================  ==========  ============  ================  ==========================================================================================

Every junction current on this page follows this geometry. Without an area and a perimeter, ngspice's BSIM4 gives a junction a fixed saturation current of 1e-14 A. ``tests/test_reference_well.py`` shows the difference on the drain junction of a single off pfet_01v8_hvt at tt, 1.80 V and 0 V drain bias. Without area and perimeter it draws 10.0 fA at both 25 and 100 C. With ``ad`` and ``as`` of 0.26 um2 and ``pd`` and ``ps`` of 2.52 um it draws 0.66 fA at 25 C and 1687 fA at 100 C.

Leakage and current paths
-------------------------

The leakage ``i_leak_a`` of a stack is the current that its supply-side terminals draw from the supply. For an nfet stack that is the top drain alone. For a pfet stack it is the top source and the n-well together, because the well is tied to the supply as it is in a cell. Both draw through one more zero-volt source, so that their total is measured (``i_supply_a``) and not summed. The nfet bulk is at 0 V, so its current is not drawn from the supply. Added to the drain current it would cancel part of it, which is fault 2 of the Design review page.

The run records the other paths apart. ``i_source_a`` is the channel current, taken at the end of the stack where source and body are at the same voltage, so that no junction current is mixed into it. That is the bottom source of an nfet stack and the top source of a pfet stack. ``i_bulk_a`` (nfet) and ``i_well_a`` (pfet) are the total body currents, and ``i_bulkK_a`` and ``i_wellK_a`` give device K's share, counted from the supply side.

In the run of this page, the all-off nfet_01v8 four-stack at tt, 1.80 V and 25 C draws 4.136 fA at its top drain. Of it, 2.665 fA passes the channel and 1.471 fA returns through the bulk (devices 1 to 4 give 0.887, 0.335, 0.188 and 0.061 fA, the last below resolution). Nodes 1 to 3 sit at 103, 29.5 and 10.9 mV. A second deck, ``tests/cases/decks/nfet4_bulk_split.sp``, writes the same four devices out with the same diffusion geometry and each bulk straight to 0 V, and prints BSIM4's junction currents. Run by ``tests/test_stacks.py::test_bulk_split_of_nfet_4_stack_against_a_second_deck``, it agrees with the matrix on every device's bulk current to the printed digit and splits the 1.471 fA as the table shows. BSIM4's ``igidl`` of the four devices reads 0.

====================================  ==========
 Path into the bulk                    fA
====================================  ==========
 top drain junction                    0.678
 node 1, two junctions                 0.415
 node 2, two junctions                 0.255
 node 3, two junctions                 0.122
 impact ionisation (``isub``)          0.0014
====================================  ==========

The channel therefore carries 64% of the four-stack's leakage and the junctions 36%. The bulk current grows with depth while the channel current falls, from 0.7% of the single device's leakage to 11%, 23% and 36% of that of the two-, three- and four-stack.

In the all-off pfet_01v8_hvt four-stack at the same point, the n-well carries 1500.1 fA of the 1500.2 fA that the stack draws, and 1499.9 fA of it flows into the bottom device, whose drain sits at 0 V. The single device draws 1504.3 fA, of which 1499.8 fA is well current and 4.57 fA channel current. ``tests/test_reference_well.py`` splits the well current of the single off device at tt and 1.80 V, at its own options (``gmin=1e-18 reltol=1e-4``). With 0 V at the drain and ``ad`` and ``as`` of 0.26 um2, its well draws 1500 fA at 25 C, of which 1499 fA is gate-induced drain leakage (BSIM4's ``igidl``) and the rest the drain junction current given under Diffusion geometry. In the test's probes without area, the GIDL falls from 1499 fA at 0 V drain bias to 1.3 aA at 1.0 V.

Resolution
----------

Many channel and per-device currents lie below what the solver resolves. In the all-off pfet_01v8_hvt four-stack at tt, 1.80 V and 25 C of the run of this page, the channel carries 97.1 aA, and devices 1 and 2 draw 13.9 and 62.5 aA from the well. The study therefore judges the channel current and every device's body current at every operating point. Such a current is below resolution when its size is under the larger of 1e-16 A and 1e-5 of the stack's supply current, or when the voltage that sets it is under 10 uV. For the channel that voltage is the least drain-source step along the stack, because the channel passes every device. For a device's body current it is the larger of its two junction biases. The limits 1e-16 A and 10 uV are ``min_current_a`` and ``min_step_v`` of the locked ``[node_order]``.

A current below resolution keeps its raw value in ``stacks.csv`` with ``below`` in the ``resolution`` column, and the report marks it with ``b``. No ratio, sum or diff move is formed from it. A channel S_n that would divide by such a current is written without a value and with ``below``, and the diff never counts a move of a row that is below resolution on either side. The supply current and the terminal currents at 0 V are not judged and carry ``-``.

Starved stacks
--------------

A stack deeper than one is starved when the device at its channel end (the top device of a pfet stack, the bottom device of an nfet stack) has under 160 uV across it. Its channel current then follows that voltage, not stacking. No stack of the run of this page is starved at any operating point. The least channel-end voltage is 408 uV, across the top device of the pfet_01v8_hvt four-stack at ss and 1.28 V. At tt and 1.80 V the top device of the same stack has 5.7 mV across it. The report lists the starved stacks of each operating point, and ``paths.csv`` gives each all-off stack's channel-end voltage.

S_n and Xs
----------

S_n is the all-off current of an n-stack over the off current of the single device of the same flavour. The study gives it for the supply current (``s_n``) and for the channel current (``s_n_channel``). Xs of a vector is n I_1 / I_n, the stacking factor of equation 3 of the paper (section 2.1) with W_tot = n W, where I_n is the current of the stack at that vector. At the all-off vector Xs is therefore n / S_n. When every device is on, the stack conducts from the supply to 0 V. Its supply current is then recorded as ``i_on_a``, and it has no leakage and no Xs.

Node order
----------

Figure 1 of the paper (section 2.2) shows the node voltages of an off stack falling from the top of the stack to the bottom. The study judges that order on the all-off vector of every stack deeper than one. The levels run from the supply terminal through node 1 to node n - 1 and end at the rail at 0 V. A stack passes when every step between neighbouring levels falls, and it fails when any step rises. A failed order is a miss (see below).

The order is judged only where every step is at least 10 uV and the channel current is above 1e-16 A. These are ``min_step_v`` and ``min_current_a`` of ``[node_order]`` in ``configs/tolerances.toml``, which is locked. Any other stack is ``not judged``, with the reason in ``node_order.csv`` and the report. The rule then says nothing about its order. The rule looks only at the sign of each step, not at how the supply is shared, and only at the all-off vector.

In the run of this page, 96 of the 108 all-off stacks pass, none fails and 12 are not judged, all 12 for their channel current. They are the pfet_01v8_hvt four-stack at tt at both supplies, and at ss at both supplies the pfet_01v8_hvt two- to four-stacks and the pfet_g5v0d10v5 three- and four-stacks. Their channel currents lie between 0.87 and 97.1 aA.

Convergence sample
------------------

The study runs the all-off vector of every stack once more, in one small deck per section at ``gmin=1e-21 itl1=10000 reltol=1e-5``, the options of the cells study's convergence sample. The sample deck holds only the all-off stacks, ten devices per flavour, and each stack has a supply source of its own that is switched on for its op alone, as a cell is in the leakage decks. Each all-off leakage of the matrix must agree with the sample within 0.5% wherever the sample's current is above 1e-16 A, the locked ``[convergence]`` bound of ``configs/tolerances.toml``. ``convergence.csv`` holds every comparison, and the report prints them.

In the run of this page 129 of the 144 comparisons pass, 13 miss and 2 are not judged. Every miss is a pfet_g5v0d10v5 stack, and the misses fall at all three sections. These stacks draw 0.12 to 3.1 fA, and the two values of a miss differ by 6.9 to 42.5 aA (0.55 to 17.9%). The largest is the four-stack at ss and 1.28 V, 0.166 fA in the matrix against 0.141 fA in the sample. The 13 misses stand on ``signoff/pending``. The two comparisons not judged are the pfet_g5v0d10v5 three- and four-stacks at ss and 1.80 V, whose sample currents are 77 and 59 aA. The worst point that passes, the pfet_01v8_hvt four-stack at ss and 1.28 V, lies 0.35% apart.

Every all-off pfet_g5v0d10v5 leakage of both decks is a whole multiple of 2^-60 A (0.87 aA), and the misses differ by 8 to 49 such steps. Within the matrix deck, the pfet_g5v0d10v5 four-stack at tt and 1.80 V draws 0.286 fA from the supply while its drain returns 0.316 fA, and each of its four n-well currents reads 0, 13.9 or -13.9 aA, below resolution. No run here shows which of the two values of a miss lies nearer the true operating point.

Misses
------

A failed node order or a sample point outside its bound is a miss. The study writes each miss as a row of the form of ``signoff/pending`` into ``misses.txt``, such as ``miss:stack-convergence:pfet_g5v0d10v5/4:tt_025C_1v28`` followed by the measured currents, prints it on standard error, and exits 1. The last part of the key names the operating point as the kit names its corners, so ``ss_n40C_1v28`` is ss at -40 C and 1.28 V. ``bash .ci/run`` runs the default matrix and passes only when the misses are exactly the ``miss:stack-`` rows of ``signoff/pending``, so a new miss and a row that no longer misses both fail CI.

Running the study
-----------------

Run it as ``.venv/bin/pileguard stacks`` after ``make venv``. ``--config FILE`` lays a configuration over ``configs/default.toml`` as for the other studies, and the ``[stacks]`` table of a configuration sets ``depths`` and ``temperatures``. The run of this page took 88 s on an empty cache on two workers of a shared machine. The study's own last line reported 82.0 s, which it counts from its first deck to its last figure. The study owns ``build/stacks/``, which holds these files after a run.

====================  ==================================================================================
 File                  Content
====================  ==================================================================================
 ``stacks.csv``        the long results table, with every terminal current, node voltage, Xs and S_n,
                       and the resolution of each judged current and channel factor
 ``node_order.csv``    one row per all-off stack deeper than one and operating point, with the verdict
 ``paths.csv``         one row per all-off stack and operating point: supply, channel and body current,
                       S_n of the supply and of the channel, the channel-end voltage and the starved check
 ``convergence.csv``   the all-off leakage of the matrix against the sample at tight options
 ``misses.txt``        one row per miss, in the form of ``signoff/pending``; empty when nothing missed
 ``report.txt``        S_n and Xs of the all-off stacks beside the paper's values, the current paths with
                       each device's body current, the starved stacks and the node order, per section,
                       supply and temperature, and the convergence sample
 ``nodes_SEC.png``     node voltages of the deepest all-off stacks of section SEC
 ``sn_SEC.png``        S_n of the supply and of the channel current against depth, section SEC
 ``xs_SEC.png``        Xs per vector of the deepest stacks of section SEC
====================  ==================================================================================

The first line of each table and of the report names the configuration and its SHA-256, and each figure carries the same line as a footer. A rerun from the cache writes the same bytes in every file, the figures included.

Measured S_n against the paper
------------------------------

The paper assumes S_x2 < 1/8, S_x3 < 1/20 and S_x4 < 1/45 for its examples (section 3.1). The study reports these values beside its own and does not use them as pass marks. The table gives S_2 to S_4 of the supply current and of the channel current at tt, 1.80 V and 25 C from the report of the run of this page. A dash marks a channel factor that is not formed, because a channel current lies below resolution.

================  ========  ========  ========  ==========  ==========  ==========
 Flavour           S_2       S_3       S_4       channel     channel     channel
                                                 S_2         S_3         S_4
================  ========  ========  ========  ==========  ==========  ==========
 paper, below      0.125     0.05      0.0222    0.125       0.05        0.0222
 nfet_01v8         0.0862    0.0483    0.0363    0.0773      0.0373      0.0236
 nfet_01v8_lvt     0.1003    0.0522    0.0352    0.0997      0.0514      0.0343
 pfet_01v8         0.0142    0.0088    0.0073    0.0094      0.0040      0.0025
 pfet_01v8_hvt     0.9974    0.9973    0.9973    0.1004      0.0431      -
 nfet_g5v0d10v5    0.2081    0.1187    0.0834    0.2080      0.1185      0.0831
 pfet_g5v0d10v5    0.2335    0.1375    0.0930    0.2375      0.1349      0.0927
================  ========  ========  ========  ==========  ==========  ==========

By the supply current pfet_01v8 lies below all three of the paper's values, nfet_01v8 below the first two and nfet_01v8_lvt below the first. By the channel current pfet_01v8 again lies below all three, nfet_01v8 and pfet_01v8_hvt below the first two and nfet_01v8_lvt below the first. The 5 V flavours lie above all three by either current, and their supply and channel factors agree within 2%.

The supply factors of nfet_01v8 lie above its channel factors by its bulk current, which grows with depth while the channel current falls (see Leakage and current paths). In the pfet_01v8 four-stack the n-well of the bottom device draws 1347 fA of the 2049 fA that the stack draws, so its supply S_4 of 0.0073 lies three times above its channel S_4 of 0.0025. S_n of the supply current of pfet_01v8_hvt stays close to 1, because at this point the n-well of the bottom device carries nearly all of the leakage of every stack of two to four devices, as the n-well carries nearly all of the single device's (see Leakage and current paths). Its channel S_2 and S_3 are 0.100 and 0.043, and its channel S_4 lies below resolution.

Figures
-------

The figures below are generated by ``pileguard stacks`` and copied into ``doc/figures/`` by ``make doc-figures``, which prints the first line of the run's report. All nine come from the run named at the top of this page, and each caption names it again.

The node figures show the voltage at each position of the all-off four-stack of every flavour as a share of the supply, so that nfet and pfet stacks share one axis. A solid line is a stack whose order passes, a dashed line one that is not judged, and a dotted line with crosses one that fails. At tt and 1.80 V, node 1 of the nfet four-stacks lies at 5.6% to 5.8% of the supply, so the device at the supply holds most of it. Node 3 of the pfet four-stacks lies at 89.9% (pfet_01v8) to 96.6% (pfet_01v8_hvt) of the supply, so in these stacks the device at the rail holds most of it. The lines of pfet_01v8_hvt and pfet_g5v0d10v5 lie close together, and that of pfet_01v8_hvt is dashed, because its order is not judged.

The Xs figures show Xs of every vector of the four-stacks on a log axis, with the vectors grouped by the number of devices that are on, as figure 3 of the paper (section 2.2) shows them for a 4-input NAND. The axis names each vector by the devices that are on, device 1 first, so that nfet and pfet stacks share it. For an nfet stack that pattern is the gate vector, and for a pfet stack it is its complement. Dashed lines mark the group boundaries. The paper finds Xs nearly independent of which devices are on while their number stays the same. At tt and 1.80 V the groups of one and two devices on spread by 7% or less for the three nfet flavours, by 28% and 9% for pfet_g5v0d10v5 and by 80% and 52% for pfet_01v8. Xs of pfet_01v8_hvt does not follow the count. It is 4.0 in every vector whose device at the rail is off and 86 to 121 in every vector whose device at the rail is on.

The S_n figures show S_n of the supply current (solid) and of the channel current (dashed, hollow markers) of every flavour against depth, on a log axis, with the paper's bounds as a dotted black line. A channel factor below resolution is left out, and a starved stack's channel factor is ringed. At tt and 1.80 V the supply and channel lines of nfet_01v8 part from depth 2 on by its bulk current, and those of pfet_01v8 by its n-well current, while those of nfet_01v8_lvt, nfet_g5v0d10v5 and pfet_g5v0d10v5 stay close. The supply line of pfet_01v8_hvt stays near 1.

.. figure:: figures/nodes_tt.png
   :alt: Node voltages of the all-off four-stacks at tt

   Node voltages of the all-off four-stacks at tt, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks`` at commit ``5570646``, configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_tt.png
   :alt: Xs per vector of the four-stacks at tt

   Xs per vector of the four-stacks at tt, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks`` at commit ``5570646``, configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/sn_tt.png
   :alt: S_n of the supply and channel currents against depth at tt

   S_n of the supply and channel currents against depth at tt, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks`` at commit ``5570646``, configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/nodes_ff.png
   :alt: Node voltages of the all-off four-stacks at ff

   Node voltages of the all-off four-stacks at ff, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks`` at commit ``5570646``, configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_ff.png
   :alt: Xs per vector of the four-stacks at ff

   Xs per vector of the four-stacks at ff, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks`` at commit ``5570646``, configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/sn_ff.png
   :alt: S_n of the supply and channel currents against depth at ff

   S_n of the supply and channel currents against depth at ff, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks`` at commit ``5570646``, configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/nodes_ss.png
   :alt: Node voltages of the all-off four-stacks at ss

   Node voltages of the all-off four-stacks at ss, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks`` at commit ``5570646``, configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_ss.png
   :alt: Xs per vector of the four-stacks at ss

   Xs per vector of the four-stacks at ss, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks`` at commit ``5570646``, configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/sn_ss.png
   :alt: S_n of the supply and channel currents against depth at ss

   S_n of the supply and channel currents against depth at ss, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks`` at commit ``5570646``, configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``, ngspice ``** ngspice-45 : Circuit level simulation program``.
