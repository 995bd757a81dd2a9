Diff of two configurations
==========================

``pileguard diff BEFORE.toml AFTER.toml`` answers the team's question of what a change moves. It lays each file over ``configs/default.toml``, runs the stack matrix and the cells study under both, pairs the rows of the two long tables and names every quantity that moved past the tolerance of its class. The two configurations may differ in any key: model file, section, temperature, supply, ngspice options, compatibility mode, or several at once.

Running it
----------

Run it as ``.venv/bin/pileguard diff BEFORE.toml AFTER.toml`` after ``make venv``. ``--study cells`` or ``--study stacks`` runs and compares one study only. Each configuration is checked whole before any deck runs, and a temperature outside -40 to 125 C is refused. The decks of both sides go to one pool of two workers, and a deck that both sides hold runs once. Each deck comes from the cache where it is there, and a line is printed as each deck finishes.

The exit status follows ``diff``. It is 0 when nothing moved and every row found its partner, 1 when something moved or a row is unpaired, and 2 when a run or an input failed. After a status of 2 no output of the diff is left in ``build/diff/``. ``--expect moved`` turns the rule round for a pair that must move, such as 25 C against 100 C: the status is then 0 when something moved and every row found its partner, and 1 otherwise. An unpaired row fails either way.

A configuration whose ``gmin`` is above 1e-18 breaks the characterisation rule. The diff takes it anyway, since showing what such a change moves is its job, and prints that the configuration is outside the rule. ``pileguard lib`` refuses such a configuration, so it can never write Liberty.

Pairing
-------

Every row of a long table is keyed by study, subject, vector, section, supply, temperature and quantity. The section, supply and temperature are values that a configuration lists, and a changed list is paired value by value. A value found in both lists pairs with itself. The values left on each side then pair one to one, in the order the two files list them. When the before run has supplies of 1.80 and 1.28 V and the after run 1.80 and 1.35 V, 1.80 V pairs with 1.80 V and 1.28 V with 1.35 V. A changed entry in a list of three temperatures pairs the same way. Where the values left differ in number, no order decides which goes with which, so none of them is paired. The stack matrix pairs its own temperature list, ``stacks.temperatures``.

Every other key is joined as it is, with an outer join. A row that finds no partner is listed as unpaired, and a row whose key stands twice on either side is listed as matched twice. Either makes the diff fail. Each other quantity is compared once with its counterpart. ``xs_min`` and ``xs_max`` carry the state that was picked in their vector column. That state is shown beside both values and is not part of the key, because the least or greatest state may change between the runs. The Xs of every state is compared in its own row.

Tolerances
----------

Each quantity carries its class and is held to the locked ``[diff]`` tolerances of ``configs/tolerances.toml``.

==========  ==============================================================
 Class       Moved when the change is larger than
==========  ==============================================================
 current     1% of the before value or 1 fA, whichever is larger
 power       1% of the before value or 1 fA times the before supply
 voltage     1 mV
 ratio       1% of the before value (Xs, S_n)
==========  ==============================================================

A class without a tolerance, a table without one of its columns, or a value that is not a finite number stops the diff with status 2. The one exception is a value left unformed because it lies below resolution (a ratio formed from such a current), which the table marks ``below`` and the diff counts apart and never judges as moved.

Outputs
-------

The diff owns ``build/diff/``.

=================  ===================================================================================
 File               Content
=================  ===================================================================================
 ``moved.csv``      every moved quantity with both values, both operating points, its change in
                    percent or millivolts, the limit that decided it, and its size in multiples of that
                    limit
 ``compared.csv``   every compared quantity, in the same form, with its verdict
 ``unpaired.csv``   every row that found no partner or two, with its side and the reason
 ``report.txt``     the printed report
=================  ===================================================================================

The report names both configurations with their SHA-256, the keys that differ and how their values were paired. Then it gives, per study and class, the number of quantities compared, moved, below resolution on a side, unpaired and matched twice, and the five largest moves of each class, measured in multiples of their limits. A move measured that way is the same as its percentage where the 1% decides, and it ranks a move of a few attoamperes, which the 1 fA floor decides, below a large relative move of a leaking state.

Compatibility mode
------------------

