Stack matrix
============

``pileguard stacks`` measures off stacks of one to four devices of six sky130 device flavours at every gate vector. It gives the stacking factors S_n and Xs and the order of the node voltages along the all-off stack, as they are used in "Topological Analysis for Leakage Prediction of Digital Circuits" (Jiang, Tiwari, de la Iglesia, Sinha). The study runs at the sections tt, ff and ss, at the nominal supply of 1.80 V and the reduced supply of 1.28 V, and at 25 C.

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

Leakage and current paths
-------------------------

The leakage ``i_leak_a`` of a stack is the current that its supply-side terminals draw from the supply. For an nfet stack that is the top drain alone. For a pfet stack it is the top source and the n-well together, because the well is tied to the supply as it is in a cell. Both draw through one more zero-volt source, so that their total is measured (``i_supply_a``) and not summed. The nfet bulk is at 0 V, so its current is not drawn from the supply. Added to the drain current it would cancel most of it, which is fault 2 of the design review in ``doc/design_review.rst``.

The run records the other paths apart. ``i_source_a`` is the channel current, taken at the end of the stack where source and body are at the same voltage, so that no junction current is mixed into it. That is the bottom source of an nfet stack and the top source of a pfet stack. ``i_bulk_a`` (nfet) and ``i_well_a`` (pfet) are the total body currents, and ``i_bulkK_a`` and ``i_wellK_a`` give device K's share, counted from the supply side.

In the run below, the all-off nfet_01v8 four-stack at tt, 1.80 V and 25 C draws 30.94 fA at its top drain. Of it, 30.49 fA returns through the bulk (devices 1 to 4 give 17.79, 9.76, 2.46 and 0.48 fA) and 0.44 fA passes the channel. A second deck, ``tests/cases/decks/nfet4_bulk_split.sp``, writes the same four devices out with each bulk straight to 0 V and prints BSIM4's junction currents. Run by ``tests/test_stacks.py::test_bulk_split_of_nfet_4_stack_against_a_second_deck``, it agrees with the matrix on every device's bulk current to the printed digit and splits the 30.49 fA as the table shows.

====================================  ==========
 Path into the bulk                    fA
====================================  ==========
 top drain junction                    10.00
 node 1, two junctions at 50 mV        15.56
 node 2, two junctions at 7.3 mV       3.97
 node 3, two junctions at 1.6 mV       0.96
 impact ionisation (``isub``)          0.012
====================================  ==========

The floor of a deep nfet stack at 25 C is therefore set by the junctions of its internal nodes, not by the channel. Note what these junction currents are. The kit's device subcircuits default the drain and source area and perimeter to 0, and neither the kit's hd cell SPICE nor the decks of this bench give them. For such a junction ngspice's BSIM4 takes a fixed saturation current of 1e-14 A, whatever the device's size or the temperature, so every junction reverse-biased by more than a few kT/q draws about 10 fA. ``tests/test_reference_well.py`` shows the drain junction of an off pfet_01v8_hvt at 10.0 fA at both 25 and 100 C, and at 0.66 fA (25 C) and 1687 fA (100 C) once the same drain is given an area and a perimeter. The junction part of every figure on this page follows the kit's netlists as they are drawn, and it does not scale with temperature.

