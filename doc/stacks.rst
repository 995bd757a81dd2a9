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

Each stack at each vector is one instance, and each outer terminal of an instance goes through its own zero-volt source. All stacks of one flavour stand in one deck, so that S_n and Xs divide currents of one run. The whole default matrix of one section holds 588 devices and fits one deck under ``deck.max_devices``.

Leakage
-------

The leakage ``i_leak_a`` of a stack is the current that its supply-side terminals draw from the supply. For an nfet stack that is the top drain alone. For a pfet stack it is the top source plus the n-well, because the well is tied to the supply as it is in a cell. The nfet bulk is at 0 V, so its current is not drawn from the supply. Added to the drain current it would cancel most of it, which is fault 2 of the design review in ``doc/design_review.rst``. The run records the bulk and well currents apart as ``i_bulk_a`` and ``i_well_a``. ``i_source_a`` is the channel current at the end of the stack where source and body are at the same voltage, the bottom source of an nfet stack and the top source of a pfet stack.

In the run below, the all-off nfet_01v8 four-stack at tt, 1.80 V and 25 C draws 30.94 fA at its top drain, returns 30.49 fA through its bulk and carries 0.44 fA through its bottom source. The bulk current of the nfet stacks is thus close to their drain current. In the all-off pfet_01v8_hvt four-stack at the same point, the n-well carries 1513 fA of the 1513 fA that the stack draws.

S_n and Xs
----------

S_n is the all-off current of an n-stack over the off current of the single device of the same flavour. Xs of a vector is n I_1 / I_n, the stacking factor of equation 3 of the paper (section 2.1) with W_tot = n W, where I_n is the current of the stack at that vector. At the all-off vector Xs is therefore n / S_n. When every device is on, the stack conducts from the supply to 0 V. Its supply current is then recorded as ``i_on_a``, and it has no leakage and no Xs.

Node order
----------

Figure 1 of the paper (section 2.2) shows the node voltages of an off stack falling from the top of the stack to the bottom. The study judges that order on the all-off vector of every stack deeper than one. The levels run from the supply terminal through node 1 to node n - 1 and end at the rail at 0 V. A stack passes when every step between neighbouring levels falls, and it fails when any step rises. A failed order is a miss (see below).

The order is judged only where every step is at least 10 uV and the channel current is above 1e-16 A. These are ``min_step_v`` and ``min_current_a`` of ``[node_order]`` in ``configs/tolerances.toml``, which is locked. Any other stack is ``not judged``, with the reason in ``node_order.csv`` and the report. The rule then says nothing about its order. The rule looks only at the sign of each step, not at how the supply is shared, and only at the all-off vector.

In the run below, 83 of the 108 all-off stacks pass, none fails and 25 are not judged. All 25 are not judged for their channel current. 23 of them are pfet_01v8_hvt and pfet_g5v0d10v5 stacks, and the other two are the nfet_01v8 four-stacks at ss. Some of these channel currents are negative, at about 1 aA or less, such as -1.7e-18 A in the pfet_01v8_hvt four-stack at tt and 1.80 V.

Convergence sample
------------------

The study runs the all-off vector of every stack once more, in one small deck per section at ``gmin=1e-21 reltol=1e-6``, the options of the cells study's convergence sample. The whole matrix of a section does not converge at such options, so the sample deck holds only the all-off stacks, ten devices per flavour. Each all-off leakage of the matrix must agree with the sample within 0.5% wherever the sample's current is above 1e-16 A, the locked ``[convergence]`` bound of ``configs/tolerances.toml``. ``convergence.csv`` holds every comparison, and the report prints them.

In the run below, 141 of the 144 comparisons pass and three miss, all in pfet_g5v0d10v5 stacks whose leakage, about 11 fA, is almost all n-well current. The two-stack at ss and 1.80 V reads 10.605 fA in the matrix and 10.688 fA in the sample (0.77% apart), the four-stack at the same point 10.63 and 10.715 fA (0.79%), and the four-stack at tt and 1.28 V 12.092 and 11.98 fA (0.93%). The node order of all three is not judged, because their channel current is not above 1e-16 A. In each of them the current that the stack draws from the supply and the current that leaves through its bottom drain differ by 0.03 to 0.14 fA. The gates sit on the supply without a source of their own, so the run does not show where that difference goes.

Misses
------

A failed node order or a sample point outside its bound is a miss. The study writes each miss as a row of the form of ``signoff/pending`` into ``misses.txt``, such as ``miss:stack-convergence:pfet_g5v0d10v5/4:tt_025C_1v28`` followed by the measured currents, prints it on standard error, and exits 1. The last part of the key names the operating point as the kit names its corners, so ``ss_n40C_1v28`` is ss at -40 C and 1.28 V. ``bash .ci/run`` runs the default matrix and passes only when the misses are exactly the ``miss:stack-`` rows of ``signoff/pending``, so a new miss and a row that no longer misses both fail CI.

Running the study
-----------------

Run it as ``.venv/bin/pileguard stacks`` after ``make venv``. ``--config FILE`` lays a configuration over ``configs/default.toml`` as for the other studies, and the ``[stacks]`` table of a configuration sets ``depths`` and ``temperatures``. The default matrix takes about a minute on an empty cache and a few seconds from the cache. The study owns ``build/stacks/``, which holds these files after a run.

