Stack matrix
============

``pileguard stacks`` measures off stacks of one to four devices of six sky130 device flavours at every gate vector. It gives the stacking factors S_n and Xs, the order of the node voltages along the all-off stack, and the split of the all-off leakage by mechanism, as they are used in "Topological Analysis for Leakage Prediction of Digital Circuits" (Jiang, Tiwari, de la Iglesia, Sinha). The study runs at the sections tt, ff and ss, at the nominal supply of 1.80 V and the reduced supply of 1.28 V, and at -40, 25 and 100 C, the temperatures of the cells study, because the factors move with temperature. ``configs/stack_temperatures.toml`` adds 125 C.

The run of the default matrix at commit ``56931f1`` ran every deck and then stopped at its checks, 12 on the S_n and Xs of the pfet_g5v0d10v5 stacks at -40 C, whose single device drew under 0 A, and 30 on the mechanism checks of all-off pfet stacks. Both rules were changed afterwards (see S_n and Xs and Leakage by mechanism), and the run of ``pileguard stacks`` at commit ``57a64f3``, configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``, ngspice ``** ngspice-45 : Circuit level simulation program``, served from the decks of the first run, wrote every table, the report and the figures at the end of this page. Other numbers come from the tests and the one-off runs that each paragraph names.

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

Each stack at each vector is one instance, and each outer terminal of an instance goes through its own zero-volt source. The bulk (n-well) of every device reaches the stack's common bulk through a zero-volt source of its own, so the common source gives the total body current and each device's share is measured rather than summed.

Every instance has a supply of its own, which the control block switches on for the instance's own op and off again, so each op solves one stack at one vector while every other instance of the deck sits at 0 V. One deck holds every vector of every stack of one flavour, 98 devices at depths 1 to 4, so that S_n and Xs divide currents of one run. A section takes six decks. ``deck.max_devices`` caps the devices of one deck, and a flavour whose stacks exceed it is refused before any deck runs.

The decks run at the configuration's ``options``, by default ``gmin=1e-18 itl1=1000 reltol=2e-3``. An op that fails in its deck is solved again alone, first at the same options, then with ten times the ``itl1``, then with a ``gmin`` ten and a hundred times smaller.

Deck layout
-----------

A deck that powers every stack of a section at once converges at 25, 100 and 125 C, but its ops at -40 C failed at every retry level. Powering each vector alone removes most of those failures. Two layouts of that kind were run on the decks of tt at -40 C and both supplies, through the study's pool on two workers with its four retry levels, with the code of commit ``56931f1``:

==========================  =====  ==============================  ==========
 Layout                      Ops    Ops failing at every retry      Time (s)
==========================  =====  ==============================  ==========
 one deck per flavour        360    1                               89
 one deck per stack          360    2                               109
==========================  =====  ==============================  ==========

The study takes one deck per flavour. Its failing op is the all-off pfet_01v8_hvt four-stack at 1.28 V. One deck per stack also left that stack's all-off op at 1.80 V without convergence. The first pass of the six decks of one deck per flavour took 30 s of deck time, and the retries of the one pfet_01v8_hvt deck took the rest.

In the run of the default matrix at commit ``56931f1``, the 18 matrix decks each took 3.5 to 21.6 s in their first pass, and the whole study took 10 min 16 s on two workers of a shared machine. Of its 1169 s of deck time, the first pass of all 36 decks took 167 s, the retries of the matrix's ops at -40 C 158 s, and the retries of the convergence sample's ops at -40 C 844 s. Two ops of the matrix failed at every retry, both the all-off pfet_01v8_hvt four-stack at -40 C and 1.28 V, at tt and at ss, each with ``gmin stepping failed``.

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