The ``ngbehavior`` key sets ngspice's compatibility mode in the ``.spiceinit`` of every deck. The default is ``hsa``, as the kit recommends for its models. ``none`` leaves the line out, so ngspice runs in its own mode. The ``.spiceinit`` text is part of the cache key, so the two modes never share an entry.

The pairs
---------

``configs/diff/`` holds the configuration pairs below, and ``make diff-pairs`` runs each on the default cells and stacks, keeps each report under ``build/diff-pairs/`` and writes the tables that follow into ``doc/diff_pairs.rst``. The two files of a pair differ only in the change named for it below.

==================================================  ================================================================
 Pair                                                What changes
==================================================  ================================================================
 ``section_tt`` against ``section_ff``               the model section, tt against ff
 ``temp_025C`` against ``temp_100C``                 the temperature of the cells and of the stack matrix
 ``reltol_1e-4`` against ``reltol_1e-5``             ngspice's ``reltol``, ten times tighter
 ``gmin_1e-18`` against ``gmin_1e-21``               ngspice's ``gmin``, a thousand times smaller
 ``gmin_1e-18`` against ``gmin_1e-12``               ngspice's ``gmin`` at its own default, outside the rule
 ``ngbehavior_hsa`` against ``ngbehavior_none``      the compatibility mode, ``hsa`` against ngspice's own
 ``models_combined`` against ``models_ngspice``      the combined model file against the kit's ngspice model
                                                     library, at tt, ff and ss
==================================================  ================================================================

Every ``reltol`` file sets ``gmin=1e-18 reltol=1e-4`` or ``gmin=1e-18 reltol=1e-5`` without ``itl1``. The first is the default from before every device carried its diffusion area and perimeter, and today's default is ``gmin=1e-18 itl1=1000 reltol=2e-3``, which the other pairs use. ``reltol_1e-4_flavour_decks`` against ``reltol_1e-5_flavour_decks`` repeats the ``reltol`` pair with each flavour of the stack matrix in a deck of its own (``deck.max_devices = 98``). ``reltol_1e-4`` against ``reltol_1e-4_flavour_decks`` and ``reltol_1e-5_matrix_deck`` against ``reltol_1e-5_flavour_decks`` keep the options and change only the deck layout, the whole matrix of a section in one deck against one flavour a deck. They compare the solutions of the two layouts at each ``reltol``.

What the pairs found
--------------------

The figures below come from ``make diff-pairs`` at commit ``3fe32eb``, run with the configuration files as committed there. The tables that follow were written from the same run's folders by ``pileguard.diffdoc`` at a later commit, which gives the whole error of a failed pair where the generator of ``3fe32eb`` kept its last six lines. Three pairs ran to the end. The other seven stopped with status 2 and gave no tables, and the section of such a pair below shows the error that the diff printed. A quantity below resolution on either side is counted apart and is never judged as moved.

====================================================================  ======================  =========  ======  =================
 Pair                                                                  outcome                 compared   moved   below resolution
====================================================================  ======================  =========  ======  =================
 ``section_tt`` against ``section_ff``                                 completed               7188       3973    1128
 ``temp_025C`` against ``temp_100C``                                   completed               15228      11072   2441
 ``reltol_1e-4`` against ``reltol_1e-5``                               10 of 12 decks failed   none       none    none
 ``reltol_1e-4_flavour_decks`` against ``reltol_1e-5_flavour_decks``   11 of 42 decks failed   none       none    none
 ``reltol_1e-4`` against ``reltol_1e-4_flavour_decks``                 5 of 24 decks failed    none       none    none
 ``reltol_1e-5_matrix_deck`` against ``reltol_1e-5_flavour_decks``     10 of 24 decks failed   none       none    none
 ``gmin_1e-18`` against ``gmin_1e-21``                                 1 of 12 decks failed    none       none    none
 ``gmin_1e-18`` against ``gmin_1e-12``                                 completed               21564      13649   3462
 ``ngbehavior_hsa`` against ``ngbehavior_none``                        1 of 12 decks failed    none       none    none
 ``models_combined`` against ``models_ngspice``                        stack checks failed     none       none    none
====================================================================  ======================  =========  ======  =================