====================  ==================================================================================
 File                  Content
====================  ==================================================================================
 ``stacks.csv``        the long results table, with every terminal current, node voltage, Xs and S_n
 ``node_order.csv``    one row per all-off stack deeper than one and operating point, with the verdict
 ``convergence.csv``   the all-off leakage of the matrix against the sample at tight options
 ``misses.txt``        one row per miss, in the form of ``signoff/pending``; empty when nothing missed
 ``report.txt``        S_n and Xs of the all-off stacks beside the paper's values, the terminal currents
                       and the node order, per section, supply and temperature, and the convergence sample
 ``nodes_SEC.png``     node voltages of the deepest all-off stacks of section SEC
 ``xs_SEC.png``        Xs per vector of the deepest stacks of section SEC
====================  ==================================================================================

The first line of each table and of the report names the configuration and its SHA-256, and each figure carries the same line as a footer. A rerun from the cache writes the same bytes in every file, the figures included.

Measured S_n against the paper
------------------------------

The paper assumes S_x2 < 1/8, S_x3 < 1/20 and S_x4 < 1/45 for its examples (section 3.1). The study reports these values beside its own and does not use them as pass marks. The table gives S_2 to S_4 at tt, 1.80 V and 25 C from the report of the run below.

================  ========  ========  ========
 Flavour           S_2       S_3       S_4
================  ========  ========  ========
 paper, below      0.125     0.05      0.0222
 nfet_01v8         0.2647    0.2519    0.2511
 nfet_01v8_lvt     0.1145    0.0702    0.0567
 pfet_01v8         0.0143    0.0089    0.0075
 pfet_01v8_hvt     0.9993    0.9994    0.9993
 nfet_g5v0d10v5    0.2179    0.1321    0.1000
 pfet_g5v0d10v5    0.9641    0.9684    0.9651
================  ========  ========  ========

Only pfet_01v8 lies below all three of the paper's values. nfet_01v8_lvt lies below 1/8 at S_2 and above the paper's values at S_3 and S_4. The other flavours lie above all three. S_n of pfet_01v8_hvt and pfet_g5v0d10v5 is close to 1, and in their stacks of two to four devices the n-well carries nearly all of the leakage.

Figures
-------

The figures below are generated by ``pileguard stacks`` and copied into ``doc/figures/`` by ``make doc-figures``, which prints the first line of the run's report. All six come from one run, made by the command ``pileguard stacks`` with the configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, on ngspice with the version line ``** ngspice-45 : Circuit level simulation program``.

The node figures show the voltage at each position of the all-off four-stack of every flavour as a share of the supply, so that nfet and pfet stacks share one axis. A solid line is a stack whose order passes, a dashed line one that is not judged, and a dotted line with crosses one that fails. At tt and 1.80 V, node 1 of the nfet four-stacks lies at 2.8% to 5.3% of the supply, so the device at the supply holds most of it. Node 3 of the pfet four-stacks lies at 90.0% (pfet_01v8) to 99.7% (pfet_01v8_hvt and pfet_g5v0d10v5) of the supply, so in these stacks the device at the rail holds most of it. The lines of pfet_01v8_hvt and pfet_g5v0d10v5 lie on top of each other.

The Xs figures show Xs of every vector of the four-stacks on a log axis, with the vectors grouped by the number of devices that are on, as figure 3 of the paper (section 2.2) shows them for a 4-input NAND. The axis names each vector by the devices that are on, device 1 first, so that nfet and pfet stacks share it. For an nfet stack that pattern is the gate vector, and for a pfet stack it is its complement. Dashed lines mark the group boundaries. The paper finds Xs nearly independent of which devices are on while their number stays the same. At tt and 1.80 V the groups of one and two devices on spread by less than 20% for nfet_01v8_lvt and nfet_g5v0d10v5, from 9.9 to 15.9 with one device on for nfet_01v8, and from 4 to 64 for pfet_01v8_hvt. Xs of pfet_g5v0d10v5 at tt falls below 1 in some vectors with three devices on at 1.80 V, and with two or three on at 1.28 V.

.. figure:: figures/nodes_tt.png
   :alt: Node voltages of the all-off four-stacks at tt

   Node voltages of the all-off four-stacks at tt, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_tt.png
   :alt: Xs per vector of the four-stacks at tt

   Xs per vector of the four-stacks at tt, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/nodes_ff.png
   :alt: Node voltages of the all-off four-stacks at ff

   Node voltages of the all-off four-stacks at ff, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_ff.png
   :alt: Xs per vector of the four-stacks at ff

   Xs per vector of the four-stacks at ff, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/nodes_ss.png
   :alt: Node voltages of the all-off four-stacks at ss

   Node voltages of the all-off four-stacks at ss, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.

.. figure:: figures/xs_ss.png
   :alt: Xs per vector of the four-stacks at ss

   Xs per vector of the four-stacks at ss, 1.80 V and 1.28 V, 25 C. Made by ``pileguard stacks``, configuration ``default``, SHA-256 ``7b52e17a2853897878cabbe2a471963e3a849c3cd9e971fc589e7036b6d759f9``, ngspice ``** ngspice-45 : Circuit level simulation program``.
