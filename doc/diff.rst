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

``reltol_1e-4_flavour_decks`` against ``reltol_1e-5_flavour_decks`` repeats the ``reltol`` pair with each flavour of the stack matrix in a deck of its own. ``reltol_1e-5_matrix_deck`` against ``reltol_1e-5_flavour_decks`` keeps ``reltol=1e-5`` and changes only the deck layout, the whole matrix of a section in one deck against one flavour a deck. It shows how far the whole-matrix deck at ss, whose first operating point converges only through true gmin stepping, lies from decks that converge without it.

What the pairs found
--------------------

The figures below come from the tables that follow, made by ``make diff-pairs`` at the commit that their first line names.

- tt against ff moves 2430 of 3012 quantities. The off current of the pfet_01v8_hvt reference device, which sets the leakage of inv_1 at 1 and nand2_1 at 11, rises from 5.658 pA to 150.6 pA at 1.80 V and 100 C.
- 25 C against 100 C moves 6756 of 8244 quantities, and no voltage of the cells.
- At ``reltol=1e-5`` the dynamic gmin stepping of the whole-matrix stack deck at ss fails at 25 C and 1.80 V, and its true gmin stepping then completes. The tables below were made while the bench still refused every run with a failed stepping, so that diff stopped with status 2. The bench now accepts a dynamic failure that a completed true gmin stepping follows. With each flavour of the stack matrix in a deck of its own (``deck.max_devices = 98``) both sides converge, and 3 of 9036 quantities move. All three are pfet_g5v0d10v5 four-stack ratios at ss and 1.80 V, by 1.4 to 1.7%, the stack that also misses the convergence sample of the stack matrix.
- ``gmin=1e-21`` moves nothing of 9036 quantities against the default ``gmin=1e-18``.
- ngspice's own ``gmin=1e-12`` moves 6454 of 9036 quantities. nand2_1 at 00, tt, 1.80 V and 25 C reads 1.866 pA in place of 32.54 fA, since each junction then carries about 1.8 pA through gmin.
- ngspice's own compatibility mode in place of ``hsa`` moves 1540 of 9036 quantities, none of them at tt. At ff and 1.80 V the pfet_01v8_hvt off current rises from 221.7 fA to 284.1 fA at 25 C (28.2%), and the Xs of the cells' states at 100 C moves by up to 21.6%. The cells' currents that move at ss move by 1.0 to 3.9%.
- The kit's ngspice model library in place of the combined model file moves quantities at every section. At 1.80 V and 25 C the leakage of the cells' states falls by 5.1 to 44.8% at tt, rises by 140 to 321% at ff and falls by 41 to 71% at ss.

Run times
---------

Each pair was run on an empty cache and then again from the cache it had filled, two pairs at a time on the eight-core machine (the flavour-deck pair alone), each diff with its two workers. The runs were made at commit ``f8df072``, and the pair with the flavour decks at ``231b541``. Their deck texts are those of the tables below.

=====================================================================  ============  ============
 Pair                                                                   empty cache   from cache
=====================================================================  ============  ============
 ``section_tt`` against ``section_ff``                                  32 s          5.0 s
 ``temp_025C`` against ``temp_100C``                                    100 s         6.7 s
 ``reltol_1e-4`` against ``reltol_1e-5``                                103 s         24 s
 ``reltol_1e-4_flavour_decks`` against ``reltol_1e-5_flavour_decks``    183 s         9.2 s
 ``gmin_1e-18`` against ``gmin_1e-21``                                  84 s          4.4 s
 ``gmin_1e-18`` against ``gmin_1e-12``                                  86 s          5.1 s
 ``ngbehavior_hsa`` against ``ngbehavior_none``                         99 s          5.4 s
 ``models_combined`` against ``models_ngspice``                         175 s         5.9 s
=====================================================================  ============  ============

At those commits the bench refused the ``reltol_1e-5`` deck at ss, and a failed deck is never cached, so that pair ran it again each time. A cells deck took 25 to 31 s with the kit's ngspice model library and 6 to 9 s with the combined file.

.. include:: diff_pairs.rst