In the failed decks below, the operating points are those of the default configuration. A cells deck runs p0 at -40 C and 1.80 V and p1 at -40 C and 1.28 V, and p2 to p5 at 25 C and 100 C. A stack deck runs p0 at 25 C and 1.80 V and p1 at 25 C and 1.28 V. An op is named as failed here only when it converged at no retry level (see Run times). In the first pass, ngspice's log of each such op reads ``Warning: Dynamic gmin stepping failed``.

tt against ff moves 3973 of 7188 quantities, and no voltage of the cells. The off current of the pfet_01v8_hvt reference device rises from 5.658 pA to 150.6 pA at 1.80 V and 100 C, and inv_1 at 1 reads the same current on VPWR and nand2_1 at 11 twice it. In the stack matrix the single pfet_01v8 rises from 278.9 pA to 2.641 nA at 1.80 V and 25 C, and the Xs of the pfet_01v8_hvt four-stack at 1111 and 1.28 V from 4.625 to 20.87. nor3_1 at 111 and -40 C converged at tt only when solved again alone with ten times the deck's ``itl1``.

25 C against 100 C moves 11072 of 15228 quantities, again with no voltage of the cells, and no op failed. The leakage of a21oi_1 at 110 (ff, 1.28 V) rises from 113.2 fA to 97.13 pA, and the Xs of nor3_1 at 111 (ff, 1.80 V) from 4.364 to 74.62. The single pfet_01v8_hvt of the stack matrix at ff and 1.80 V rises from 221.7 fA to 150.6 pA, and the largest voltage move is a fall of 98.7 mV at the third internal node of the pfet_01v8_hvt four-stack at 1110 (tt, 1.80 V).

``reltol=1e-4`` (the default options before the diffusion geometry) against ``reltol=1e-5``, both with ``gmin=1e-18`` and without ``itl1``, fails 10 of its 12 decks. Every cells deck fails at both values. The failed ops of the cells decks all lie at -40 C, at p0 and p1, and number 7 at tt, 2 at ff and 21 at ss with ``reltol=1e-4``, against 24, 14 and 35 with ``reltol=1e-5``. They are states of nand4_1, nor3_1 and o211ai_1, and at ff and ``reltol=1e-5`` also a21oi_1 at 111. Of the whole-matrix stack decks, the one at ss fails with ``reltol=1e-4`` and all three fail with ``reltol=1e-5``, each at p0 and p1 except the ff deck, which fails at p0 alone.

With one flavour of the stack matrix a deck, the ``reltol`` pair fails 11 of its 42 decks. They are the six cells decks above, the pfet_g5v0d10v5 deck at ss with ``reltol=1e-4``, and the pfet_01v8_hvt and pfet_g5v0d10v5 decks at tt and ss with ``reltol=1e-5``, each stack deck at p0 and p1. The pfet_g5v0d10v5 deck at ff and ``reltol=1e-5`` converged only when its ops were solved again alone, p1 with ten times the ``itl1`` and p0 also with ``gmin`` ten times smaller.

The two layout pairs ran every deck and retry from the cache of the pairs before them. At ``reltol=1e-4``, 5 of 24 decks fail: the three cells decks, which both sides share, the whole-matrix deck at ss and the pfet_g5v0d10v5 deck at ss. At ``reltol=1e-5``, 10 of 24 fail: the three cells decks, the three whole-matrix decks, and the pfet_01v8_hvt and pfet_g5v0d10v5 decks at tt and ss. Each fails at the operating points given for the two ``reltol`` pairs above.

``gmin=1e-21`` against the default ``gmin=1e-18`` fails 1 of 12 decks, the cells deck at tt and ``gmin=1e-21``, where nor3_1 at 111 fails at p0 and p1. Every stack deck converged. The cells deck at ss and ``gmin=1e-21``, whose ops failed in 27 blocks at first, was completed by the retries.

ngspice's own ``gmin=1e-12`` moves 13649 of 21564 quantities, and no voltage of the cells. The drain current of the off nfet_01v8 reference device at tt, 1.80 V and -40 C reads 1.800 pA in place of 288.0 aA, and nand2_1 at 00 (tt, 1.80 V, 25 C) reads 1.852 pA in place of 9.774 fA. In the stack matrix the bulk current of the nfet_01v8_lvt four-stack at 1110 (ff, 1.80 V, 25 C) rises from 2.162 fA to 11.19 pA, and the S_n of the nfet_01v8 four-stack at ff and 1.80 V from 0.02085 to 0.7838.