In the all-off pfet_01v8_hvt four-stack at the same point the n-well carries 1513 fA of the 1513 fA that the stack draws, 1511 fA of it into the bottom device, whose drain sits at 0 V. ``tests/test_reference_well.py`` splits the well current of the single off device. At 25 C and 0 V drain bias, 1499 of its 1509 fA is gate-induced drain leakage (BSIM4's ``igidl``), which falls to 1.3 aA at 1.0 V drain bias.

Resolution
----------

Many channel and per-device currents lie below what the solver resolves. In the all-off pfet_01v8_hvt four-stack at tt, 1.80 V and 25 C the channel carries 0 A or one current step of 2^-60 A, depending on the deck around it, and devices 1 and 2 draw 0 and 0.062 fA from the well. The study therefore judges the channel current and every device's body current at every operating point. Such a current is below resolution when its size is under the larger of 1e-16 A and 1e-5 of the stack's supply current, or when the voltage that sets it is under 10 uV. For the channel that voltage is the least drain-source step along the stack, because the channel passes every device. For a device's body current it is the larger of its two junction biases. The limits 1e-16 A and 10 uV are ``min_current_a`` and ``min_step_v`` of the locked ``[node_order]``.

A current below resolution keeps its raw value in ``stacks.csv`` with ``below`` in the ``resolution`` column, and the report marks it with ``b``. No ratio, sum or diff move is formed from it. A channel S_n that would divide by such a current is written without a value and with ``below``, and the diff never counts a move of a row that is below resolution on either side. The supply current and the terminal currents at 0 V are not judged and carry ``-``.

Starved stacks
--------------

A stack deeper than one is starved when the device at its channel end (the top device of a pfet stack, the bottom device of an nfet stack) has under 160 uV across it. Its channel current then follows that voltage, not stacking. In the run below the pfet_01v8_hvt three- and four-stacks and the pfet_g5v0d10v5 four-stack are starved at tt at both supplies, and so are these and the pfet_g5v0d10v5 three-stack at ss. At tt and 1.80 V the top device of the pfet_01v8_hvt three-stack has 159.5 uV across it, just under the limit, and that of the four-stack 4.7 uV. Every starved stack of the default run also has its channel below resolution. The report lists the starved stacks of each operating point, and ``paths.csv`` gives each all-off stack's channel-end voltage.

S_n and Xs
----------

S_n is the all-off current of an n-stack over the off current of the single device of the same flavour. The study gives it for the supply current (``s_n``) and for the channel current (``s_n_channel``). Xs of a vector is n I_1 / I_n, the stacking factor of equation 3 of the paper (section 2.1) with W_tot = n W, where I_n is the current of the stack at that vector. At the all-off vector Xs is therefore n / S_n. When every device is on, the stack conducts from the supply to 0 V. Its supply current is then recorded as ``i_on_a``, and it has no leakage and no Xs.

Node order
----------

Figure 1 of the paper (section 2.2) shows the node voltages of an off stack falling from the top of the stack to the bottom. The study judges that order on the all-off vector of every stack deeper than one. The levels run from the supply terminal through node 1 to node n - 1 and end at the rail at 0 V. A stack passes when every step between neighbouring levels falls, and it fails when any step rises. A failed order is a miss (see below).

The order is judged only where every step is at least 10 uV and the channel current is above 1e-16 A. These are ``min_step_v`` and ``min_current_a`` of ``[node_order]`` in ``configs/tolerances.toml``, which is locked. Any other stack is ``not judged``, with the reason in ``node_order.csv`` and the report. The rule then says nothing about its order. The rule looks only at the sign of each step, not at how the supply is shared, and only at the all-off vector.

In the run below, 83 of the 108 all-off stacks pass, none fails and 25 are not judged. All 25 are not judged for their channel current. 23 of them are pfet_01v8_hvt and pfet_g5v0d10v5 stacks, and the other two are the nfet_01v8 four-stacks at ss. Their channel currents lie at 24 aA or less, and that of the pfet_01v8_hvt four-stack at tt and 1.80 V reads 0 A.

Convergence sample
------------------

The study runs the all-off vector of every stack once more, in one small deck per section at ``gmin=1e-21 reltol=1e-6``, the options of the cells study's convergence sample. The whole matrix of a section does not converge at such options, so the sample deck holds only the all-off stacks, ten devices per flavour. Each all-off leakage of the matrix must agree with the sample within 0.5% wherever the sample's current is above 1e-16 A, the locked ``[convergence]`` bound of ``configs/tolerances.toml``. ``convergence.csv`` holds every comparison, and the report prints them.

In the run below 143 of the 144 comparisons pass, and one misses. The pfet_g5v0d10v5 four-stack at tt and 1.80 V reads 12.650 fA in the matrix and 12.565 fA in the sample (0.67% apart), and it stands on ``signoff/pending``. Its leakage is almost all n-well current, and its channel lies below resolution. The next worst point, the pfet_g5v0d10v5 two-stack at ff and 1.80 V, lies 0.31% apart.

This stack sits at the solver's limit in both decks. Before each device's body had a source of its own, the first matrix missed the sample at three other pfet_g5v0d10v5 points of about 11 fA, by 0.77 to 0.93%. With a source per body all 144 points passed, and this one lay 0.007% apart. The source that now feeds a pfet stack's top source and n-well left the matrix value of this stack at 12.650 fA and moved the sample's from 12.649 to 12.565 fA. No run here shows which of the two sample values lies nearer the true operating point.

Misses
------

A failed node order or a sample point outside its bound is a miss. The study writes each miss as a row of the form of ``signoff/pending`` into ``misses.txt``, such as ``miss:stack-convergence:pfet_g5v0d10v5/4:tt_025C_1v28`` followed by the measured currents, prints it on standard error, and exits 1. The last part of the key names the operating point as the kit names its corners, so ``ss_n40C_1v28`` is ss at -40 C and 1.28 V. ``bash .ci/run`` runs the default matrix and passes only when the misses are exactly the ``miss:stack-`` rows of ``signoff/pending``, so a new miss and a row that no longer misses both fail CI.

Running the study
-----------------

Run it as ``.venv/bin/pileguard stacks`` after ``make venv``. ``--config FILE`` lays a configuration over ``configs/default.toml`` as for the other studies, and the ``[stacks]`` table of a configuration sets ``depths`` and ``temperatures``. The default matrix takes under two minutes on an empty cache and a few seconds from the cache. The study owns ``build/stacks/``, which holds these files after a run.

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

The paper assumes S_x2 < 1/8, S_x3 < 1/20 and S_x4 < 1/45 for its examples (section 3.1). The study reports these values beside its own and does not use them as pass marks. The table gives S_2 to S_4 of the supply current and of the channel current at tt, 1.80 V and 25 C from the report of the run below. A dash marks a channel factor that is not formed, because a channel current lies below resolution.

================  ========  ========  ========  ==========  ==========  ==========
 Flavour           S_2       S_3       S_4       channel     channel     channel
                                                 S_2         S_3         S_4
================  ========  ========  ========  ==========  ==========  ==========
 paper, below      0.125     0.05      0.0222    0.125       0.05        0.0222
 nfet_01v8         0.2647    0.2519    0.2511    0.0650      0.0155      0.0039
 nfet_01v8_lvt     0.1145    0.0702    0.0567    0.0984      0.0479      0.0291
 pfet_01v8         0.0143    0.0089    0.0075    0.0094      0.0040      0.0025
 pfet_01v8_hvt     0.9993    0.9994    0.9994    0.0228      -           -
 nfet_g5v0d10v5    0.2179    0.1321    0.1000    0.2065      0.1149      0.0777
 pfet_g5v0d10v5    0.9641    0.9663    0.9673    0.0450      -           -
================  ========  ========  ========  ==========  ==========  ==========

By the supply current only pfet_01v8 lies below all three of the paper's values, and the nfet_01v8 factors stay near 0.25 at every depth. By the channel current nfet_01v8, pfet_01v8 and nfet_01v8_lvt's S_2 and S_3 lie below them, and the nfet_01v8 channel falls by about four times with each device. The supply current of a deep nfet_01v8 stack is thus the junction floor described above, not the stacked channel. S_n of the supply current of pfet_01v8_hvt and pfet_g5v0d10v5 is close to 1, because in their stacks of two to four devices the n-well of the bottom device carries nearly all of the leakage. Their channel S_2 is 0.023 and 0.045. Their deeper channels lie below resolution, and the three- and four-stacks are starved.

Figures
-------

The figures below are generated by ``pileguard stacks`` and copied into ``doc/figures/`` by ``make doc-figures``, which prints the first line of the run's report. All nine come from one run, made by the command ``pileguard stacks`` with the configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, on ngspice with the version line ``** ngspice-45 : Circuit level simulation program``.

The node figures show the voltage at each position of the all-off four-stack of every flavour as a share of the supply, so that nfet and pfet stacks share one axis. A solid line is a stack whose order passes, a dashed line one that is not judged, and a dotted line with crosses one that fails. At tt and 1.80 V, node 1 of the nfet four-stacks lies at 2.8% to 5.3% of the supply, so the device at the supply holds most of it. Node 3 of the pfet four-stacks lies at 90.0% (pfet_01v8) to 99.7% (pfet_01v8_hvt and pfet_g5v0d10v5) of the supply, so in these stacks the device at the rail holds most of it. The lines of pfet_01v8_hvt and pfet_g5v0d10v5 lie on top of each other.

The Xs figures show Xs of every vector of the four-stacks on a log axis, with the vectors grouped by the number of devices that are on, as figure 3 of the paper (section 2.2) shows them for a 4-input NAND. The axis names each vector by the devices that are on, device 1 first, so that nfet and pfet stacks share it. For an nfet stack that pattern is the gate vector, and for a pfet stack it is its complement. Dashed lines mark the group boundaries. The paper finds Xs nearly independent of which devices are on while their number stays the same. At tt and 1.80 V the groups of one and two devices on spread by less than 20% for nfet_01v8_lvt and nfet_g5v0d10v5, from 9.9 to 15.9 with one device on for nfet_01v8, and from 4 to 64 for pfet_01v8_hvt. Xs of pfet_g5v0d10v5 at tt falls below 1 in some vectors with three devices on at 1.80 V, and with two or three on at 1.28 V.

The S_n figures show S_n of the supply current (solid) and of the channel current (dashed, hollow markers) of every flavour against depth, on a log axis, with the paper's bounds as a dotted black line. A channel factor below resolution is left out, and a starved stack's channel factor is ringed. At tt and 1.80 V the supply and channel lines of nfet_01v8 part from depth 2 on, which is the junction floor of the table above, while those of pfet_01v8 and nfet_g5v0d10v5 stay close.

.. figure:: figures/nodes_tt.png
   :alt: Node voltages of the all-off four-stacks at tt

   Node voltages of the all-off four-stacks at tt, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_tt.png
   :alt: Xs per vector of the four-stacks at tt

   Xs per vector of the four-stacks at tt, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/sn_tt.png
   :alt: S_n of the supply and channel currents against depth at tt

   S_n of the supply and channel currents against depth at tt, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/nodes_ff.png
   :alt: Node voltages of the all-off four-stacks at ff

   Node voltages of the all-off four-stacks at ff, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_ff.png
   :alt: Xs per vector of the four-stacks at ff

   Xs per vector of the four-stacks at ff, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/sn_ff.png
   :alt: S_n of the supply and channel currents against depth at ff

   S_n of the supply and channel currents against depth at ff, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/nodes_ss.png
   :alt: Node voltages of the all-off four-stacks at ss

   Node voltages of the all-off four-stacks at ss, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_ss.png
   :alt: Xs per vector of the four-stacks at ss

   Xs per vector of the four-stacks at ss, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/sn_ss.png
   :alt: S_n of the supply and channel currents against depth at ss

   S_n of the supply and channel currents against depth at ss, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.
