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

A class without a tolerance, a value that is not a finite number, or a table without one of its columns stops the diff with status 2.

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

The report names both configurations with their SHA-256, the keys that differ and how their values were paired. Then it gives, per study and class, the number of quantities compared, moved, unpaired and matched twice, and the five largest moves of each class, measured in multiples of their limits. A move measured that way is the same as its percentage where the 1% decides, and it ranks a move of a few attoamperes, which the 1 fA floor decides, below a large relative move of a leaking state.

Compatibility mode
------------------

The ``ngbehavior`` key sets ngspice's compatibility mode in the ``.spiceinit`` of every deck. The default is ``hsa``, as the kit recommends for its models. ``none`` leaves the line out, so ngspice runs in its own mode. The ``.spiceinit`` text is part of the cache key, so the two modes never share an entry.

The pairs
---------

``configs/diff/`` holds the configuration pairs below, and ``make diff-pairs`` runs each on the default cells and stacks, keeps each report under ``build/diff-pairs/`` and writes the tables that follow into ``doc/diff_pairs.rst``. Each pair changes one key against the default configuration.

==================================================  ================================================================
 Pair                                                What changes
==================================================  ================================================================
 ``section_tt`` against ``section_ff``               the model section, tt against ff
 ``temp_025C`` against ``temp_100C``                 the temperature of the cells and of the stack matrix
 ``reltol_1e-4`` against ``reltol_1e-5``             ngspice's ``reltol``
 ``gmin_1e-18`` against ``gmin_1e-21``               ngspice's ``gmin``, a thousand times smaller
 ``gmin_1e-18`` against ``gmin_1e-12``               ngspice's ``gmin`` at its own default, outside the rule
 ``ngbehavior_hsa`` against ``ngbehavior_none``      the compatibility mode, ``hsa`` against ngspice's own
 ``models_combined`` against ``models_ngspice``      the combined model file against the kit's ngspice model
                                                     library, at tt, ff and ss
==================================================  ================================================================

``reltol_1e-4_flavour_decks`` against ``reltol_1e-5_flavour_decks`` repeats the ``reltol`` pair with each flavour of the stack matrix in a deck of its own (``deck.max_devices = 98``). ``reltol_1e-4`` against ``reltol_1e-4_flavour_decks`` and ``reltol_1e-5_matrix_deck`` against ``reltol_1e-5_flavour_decks`` keep the options and change only the deck layout, the whole matrix of a section in one deck against one flavour a deck. They show how far the solutions of the two layouts lie apart at each ``reltol``.

What the pairs found
--------------------

The figures below come from the tables that follow, made by ``make diff-pairs`` at the commit that their first line names.

- tt against ff moves 2762 of 4416 quantities. The off current of the pfet_01v8_hvt reference device, which sets the leakage of inv_1 at 1 and nand2_1 at 11, rises from 5.658 pA to 150.6 pA at 1.80 V and 100 C.
- 25 C against 100 C moves 7570 of 12456 quantities, and no voltage of the cells.
- ``reltol=1e-5`` against the default ``reltol=1e-4`` moves 1 of 13248 quantities: the Xs of the pfet_g5v0d10v5 four-stack at 1101, ss and 1.80 V, from 3.994 to 4.039 (+1.12%). Every deck converges at ``reltol=1e-5``. Before each device's body had a source of its own, the whole-matrix deck at ss failed its dynamic gmin stepping there, and the pair stopped with status 2.
- The deck layout alone moves 3 quantities at ``reltol=1e-4`` and 5 at ``reltol=1e-5``, each of 13248. All are ratios of the pfet_g5v0d10v5 four-stack at tt or ss and 1.80 V, by 1.02 to 1.45%, except the channel S_n of the pfet_01v8_hvt four-stack at ff and 1.80 V, which moves by 1.23%. With one flavour a deck, ``reltol=1e-5`` moves one quantity, the channel S_n of the pfet_g5v0d10v5 two-stack at tt and 1.28 V, by 1.67%. These stacks draw 10 to 20 fA, almost all of it n-well current, and their ratios move by about 1% whatever is changed. Their currents lie within the 1 fA floor of the ``[diff]`` current tolerance, while a ratio has no floor.
- ``gmin=1e-21`` against the default ``gmin=1e-18`` moves 1 of 13248 quantities, the Xs of the pfet_g5v0d10v5 four-stack at 1001, tt and 1.80 V (+1.51%).
- ngspice's own ``gmin=1e-12`` moves 8942 of 13248 quantities. nand2_1 at 00, tt, 1.80 V and 25 C reads 1.866 pA in place of 32.54 fA, since each junction then carries about 1.8 pA through gmin.
- ngspice's own compatibility mode in place of ``hsa`` moves 1718 of 13248 quantities, 2 of them at tt (two ratios of the pfet_g5v0d10v5 stacks, by 1.2 and 1.3%). At ff and 1.80 V the pfet_01v8_hvt off current rises from 221.7 fA to 284.1 fA at 25 C (28.2%), and the Xs of the cells' states at 100 C moves by up to 21.6%. The cells' currents that move at ss move by 1.0 to 3.9%.
- The kit's ngspice model library in place of the combined model file moves 6582 of 13248 quantities, at every section. At 1.80 V and 25 C the leakage of the cells' states falls by 5.1 to 44.8% at tt, rises by 140 to 321% at ff and falls by 41 to 71% at ss.

Run times
---------

The pairs were run once in the order of the table below, by ``make diff-pairs`` at commit ``616179c`` with one cache shared by every pair, each diff with its two workers, on an eight-core machine that other runs shared. A pair's first time therefore covers only the decks that no earlier pair had run, which the third column counts. They were then run again from that cache at commit ``80c4134``, whose deck texts are the same and which made the tables below.

=====================================================================  ============  ===========  ============
 Pair                                                                   first run     decks run    from cache
=====================================================================  ============  ===========  ============
 ``section_tt`` against ``section_ff``                                  69 s          2 of 4       4.4 s
 ``temp_025C`` against ``temp_100C``                                    156 s         10 of 12     8.7 s
 ``reltol_1e-4`` against ``reltol_1e-5``                                127 s         7 of 12      8.4 s
 ``reltol_1e-4_flavour_decks`` against ``reltol_1e-5_flavour_decks``    175 s         36 of 42     12.0 s
 ``reltol_1e-4`` against ``reltol_1e-4_flavour_decks``                  6.0 s         0 of 24      9.3 s
 ``reltol_1e-5_matrix_deck`` against ``reltol_1e-5_flavour_decks``      5.9 s         0 of 24      9.9 s
 ``gmin_1e-18`` against ``gmin_1e-21``                                  162 s         6 of 12      7.0 s
 ``gmin_1e-18`` against ``gmin_1e-12``                                  154 s         6 of 12      7.9 s
 ``ngbehavior_hsa`` against ``ngbehavior_none``                         114 s         6 of 12      7.5 s
 ``models_combined`` against ``models_ngspice``                         193 s         6 of 12      12.5 s
=====================================================================  ============  ===========  ============

A whole stack matrix deck, with a source on each device's body and two operating points, took 47 to 75 s on this machine, and a deck of one flavour 7 to 11 s. A cells deck took 40 to 51 s with the kit's ngspice model library and 8 to 11 s with the combined file.

.. include:: diff_pairs.rst