ngspice's own compatibility mode in place of ``hsa`` fails 1 of 12 decks, the cells deck at ss in ngspice's mode, where nor3_1 at 111 fails at p0. Every stack deck converged in both modes.

The kit's ngspice model library in place of the combined model file fails no deck, and the diff stops when the stacks study checks its results. At ss, 1.80 V and 25 C the pfet_g5v0d10v5 three-stack at 110 draws -8.9019e-18 A and the four-stack at 0110 draws -2.27954e-17 A, so the Xs of each is undefined. The error does not name the side. The decks that commit ``3fe32eb`` writes for ``models_combined`` have the same SHA-256 of deck and ``.spiceinit`` text as those for ``gmin_1e-18``, whose stacks passed these checks in the ``gmin=1e-12`` pair, so the negative currents come from the kit's ngspice library.

Run times
---------

The pairs ran once, one after another in the order of the table below, by ``make diff-pairs`` at commit ``3fe32eb`` with the configuration files as committed there. The whole run took 45 min 55 s of wall time on two cores of an eight-core machine that other runs shared. Each diff had its two workers, and one cache, empty at the start, served every pair, so a pair ran only the decks that no earlier pair had run. A deck whose ops failed is followed by up to four retry decks, which solve those ops again alone at the deck's options, then with ten times its ``itl1``, and then also with ``gmin`` ten and a hundred times smaller. The diff stops with status 2 when an op converges at none of these levels.

A diff prints its wall time in its last line, and a pair that stopped prints none. The decks columns count the decks of the first pass and then the retry decks. The last column adds the times printed for every deck that ran, retries included, so it is worker time rather than wall time.

====================================================================  ======================  =============  ===============  =================
 Pair                                                                  wall time               decks run      from the cache   deck time summed
====================================================================  ======================  =============  ===============  =================
 ``section_tt`` against ``section_ff``                                 63.0 s                  4, 2 retry     0, 0 retry       95.5 s
 ``temp_025C`` against ``temp_100C``                                   102.1 s                 10, 0 retry    2, 0 retry       172.3 s
 ``reltol_1e-4`` against ``reltol_1e-5``                               not printed, status 2   12, 38 retry   0, 4 retry       2624.2 s
 ``reltol_1e-4_flavour_decks`` against ``reltol_1e-5_flavour_decks``   not printed, status 2   36, 19 retry   6, 30 retry      720.4 s
 ``reltol_1e-4`` against ``reltol_1e-4_flavour_decks``                 not printed, status 2   0, 0 retry     24, 24 retry     none ran
 ``reltol_1e-5_matrix_deck`` against ``reltol_1e-5_flavour_decks``     not printed, status 2   0, 0 retry     24, 43 retry     none ran
 ``gmin_1e-18`` against ``gmin_1e-21``                                 not printed, status 2   7, 10 retry    5, 2 retry       348.9 s
 ``gmin_1e-18`` against ``gmin_1e-12``                                 73.6 s                  6, 0 retry     6, 4 retry       111.8 s
 ``ngbehavior_hsa`` against ``ngbehavior_none``                        not printed, status 2   6, 8 retry     6, 4 retry       234.6 s
 ``models_combined`` against ``models_ngspice``                        not printed, status 2   6, 0 retry     6, 4 retry       459.4 s
====================================================================  ======================  =============  ===============  =================

The three completed pairs took 238.7 s together. The other 41 min 56 s of the total went to the seven pairs that stopped, to starting each diff and to writing the page.

With the combined model file a whole stack matrix deck took 20.4 to 39.7 s where every op converged and 58.2 to 101.1 s where some failed, and each of its retry decks took 16.4 to 166.4 s. A deck of one flavour took 8.5 to 11.6 s, or 12.2 to 16.8 s with failed ops. A cells deck of six operating points took 11.5 to 15.4 s where every op converged and 14.0 to 53.7 s where some failed, and one of two operating points (a single temperature) took 8.5 to 12.6 s. With the kit's ngspice model library a cells deck took 40.5 to 81.1 s and a whole stack matrix deck 96.3 to 99.9 s. The decks of commit ``3fe32eb`` name the model library in a ``.lib`` line. Later commits write the model section into the deck, so their decks differ from these and their times were not measured here.

.. include:: diff_pairs.rst