``tests/test_reference_well.py`` splits the well current of the single off pfet_01v8_hvt at tt and 1.80 V, at its own options (``gmin=1e-18 reltol=1e-4``). With 0 V at the drain and ``ad`` and ``as`` of 0.26 um2, its well draws 1500 fA at 25 C, of which 1499 fA is gate-induced drain leakage (BSIM4's ``igidl``) and the rest the drain junction current given under Diffusion geometry. In the test's probes without area, the GIDL falls from 1499 fA at 0 V drain bias to 1.3 aA at 1.0 V.

Leakage by mechanism
--------------------

The all-off vector of every stack, the single device included, also prints BSIM4's own terms of each of its devices at every point: the channel current ``id``, the GIDL and GISL currents ``igidl`` and ``igisl``, the junction currents ``ibd`` and ``ibs``, and the impact-ionisation current ``isub``. The single device of each flavour prints its gate tunnelling terms ``igs``, ``igd`` and ``igb`` once per section, in the first op of its deck. The sky130 models switch gate tunnelling off, so each of them must read exactly 0, or the study fails.

Each device's bulk source must agree with its own terms. The nfet bulk source of device K (``i_bulkK_a``) and the pfet n-well source (``i_wellK_a``) both read ``isub + igidl + igisl - ibd - ibs`` of that device. In one small deck of the all-off nfet_01v8 and pfet_01v8_hvt two-stacks at tt, 1.80 V and 25 C, device 2 read 0.194 and 1499.8 fA against 0.194 and 1499.9 fA from its terms. They are held to the larger of 1e-16 A and 1e-5 of the stack's supply current where a junction of the device has at least 10 uV across it. An nfet's bulk source sits at 0 V, and a miss fails the study and names the stack, vector, point and device. A pfet's n-well source sits at the supply, where a source reads in steps of 2^-58 A (README, section Leakage by mechanism), so a miss is a ``miss:stack-well:`` row of ``signoff/pending`` that names the device. In the run at commit ``57a64f3`` twelve n-well sources of pfet_01v8_hvt two- to four-stacks at 100 C missed, by 1.0e-16 to 1.12e-15 A.

The supply current of the all-off stack is then split into four terms, which must sum to it within the same limit:

========================  ==================================================================================
 Quantity                  Meaning
========================  ==================================================================================
 ``i_channel_a``           ``id`` of the device at the supply, the off device nearest the supply
 ``i_gidl_a``              GIDL and GISL of the diffusions that the supply feeds directly
 ``i_junction_a``          junction current of those diffusions
 ``i_impact_a``            impact-ionisation current of those diffusions
========================  ==================================================================================

The supply feeds an nfet stack's top drain, which leaks into the p-well, and every pfet diffusion below the top source, which the n-well at the supply feeds. Note that ``i_channel_a`` is taken at the supply end, while ``i_source_a`` of an nfet stack is the channel at its rail end, so the two differ by what the internal junctions take. Both are kept. A term is below resolution where it is under the larger of 1e-16 A and 1e-5 of the supply current, where the supply current itself is under 1e-16 A, and, for the channel, where the device that carries it has under 10 uV across it. The report gives the split of every all-off stack at every point in fA, with ``b`` marking a term below resolution.

``tests/test_stacks.py::test_split_of_nfet_2_stack_sums_to_its_supply_reading`` runs the all-off nfet_01v8 two-stack alone at tt, 1.80 V and 25 C. The supply feeds only the top drain, so the split is the top device's ``id``, ``igidl``, ``-ibd`` and ``isub``, and their sum lies within 1e-16 A of the drain current.

The split is held against the rail reading, the current at the terminals at 0 V (an nfet stack's bottom source and bulk, a pfet stack's bottom drain), within the larger of 1e-16 A and 1% of the larger of the two, the share by which the cells study holds a state's supply and rail readings together. Held against the supply reading within 1e-5 of it, the run at commit ``1e754a9`` missed in 24 all-off pfet stacks at 25 or 100 C, the largest the pfet_01v8 three-stack at ss, 1.28 V and 100 C, whose split sums to 71.573 pA against 71.674 pA. At tt, 1.80 V and 25 C the same stack splits to 2469.58 fA against 2470.68 fA. In a small deck of that stack alone at the matrix's options, its top source reads 1123.23 fA against 1122.12 fA of ``id`` of its top device, and at ``reltol=1e-5`` instead of 2e-3 the two lie within 0.6 aA, so the terms follow the op's last iterate.

Resolution
----------

Many channel and per-device currents lie below what the solver resolves, so the study judges the channel current and every device's body current at every operating point. Such a current is below resolution when its size is under the larger of 1e-16 A and 1e-5 of the stack's supply current, or when the voltage that sets it is under 10 uV. For the channel that voltage is the least drain-source step along the stack, because the channel passes every device. For a device's body current it is the larger of its two junction biases. The limits 1e-16 A and 10 uV are ``min_current_a`` and ``min_step_v`` of the locked ``[node_order]``.

A current below resolution keeps its raw value in ``stacks.csv`` with ``below`` in the ``resolution`` column, and the report marks it with ``b``. No ratio, sum or diff move is formed from it. A channel S_n that would divide by such a current is written without a value and with ``below``, and the diff never counts a move of a row that is below resolution on either side. The supply current and the terminal currents at 0 V are not judged and carry ``-``.

Starved stacks
--------------

A stack deeper than one is starved when the device at its channel end (the top device of a pfet stack, the bottom device of an nfet stack) has under 160 uV across it. Its channel current then follows that voltage, not stacking. The report lists the starved stacks of each operating point, and ``paths.csv`` gives each all-off stack's channel-end voltage.

S_n and Xs
----------

S_n is the all-off current of an n-stack over the off current of the single device of the same flavour. The study gives it for the supply current (``s_n``) and for the channel current (``s_n_channel``). Xs of a vector is n I_1 / I_n, the stacking factor of equation 3 of the paper (section 2.1) with W_tot = n W, where I_n is the current of the stack at that vector. At the all-off vector Xs is therefore n / S_n. When every device is on, the stack conducts from the supply to 0 V. Its supply current is then recorded as ``i_on_a``, and it has no leakage and no Xs.

No S_n or Xs is formed from a supply current under 1e-16 A in size, the ``min_current_a`` of ``[node_order]``. Such a ratio is written without a value and with ``below``. In the run of the default matrix at commit ``56931f1``, the single pfet_g5v0d10v5 at -40 C and 1.80 V read -6.9, -2.6 and -7.8 aA at tt, ff and ss.

Node order
----------

Figure 1 of the paper (section 2.2) shows the node voltages of an off stack falling from the top of the stack to the bottom. The study judges that order on the all-off vector of every stack deeper than one. The levels run from the supply terminal through node 1 to node n - 1 and end at the rail at 0 V. A stack passes when every step between neighbouring levels falls, and it fails when any step rises. A failed order is a miss (see below).

The order is judged only where every step is at least 10 uV and the channel current is above 1e-16 A. These are ``min_step_v`` and ``min_current_a`` of ``[node_order]`` in ``configs/tolerances.toml``, which is locked. Any other stack is ``not judged``, with the reason in ``node_order.csv`` and the report. The rule then says nothing about its order. The rule looks only at the sign of each step, not at how the supply is shared, and only at the all-off vector.

Convergence sample
------------------

The study runs the all-off vector of every stack once more at ``gmin=1e-21 itl1=10000 reltol=1e-5``, the options of the cells study's convergence sample, in one deck per section and flavour that holds only the all-off stacks, each powered for its own op alone. One deck per section with each stack powered alone left 11 of its 48 ops at tt and -40 C failing at its first retry as well, so the sample takes the layout of the matrix. Each all-off leakage of the matrix must agree with the sample within 0.5% wherever the sample's current is above 1e-16 A, the locked ``[convergence]`` bound of ``configs/tolerances.toml``. ``convergence.csv`` holds every comparison, and the report prints them. A point whose matrix op failed is not judged.

In the run of the default matrix at commit ``56931f1``, 26 ops of the sample at -40 C failed at every retry, down to ``gmin=1e-23 itl1=100000``: the pfet_01v8_hvt and pfet_g5v0d10v5 three- and four-stacks at every section and both supplies, and the nfet_01v8 four-stack at ss at both supplies.

Misses
------

A miss is an op of the matrix that converged at no retry level, a failed node order, a sample point outside its bound, or a sample op that converged at no retry level. The study writes each miss as a row of the form of ``signoff/pending`` into ``misses.txt``, prints it on standard error, and exits 1.

================================================  ========================================================================
 Key                                                Text
================================================  ========================================================================
 ``miss:stack-op:SUBJECT/VECTOR:POINT``             the last retry's options and the op's failure, such as ``gmin stepping
                                                    failed``
 ``miss:stack-order:SUBJECT:POINT``                 the failed step and every step of the stack
 ``miss:stack-convergence:SUBJECT:POINT``           both currents and how far apart they lie, or that the sample's op
                                                    converged in no retry
================================================  ========================================================================

An op that no retry solves gives no values. Its vector is left out of ``stacks.csv`` at that point, and every ratio that needs it (S_n, channel S_n, Xs, node order, current paths and the split) is not formed there. The report names each such op and what it leaves unformed. The last part of a key names the operating point as the kit names its corners, so ``ss_n40C_1v28`` is ss at -40 C and 1.28 V. ``bash .ci/run`` runs the default matrix and passes only when the misses are exactly the ``miss:stack-`` rows of ``signoff/pending``, so a new miss and a row that no longer misses both fail CI.

Running the study
-----------------

Run it as ``.venv/bin/pileguard stacks`` after ``make venv``. ``--config FILE`` lays a configuration over ``configs/default.toml`` as for the other studies, and the ``[stacks]`` table of a configuration sets ``depths`` and ``temperatures``. The study owns ``build/stacks/``, which holds these files after a run.

====================  ==================================================================================
 File                  Content
====================  ==================================================================================
 ``stacks.csv``        the long results table, with every terminal current, node voltage, Xs and S_n,
                       the split of every all-off stack, and the resolution of each judged value
 ``node_order.csv``    one row per all-off stack deeper than one and operating point, with the verdict
 ``paths.csv``         one row per all-off stack and operating point: supply, channel and body current,
                       S_n of the supply and of the channel, the channel-end voltage and the starved check
 ``convergence.csv``   the all-off leakage of the matrix against the sample at tight options
 ``misses.txt``        one row per miss, in the form of ``signoff/pending``; empty when nothing missed
 ``report.txt``        S_n and Xs of the all-off stacks beside the paper's values, the current paths with
                       each device's body current, the split by mechanism, the starved stacks, the node
                       order and the ops without convergence, per section, supply and temperature, and
                       the convergence sample
 ``nodes_SEC.png``     node voltages of the deepest all-off stacks of section SEC
 ``sn_SEC.png``        S_n of the supply and of the channel current against depth, section SEC
 ``xs_SEC.png``        Xs per vector of the deepest stacks of section SEC
====================  ==================================================================================

The first line of each table and of the report names the configuration and its SHA-256, and each figure carries the same line as a footer. A rerun from the cache writes the same bytes in every file, the figures included.

S_n against the paper
---------------------

The paper assumes S_x2 < 1/8, S_x3 < 1/20 and S_x4 < 1/45 for its examples (section 3.1). The report gives these values beside the measured S_n of the supply and of the channel current, and the study does not use them as pass marks. The S_n figures draw them as a dotted black line.

The node figures show the voltage at each position of the all-off four-stack of every flavour as a share of the supply, so that nfet and pfet stacks share one axis. A solid line is a stack whose order passes, a dashed line one that is not judged, and a dotted line with crosses one that fails. The Xs figures show Xs of every vector of the four-stacks on a log axis, with the vectors grouped by the number of devices that are on, as figure 3 of the paper (section 2.2) shows them for a 4-input NAND. The axis names each vector by the devices that are on, device 1 first, so that nfet and pfet stacks share it. The S_n figures show S_n of the supply current (solid) and of the channel current (dashed, hollow markers) of every flavour against depth. A value that is below resolution or that an op without convergence leaves unformed is left out of every figure, and a starved stack's channel factor is ringed.

The figures below are ``build/stacks/*.png`` of the run named at the top of this page, copied into ``doc/figures/``.

.. figure:: figures/nodes_tt.png
   :alt: Node voltages of the all-off four-stacks at tt

   Node voltages of the all-off four-stacks at tt, 1.80 V and 1.28 V, -40, 25 and 100 C. Made by ``pileguard stacks`` at commit ``57a64f3``, configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_tt.png
   :alt: Xs per vector of the four-stacks at tt

   Xs per vector of the four-stacks at tt, 1.80 V and 1.28 V, -40, 25 and 100 C. Made by ``pileguard stacks`` at commit ``57a64f3``, configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/sn_tt.png
   :alt: S_n of the supply and channel currents against depth at tt

   S_n of the supply and channel currents against depth at tt, 1.80 V and 1.28 V, -40, 25 and 100 C. Made by ``pileguard stacks`` at commit ``57a64f3``, configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/nodes_ff.png
   :alt: Node voltages of the all-off four-stacks at ff

   Node voltages of the all-off four-stacks at ff, 1.80 V and 1.28 V, -40, 25 and 100 C. Made by ``pileguard stacks`` at commit ``57a64f3``, configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_ff.png
   :alt: Xs per vector of the four-stacks at ff

   Xs per vector of the four-stacks at ff, 1.80 V and 1.28 V, -40, 25 and 100 C. Made by ``pileguard stacks`` at commit ``57a64f3``, configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/sn_ff.png
   :alt: S_n of the supply and channel currents against depth at ff

   S_n of the supply and channel currents against depth at ff, 1.80 V and 1.28 V, -40, 25 and 100 C. Made by ``pileguard stacks`` at commit ``57a64f3``, configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/nodes_ss.png
   :alt: Node voltages of the all-off four-stacks at ss

   Node voltages of the all-off four-stacks at ss, 1.80 V and 1.28 V, -40, 25 and 100 C. Made by ``pileguard stacks`` at commit ``57a64f3``, configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_ss.png
   :alt: Xs per vector of the four-stacks at ss

   Xs per vector of the four-stacks at ss, 1.80 V and 1.28 V, -40, 25 and 100 C. Made by ``pileguard stacks`` at commit ``57a64f3``, configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/sn_ss.png
   :alt: S_n of the supply and channel currents against depth at ss

   S_n of the supply and channel currents against depth at ss, 1.80 V and 1.28 V, -40, 25 and 100 C. Made by ``pileguard stacks`` at commit ``57a64f3``, configuration ``default``, SHA-256 ``3f8cd5936ccb40031a69ab0000da8c8ca8541fc66961fcd73c4e03e8ed740178``, ngspice ``** ngspice-45 : Circuit level simulation program``.
