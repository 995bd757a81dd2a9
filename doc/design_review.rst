Design review
=============

The design review of the bench found eight faults before any code was written, each shown with a run on this machine. This page gives each fault, the fix that the bench carries and the test or run that covers it. The failing cases are the design review's runs, except where a file of this project is named. Where that test belongs to a part that is not built yet, the entry says so, and the part stands on ``signoff/pending``.

=====  =============================================================  ========  ==========================================
 No.    Fault                                                         Severity  Covered by
=====  =============================================================  ========  ==========================================
 1      tight tolerances turn a large deck into a transient op         high      ``tests/test_ngspice_log.py``, ``tests/test_convergence.py``
 2      an nfet stack's bulk source summed with its drain              high      ``tests/test_states.py``, ``tests/test_stacks.py``
 3      two subcircuits of one name in the twin deck                   high      ``tests/test_twin.py``, the spec row ``acc_twin``
 4      the kit median cannot pass at the hot corners                  high      not built (kit comparison); tt_025C_1v80 already misses
 5      one adder copy per vector needs about 60 GB                    high      not built (block estimate)
 6      the 1 pA floor decides almost every playback comparison        medium    ``tests/test_playback.py``, the spec row ``acc_playback_fine``
 7      cold hvt stacks lie below the simulator's resolution           medium    ``tests/test_stacks.py``
 8      an operating point costs about 0.5 s                           medium    the run times printed by ``pileguard cells`` and ``pileguard table``
=====  =============================================================  ========  ==========================================

1. Transient-op fallback
------------------------

Failing case: 54 cell states in one tt deck at 25 C and 1.8 V with ``abstol=1e-18 reltol=1e-6``. Dynamic gmin, true gmin and source stepping all fail, ngspice falls back to a transient operating point, exits 0 and reports nanoamperes where the states leak femtoamperes.

Fix: the default options are ``gmin=1e-18 itl1=1000 reltol=2e-3`` with ngspice's own ``abstol`` (they were ``gmin=1e-18 reltol=1e-4`` until the diffusion geometry change, see G1 below). ngspice writes its log with ``-o``, so each stepping note stands after the ``pg op`` line of its own operating point. The log parser fails an op on any stepping failure or transient op, and the whole run on a subcircuit redefinition, a time-step error, a note outside an op, or a missing or unparsed ``pg`` line, whatever the exit status. A failed op is solved again alone, at the deck's options, then with ten times its ``itl1``, then also with ``gmin`` ten and a hundred times smaller, and fails the study when no level converges it. A leakage deck holds one instance per cell, powered for its own states alone, and at most ``deck.max_instances`` instances.

Covered by: ``tests/test_ngspice_log.py`` feeds the recorded fallback log ``tests/cases/logs/states_x9_transient_op.out`` (54 states) to the parser and expects a failed run, and on ``cells_tt_op_failed.out`` it expects the one op that fell back to fail alone while the blocks beside it keep their values. ``tests/test_pool.py`` solves a failed op again alone and expects a study to fail when no retry level converges it. ``tests/test_convergence.py`` re-runs every state of the six cells at tt, and nand2_1 at 00 at ff and ss, as single-instance decks at ``gmin=1e-21 itl1=10000 reltol=1e-5``, and holds each to the locked ``[convergence]`` bound of 0.5% above 100 aA. ``test_sample_decks_hold_fine_options`` in the same file reads the ``.options`` line of every sample deck and expects a gmin below the main run's. Stack decks carry at most ``deck.max_devices`` devices, 588 by default, the whole matrix of one section, which converges at tt, ff and ss at 25 C and both supplies in every run of the default matrix. ``pileguard stacks`` runs its own sample, the all-off vector of every stack in one small deck per section at the same tight options, held to the same bound. The misses of both samples stand on ``signoff/pending`` as ``miss:cell-convergence`` and ``miss:stack-convergence`` rows.

2. Bulk source of the nfet stack
--------------------------------

Failing case: an all-off nfet_01v8 four-stack at tt and 25 C. Before the diffusion geometry change the top drain delivered 30.94 fA and the bulk returned 30.49 fA, so a sum over every source read 0.45 fA and Xs read 1009 in place of about 16. In the stack matrix run of commit 5570646 (configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``) the top drain delivers 4.136 fA at 1.80 V and the bulk returns 1.471 fA, so such a sum would read 2.665 fA and Xs 170.9 in place of 110.1.

Fix: leakage is the sum of the currents delivered by the sources at the supply. In a cell these are VPWR and VPB; VGND and VNB are recorded apart as ``i_vgnd_a`` and ``i_vnb_a``. A reference nfet counts its drain alone and records its bulk as ``i_bulk_a``.

Covered by: ``tests/test_states.py::test_leakage_sums_supply_terminals`` holds ``i_leak_a`` to VPWR plus VPB. ``test_reference_nfet_counts_its_drain_alone`` holds the reference nfet to its drain current and checks that its bulk current (0.7597 fA of 113.9 fA at tt, 25 C and 1.8 V in a run of the test at commit 3d238f9) is large enough to be seen, and ``test_reference_pfet_counts_its_well`` holds the reference pfet to its source plus well current. ``tests/test_stacks.py::test_nand2_00_matches_nfet_2_stack`` holds nand2_1 at 00 and the all-off nfet_01v8 two-stack to 1% at tt, 25 C and 1.8 V (9.7639 and 9.8168 fA in a run of the test at commit 3d238f9). ``test_nfet_leakage_is_the_drain_alone`` holds the all-off nfet_01v8 four-stack to its drain current and checks that its bulk returns more than a tenth of it, and ``test_single_device_matches_cell_reference`` holds the single nfet_01v8 and pfet_01v8_hvt of the stack matrix to the cells study's reference devices, terminal by terminal, within 0.1%.

3. Name collision in the twin deck
----------------------------------

Failing case: the generated nand4_1 carries the kit's name, and a deck that also includes the kit's SPICE holds two subcircuits of that name. ngspice warns, keeps the first and exits 0, so both instances are the same cell and a doubled L goes unseen.

Fix: a subcircuit redefinition fails the run. The twin deck renames the kit's subcircuits with a ``kit_`` prefix as it is written, and the structural match against the kit stays a test, not a build step, so that a planted size fault still builds.

Covered by: ``tests/test_ngspice_log.py::test_redefinition`` on the recorded log ``tests/cases/logs/nand2_1_redefinition.out``; ``tests/test_cells.py``, which matches each of the six generated subcircuits to the kit's and refuses copies with one L, one W or one gate changed; and ``tests/test_twin.py``, in which the twin deck with its prefix removed fails on the redefinition and a nand4_1 with the L of its input-A nfet doubled misses the twin bound. The planted fault ``tests/faults/nand4_long_l.patch`` must fail the spec row ``acc_twin``. In ``test_doubled_length_fails_the_bound`` state 0111 at ff, 1.95 V and 100 C falls from 38.54 pA in the kit's cell to 13.18 pA, 65.8%, where the review gave about 66%.

4. Kit median at the planned corners
------------------------------------

Failing case: with the kit's own cell SPICE the median state error against the shipped leakage is 45.7% at tt_025C_1v80 and above 90% at ff_100C_1v95 and ss_100C_1v60, and the kit ships no tt library at 1.28 V.

Fix: the kit comparison applies only at written corners that the kit ships, tt_025C_1v80 on the class bound with its measured split by supply terminal and flavour. The hot corners stay out of the written library.

Covered by: not built. The written tt_025C_1v80 library already misses the class bound. The leakage table covers both hot corners (ff at 1.95 V and 100 C, ss at 1.60 V and 100 C), and their libraries stay out until the kit comparison decides them. Since the spec rows ``acc_twin``, ``acc_playback`` and ``acc_playback_fine`` judge every corner, signoff fails a ``present`` row of a corner that has no library, so those rows have left ``signoff/pending``, and the comparison that decides the corners stands there as ``unbuilt:kit-comparison``, whose reason names them.

5. Memory of the block deck
---------------------------

Failing case: the mapped adder has about 180 devices, and each device costs about 0.67 MB, so 512 copies in one deck need about 60 GB.

Fix: one instance of the block is stepped through its vectors by ``alter`` of its input sources, over two decks.

Covered by: not built. The block study will report its peak memory and run time.

6. The 1 pA floor
-----------------

Failing case: at tt_025C_1v28 every state lies below 1 pA, so playback at 5% or 1 pA passes a table of zeros.

Fix: playback is also held to 5% or 10 fA, and the report counts the comparisons that each term decided.

Covered by: ``test_zero_table_fails_the_fine_bound_only`` in ``tests/test_playback.py`` plays back states of 300 fA against a table of 1e-30 A, which meets 5% or 1 pA and misses 5% or 10 fA. The spec row ``acc_playback_fine`` holds ``pileguard bench playback`` to the finer bound at every corner, and the bench prints how many comparisons each term of each bound decided. In the runs that the README's playback section names, the 1 pA floor decided 7042 of 7182 comparisons at tt and 6207 of 6210 at ss_100C_1v60.

7. Resolution of cold hvt stacks
--------------------------------

Failing case: a pfet_01v8_hvt four-stack at -40 C has its nodes within 3 uV of the supply, and their order changes with gmin.

Fix: node order is judged only where every step is at least 10 uV and the current above 100 aA. Other stacks are reported as not judged with their steps and current.

Covered by: ``tests/test_stacks.py`` judges node voltages just past and just short of 10 uV (at either end of the stack) and of 100 aA, a reversed order and a swapped pair, which fail, and garbled input, which is refused. ``test_measured_node_order`` expects the pfet_01v8_hvt four-stack at tt, 1.8 V and 25 C to be reported as not judged with its four steps. The stack matrix runs at 25 C by default. There, in the default run of ``pileguard stacks``, that stack's channel current already reads -1.7e-18 A, two current steps of 2^-60 A, and the -40 C case of this finding is run only by a configuration that names -40 C in ``stacks.temperatures``.

8. Time per operating point
---------------------------

Failing case: a deck of 54 states took 17.7 s over 21 temperatures, 7.6 s of it loading the models, so an ``op`` costs about 0.5 s.

Fix: one deck carries every instance and operating point of a section, and the budgets are stated per operating point and per device.

Covered by: ``pileguard cells`` prints each deck's run time and the number of decks and operating points. In ``bash .ci/run`` on a fresh clone, ``make lib`` on an empty cache ran the three leakage decks of the default configuration (eight instances, 22 devices and six operating points each) in 7.4 to 8.3 s per deck, 16.2 s in all on two workers, and the rerun from the cache took 0.5 s.

Most of the 0.5 s per ``op`` went to printing, not to the solver. In one-off runs whose decks are not kept, the tt deck of the six cells at ten supplies and 25 C took 13.2 s when each of its 2,740 values had a ``let`` and a ``print`` of its own, and 5.4 s when one ``print`` gave the 274 values of each operating point, against 4.4 s for loading the models. A deck of one nand4_1 stepped through 2,016 operating points took 70 s while ngspice kept the plot of every ``op``, and 4.6 s with ``destroy all`` after each. Every deck now prints each operating point with one ``print`` and drops its plot, and the states table of the cells study and the leakage table were the same to the last digit before and after the change.

The starting grid of the leakage table interpolates badly, as the review found. In the run of ``pileguard table`` in ``bash .ci/run`` at commit ``2d38760``, the worst midpoint of the first round lay 12.0 to 12.5 times the bound of 5% or 10 fA from the table, and the table read 2.774 pA where ngspice gave 1.107 pA (o211ai_1 at 1011, tt, 1.56 V, 62.5 C). Refinement by that bound kept the ten supplies of the headers and, after four rounds, left 14 temperature lines at tt, 16 at ff and 12 at ss, with steps of 8.1 to 18.8 C above -7.5 C and of up to 32.5 C below it. The three sections took 161.3 s on two workers on an empty cache, and ``doc/table.rst`` gives the rounds.

Second review
-------------

A second reading of the architecture, with no simulation, found one more case. It holds for the architecture as written and is the rule that the diff follows.

Case 1, the diff's join. Two configurations differ in their kit, and the later kit's lowest hd header voltage is 1.35 V, so its supplies are 1.80 and 1.35 V where the earlier run has 1.80 and 1.28 V. A join on every key column but the changed one keeps ``supply_v`` as a key, so no reduced-supply row finds a partner, those rows vanish, and the diff exits 0 when the 1.80 V rows agree. Leaving ``supply_v`` out of the join instead pairs each quantity four ways, 1.80 V against 1.35 V among them. One changed entry in the lists of sections or temperatures does the same, and a test with one value per list cannot see it. The diff must pair the values of the changed key one to one, join on every other key with an outer join, refuse a duplicate match, and exit non-zero with a list of every unpaired row.

Fix: ``pileguard diff`` pairs the listed values of the section, the supply and the temperature one to one, a value found in both lists with itself and the rest in the order the files list them. It joins every other key with an outer join, lists every row that finds no partner or two, and exits 1 when there is one.

Covered by: ``tests/test_diff.py::test_reduced_supply_pairs_one_to_one`` compares two made-up tables under ``tests/cases/diff/``, with supplies of 1.80 and 1.28 V before and 1.80 and 1.35 V after, and expects each quantity compared exactly once, 1.28 V only with 1.35 V. ``test_changed_temperature_in_a_list_of_three`` does the same for -40, 25 and 100 C against -40, 25 and 125 C. ``test_duplicate_match_refused_with_the_row_named``, ``test_unpaired_value_names_its_rows`` and ``test_row_missing_on_one_side_is_unpaired`` expect the row named and a status of 1.

Repairs after the first landing
-------------------------------

The first landing was probed with bad inputs and with fourteen mutations drawn with a fixed seed, of which the tests killed nine. Each fault below was refused or repaired, and each has a test that fails on the code before the repair. The five survivors are also planted as signoff faults under ``tests/faults/``, so that signoff keeps showing that their tests fail on them.

=====================================================================  ===================================================================
 Fault or survivor                                                      Test
=====================================================================  ===================================================================
 a second ``gmin`` after a line break, or in upper case, ran            ``tests/test_config.py::test_options_refused``
 ``cells = []`` wrote empty Liberty, a repeated cell crashed            ``test_config.py::test_cells_refused``, ``test_outputs.py::test_refused_configuration_leaves_no_outputs``
 a failed study left the earlier outputs in place                       ``tests/test_outputs.py::test_failed_decks_leave_no_outputs``
 SIGTERM left the workers and ngspice running                           ``tests/test_interrupt.py::test_interrupted_study``
 a supply above 1.95 V ran                                              ``test_config.py::test_supply_at_highest``, ``test_supply_refused``
 a garbled cache entry ended in a traceback                             ``tests/test_cache.py::test_damaged_entry_names_its_file``
 a cache folder that could not be written lost the run                  ``tests/test_plan.py::test_unwritable_cache_refused_before_any_deck_runs``
 a deck too small for a cell was found after every deck ran             ``tests/test_plan.py::test_cell_larger_than_deck_refused``, ``test_refused_before_any_deck_runs``
 a model path with a space, ``devices``, ``pool.workers = "two"``       ``test_config.py::test_model_path_with_space``, ``test_other_lists_refused``, ``test_whole_numbers_named``
 survivor: the reference pfet drops its well current                    ``tests/test_states.py::test_reference_pfet_counts_its_well``
 survivor: the reference nfet adds its bulk current                     ``tests/test_states.py::test_reference_nfet_counts_its_drain_alone``
 survivor: the convergence sample runs at the main gmin                 ``tests/test_convergence.py::test_sample_decks_hold_fine_options``
 survivor: the pool takes a cache entry with other keys                 ``tests/test_pool.py::test_cache_entry_with_other_keys_refused``
 survivor: VPWR and VPB ``pg_type`` swapped                             ``tests/test_liberty.py::test_pg_pin_types``
=====================================================================  ===================================================================

``test_xs_matches_hand_calculation`` now builds the reference current from the per-terminal rows of the table instead of the printed report, so a wrong reference sum fails it. The tests of femtoampere currents compare with ``pytest.approx(..., abs=0)``, because its default absolute tolerance of 1e-12 would pass any value within 1 pA.


Repairs after the second landing
--------------------------------

A second review tried the stack matrix and the diff as a new user would, checked them against a second simulation, probed them with about 80 bad inputs and drew 16 mutants with the seed 20261220, of which the tests killed 11. The numbers held. The faults below are numbered as the review numbered them. Each has a test that fails on the code before the repair, except the survivors, whose code was right and whose tests fail on the planted patch that signoff applies (the ``[[fault]]`` named beside each).

====  ============================================  ========  ==============================================  ====================================================================================
No.   Fault                                         Severity  Fix                                             Test or run
====  ============================================  ========  ==============================================  ====================================================================================
1.1   S_n of an nfet stack explained by the top     high      each device's bulk or n-well on a zero-volt     tests/test_stacks.py: test_per_device_bulk_currents_sum_to_the_total,
      drain junction, where a deck with each bulk             source of its own, its current (i_bulkK_a,      test_bulk_split_of_nfet_4_stack_against_a_second_deck,
      on its own source puts most of the bulk                 i_wellK_a) beside the measured total, S_n of    test_channel_s_n_of_nfet_2_stack_against_hand_calculation,
      current in the junctions of node 1 and below            the channel beside S_n of the supply current,   test_s_n_and_xs_against_hand_calculation
                                                              paths.csv, and the report and user guide
                                                              rewritten from the measured split
1.2   channel and per-device currents below the     high      each judged against the larger of 100 aA and    tests/test_stacks.py: test_channel_of_exactly_0_a_is_below,
      solver's resolution could enter a ratio, a              1e-5 of the supply current and against a        test_per_device_current_at_100_aa, test_per_device_current_at_the_relative_term,
      sum or a diff move                                      setting voltage of 10 uV, kept raw with below,  test_bottom_device_junction_at_10_uv, test_channel_step_at_10_uv,
                                                              no ratio, sum or diff move formed; a pfet       test_starved_at_160_uv; tests/test_diff_resolution.py
                                                              stack's supply current measured by a source of
                                                              its own; starved stacks named
1.3   the README called the reference pfet's well   low       measured against drain bias at 25 and 100 C     tests/test_reference_well.py
      current GIDL without a measurement                      and named by its parts
2.1   stacks.temperatures = [25, 25.0000000001]     medium    two values of one list that a deck writes       tests/test_config.py: test_values_written_alike_refused,
      ran 25 C twice, and as a diff's after file              alike are refused before any deck, and every    test_values_kept_as_the_deck_writes_them,
      one deck ran before the refusal                         value is kept as the deck writes it             test_diff_refuses_values_written_alike_before_any_deck
2.2   a refused configuration (deck.max_devices =   medium    every refusal is a ConfigError and exits 2      tests/test_plan.py: test_refused_before_any_deck_runs,
      97, a section without pfet_g5v0d10v5) exited                                                            test_cell_larger_than_deck_refused
      1, the status of a finished run with misses
2.3   diff A B --study lib and stacks --confg       medium    an argparse refusal removes the study's         tests/test_outputs.py: test_refused_command_line_removes_the_study_outputs,
      x.toml exited 2 and left the earlier outputs            folders, prints one line and exits 2; --help    test_unknown_study_refused, test_help_removes_nothing
                                                              removes nothing
2.4   GMIN=1e-18 RELTOL=1e-4, the pairs in the      medium    one written form of the options line: names in  tests/test_config.py: test_options_written_in_one_form,
      other order or reltol=0.1m took a new digest            lower case and alphabetical order, numbers in   test_options_written_alike_make_the_same_decks, test_options_in_any_case_and_scale
      and re-ran every deck                                   one format
2.5   a model file whose tt section lacks           medium    every cell's flavours are checked in every      tests/test_plan.py: test_cell_flavour_missing_from_a_section_refused
      pfet_01v8_hvt let the cells study run decks             section before any deck runs
      that failed with unknown subckt
2.6   cells took lib_corners = ["bogus_corner"],    medium    every command plans both studies and checks     tests/test_plan.py: test_refused_before_any_deck_runs,
      and diff --study cells took a                           the lib corners by name and operating point     test_diff_refuses_either_study_before_any_deck_runs,
      deck.max_devices that the stacks can never              before any deck (pileguard/planning.py)         test_outside_rule_checked_by_corner_alone, test_shipped_configurations_plan
      run
2.7   a non-UTF-8 configuration gave a decode       low       each refusal names the file and shows the       tests/test_config.py: test_non_utf8_configuration_named,
      error naming no file, a folder was "not                 value as given                                  test_directory_as_configuration_named, test_temperature_shown_as_given
      found", 125.0000001 C was printed as 125 C
2.8   two diffs started 0.3 s apart shared          medium    a lock per study and per owned build folder,    tests/test_locks.py
      build/.staging/diff, and the second exited              taken before anything is removed; a second run
      with a raw errno message                                exits 2 naming the holder; a worker locks its
                                                              run folder while ngspice runs
3.1   survivor: Pairing.changed() with == in place  medium    test added; the code was right                  tests/test_diff.py::test_pairing_changed_only_where_a_value_moved_or_was_left, fault
      of !=                                                                                                   diff_pairing_changed_inverted
3.2   survivor: the reason of after-only rows       medium    test added; the code was right                  tests/test_diff.py::test_after_only_value_names_its_rows, fault
      taken from the known rows                                                                               diff_after_reason_from_known
3.3   survivor: the sign of an infinite change      low       test added; the code was right                  tests/test_diff.py::test_change_from_zero_keeps_its_sign, fault
      inverted                                                                                                diff_infinite_change_sign
3.4   survivor: a relative model_file not joined    medium    test added; the code was right                  tests/test_config.py::test_relative_model_file_joined_to_root, fault
      to the project root                                                                                     config_model_file_not_joined
3.5   survivor: a section's model lines taken from  medium    test added; the code was right                  tests/test_modelfile.py::test_section_defines_only_its_own_devices,
      the whole file                                                                                          tests/test_stacks.py::test_flavour_missing_from_one_section_refused_before_any_deck,
                                                                                                              fault modelfile_section_from_whole_file
4     the reltol 1e-4 against 1e-5 pair stopped     medium    the matrix with a source per device body        tests/test_ngspice_log.py::test_true_gmin_recovery_fails on the recorded log, and
      with status 2, because the whole stack                  converges there by dynamic gmin stepping, so    the reltol pairs of doc/diff_pairs.rst
      matrix at ss logged a dynamic gmin failure              the pair runs; a route that accepted the
      that true gmin stepping recovered                       recovery was tried and withdrawn, because the
                                                              recovered deck missed the one-flavour-a-deck
                                                              run at six ratios
5     the model-file walker stood in the cache      low       pileguard/modelfile.py, with its own error      tests/test_modelfile.py
====  ============================================  ========  ==============================================  ====================================================================================

Review of the junction change
-----------------------------

One reviewer read the change that gives every device of a stack its own bulk source and reports S_n of the channel beside S_n of the supply current, and checked each case in ngspice 45 with the combined models. J1 is repaired by the resolution rule above, and J3 and J4 by the factor fit. J2 stands open with the collapse of the effective leakage width, which is not built yet and stands on ``signoff/pending`` as ``unbuilt:elw``.

====  ==============================================  ========  ==========================================  ==============================================
No.   Finding                                         Severity  Fix                                         Test or state
====  ==============================================  ========  ==========================================  ==============================================
J1    currents below the solver's resolution: the     high      the resolution rule and the starved check   repaired: the resolution tests of
      hvt four-stack's channel reads 0 A, and reltol            of the stack matrix (above)                 tests/test_stacks.py and
      moves a device's well current by 71% while the                                                        tests/test_diff_resolution.py
      supply current stays
J2    the comparison of the effective width on gates  high      compare per vector and per rail terminal;   open: the effective leakage width study
      kept out of the fit cannot see the fitted                 a planted patch that doubles S_x2 must
      factors, because the GIDL of one off                      fail
      pfet_01v8_hvt carries most of a21oi_1's
      leakage
J3    one set of factors cannot span -40 to 125 C:    high      fit and key S_xk by flavour, section,       built: ``pileguard elw fit`` keys each factor
      nfet_01v8 channel S_4 is 2.8e-10 at -40 C and             supply, temperature and gmin, and compare   so, and the stack matrix runs at -40, 25 and
      4.2e-2 at 125 C                                           with the paper at each point                100 C; tests/test_elw.py
J4    junction current includes gmin times the node   medium    the fit key records gmin, and no            the gmin rule's tests of tests/test_config.py;
      voltage, so a fit made at ngspice's default               configuration outside the characterisation  tests/test_elw.py:
      gmin of 1e-12 S is meaningless                            rule feeds a fit                            test_factor_outside_the_gmin_rule_is_refused
====  ==============================================  ========  ==========================================  ==============================================

Found while repairing J1: the junction currents that set the floor of a deep nfet stack were BSIM4's fixed saturation current of 1e-14 A for a junction without area or perimeter, because the kit's device subcircuits default ``ad``, ``as``, ``pd`` and ``ps`` to 0 and neither the kit's hd cell SPICE nor the decks gave them. Such a junction draws about 10 fA once it is reverse-biased by more than a few kT/q, whatever the device's size and temperature. ``tests/test_reference_well.py`` measures the drain junction of an off pfet_01v8_hvt at 10.0 fA at 25 and 100 C, against 0.66 fA and 1687 fA for the same drain given an area and a perimeter. The diffusion geometry change below closed it: every device now carries the area and perimeter of a kit layout.

Review of the diffusion geometry change
---------------------------------------

One reviewer read the change that gives every device the diffusion area and perimeter of a kit layout, extracted the six cells with magic and checked each case in ngspice 45 with the combined models. Every finding is built, G3 and G4 with the mechanism decks of the cells study.

====  ==============================================  ========  ==============================================  ====================================================================
No.   Finding                                         Severity  Fix                                             Test or run
====  ==============================================  ========  ==============================================  ====================================================================
G1    with geometry, cold stacked states do not       critical  options ``gmin=1e-18 itl1=1000 reltol=2e-3``;   tests/test_plan.py: test_each_op_powers_its_own_cell_alone;
      converge at ``gmin=1e-18 reltol=1e-4``, and               one instance per cell in a leakage deck,        tests/test_stacks.py: test_sample_deck_powers_each_stack_alone;
      their supply readings are rounding                        powered for its own states alone; a failed op   tests/test_pool.py: test_failed_op_solved_again_alone and the
                                                                solved again alone at the same options, then    tests after it; tests/test_ngspice_log.py:
                                                                with ten times the itl1 and smaller gmin; a     test_failed_op_names_its_block on the recorded log
                                                                state whose supply and rail readings differ     cells_tt_op_failed.out; tests/test_resolution.py: the reading
                                                                past 100 aA or 1% is below resolution and gets  limits in both orders and test_one_state_in_two_decks_differs_in_vpb_alone;
                                                                no Xs; the samples at ``reltol=1e-5`` on the    tests/test_states.py: test_state_below_resolution_gets_no_xs;
                                                                resolved points                                 the runs of .ci/run
G2    four stack flavours have no geometry source     high      each flavour drawn by magic's device            tests/test_extract.py; the byte check of the extracted tables in
      in the hd cells                                           generator at its W and L and extracted; stack   .ci/run; tests/test_stacks.py: test_nfet_stack_wiring,
                                                                ends take its contacted side, internal nodes    test_pfet_stack_wiring; doc/stacks.rst names every flavour's source
                                                                the most common shared side of the hd cells
G3    ``ids`` does not exist, and a stack's channel   high      the mechanism deck reads ``id``; the channel    tests/test_mechanism.py: test_mechanism_deck_with_a_term_ngspice_lacks
      current is not one number                                 current is the ``id`` of the off device at the  _fails, test_split_takes_the_channel_at_the_supply_and_the_terms_it
                                                                supply, and a channel below resolution leaves   _feeds, test_channel_table_one_stands_beside_the_supply_one
                                                                its Table 1 entry not judged
G4    per-device terms break the budgets              high      a mechanism deck of its own at the cells        the run of ``pileguard cells`` at ff2140d: three mechanism decks of
                                                                study's points; the table and playback decks    6.1 to 7.8 s (README, section Leakage by mechanism)
                                                                keep terminal currents
G5    per-device reference devices overflow the deck  medium    a cell's reference current uses the stack       tests/test_stacks.py: test_single_device_matches_cell_reference
      cap                                                       matrix's one-deep device of each flavour and
                                                                size, drain facing the supply
====  ==============================================  ========  ==============================================  ====================================================================

The review's check converged nand4_1 at 0000, tt, 1.80 V and -40 C with ``abstol=1e-18``, a deck of that one state. On decks of the six cells that line did not hold. The options were tried on decks of one instance of each cell at 56 points from -40 to 125 C and 1.28 to 1.95 V at tt, ff and ss (3,024 ops a section), in one-off runs whose scripts are not kept:

* Every deck that powered two cell instances at once, even two copies of one state, fell back to a transient operating point at -40 C, with ``reltol`` from 1e-4 to 1e-2, ``abstol`` from 1e-15 to 1e-20, ``vntol`` up to 1e-3, ``itl1`` up to 1e4, ``gmin`` up to 1e-15, ``gshunt`` or ``pivtol`` set. So a cell's instance is powered for its own states alone.
* On the decks of the six cells powered one at a time, ``gmin=1e-18 reltol=1e-4`` left 23 (ff) to 90 (ss) of 594 ops a section without convergence at 11 points, and ``gmin=1e-18 itl1=10000 reltol=2e-3`` five of 9,072 ops at the 56 points, all cold stacked states. Alone in a deck of one state, three of those five converged at the same options and two at ``gmin=1e-19``. A lower ``gmin`` for the whole deck (1e-19, 1e-20) left more ops without convergence. ``itl1=1000`` left 18 of the 9,072 ops, and ``itl1=300`` 28.
* ``itl1=10000`` spent 460 s on one table deck at ss, 110 points from 25 to 100 C, because at 81.25 C 46 of its 54 states ran out of direct iterations before dynamic gmin stepping converged them. The same deck took 88 s at ``itl1=1000`` and 56 s at ``itl1=300``, with no op left without convergence, so the default takes ``itl1=1000``.
* KLU (``.options klu``) converged every op, but the ops of o211ai_1 at 0110 and 1110 stopped at points that were not solutions: their VGND read up to 7.4 nA against a supply reading of femtoamperes, and the same ops in the sparse solver read 0.33 fA at both ends.
* ``reltol=2e-3`` and ``1e-3`` gave the same states within the VPB rounding, against decks at ``gmin=1e-21 reltol=1e-6`` at 25 to 125 C. ``reltol=1e-2`` moved nor3_1 at 101, ff, 1.95 V and 125 C by 0.98% (0.64 pA).
* In the run of ``pileguard lib`` at commit 5570646 (configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``) the ops of nor3_1 at 111, -40 C, at tt and both supplies and at ss and 1.28 V failed in the six cells' decks, failed again alone at the same options and converged alone with ``itl1=10000``. Every other op of the default points converged in its deck.

The supply reading of a cold state is the solver's rounding, not a current of the devices. ``tests/test_resolution.py`` reads nand4_1 at 0111, tt, 1.80 V and -40 C in a deck of its own and in the deck of the six cells. VGND and VNB read the same in both, while VPB reads 11 and 8 whole steps of 2^-57 A (76.33 and 55.51 aA) and BSIM4's own well terms of the pfets sum to about 1e-30 A. The pfet model cards of the kit set ``rbodymod = 1`` with body resistors of 50 ohm, so VPB reaches each well through a resistor at the supply's potential. No run here shows that these resistors set the step.

Found while building the mechanism decks: a zero-volt source whose nodes sit at the supply cannot be held to its devices' terms at the stack matrix's resolution. In the run of ``pileguard cells`` at commit ``ff2140d`` (configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``) all 455 VNB readings that were judged agreed with their nfets' ``isub + igidl + igisl - ibd - ibs`` within the larger of 100 aA and 1e-5 of the state's current, and 52 of 317 VPB readings did not, by 1.0e-16 to 1.16e-15 A. On nor3_1 and nand4_1 at tt and 25 C the VPB differences stayed the same with ``reltol=1e-4`` and with ``abstol=1e-18``. A one-off deck of nor3_1 with its ground node moved to the supply brought its VPB readings within 3e-18 A of the terms and left VNB 4e-17 A off them, and the same move left every op at -40 C without convergence, so the decks keep the rail as ground. The larger differences, up to 4e-4 of the reading at 100 C, also separate a state's four split terms from its supply reading, and in the stack matrix the pfet_01v8 three-stack at tt, 1.80 V and 25 C read 1.11 fA more at its top source than the ``id`` of its top device, which a deck at ``reltol=1e-5`` brought within 0.6 aA. The study therefore names each VPB and n-well miss as a row of ``signoff/pending`` (``miss:bulk-vpb:``, ``miss:stack-well:``), fails on a VNB or nfet bulk miss, and holds the split against the rail reading within the share of the cells' reading rule (README, section Leakage by mechanism).

Repairs after the third landing
-------------------------------

A third review tried the diffusion geometry landing as a new user would, with about 150 bad inputs, held Table 1 against three deck layouts of its own and drew 16 mutants with the seed 20261221, of which the tests killed 12. The faults below are numbered as the review numbered them. Each has a test that fails on the code before the repair, except the survivors of item 9, whose code was right.

====  ============================================  ==============================================  ======================================================================
No.   Fault                                         Fix                                             Test
====  ============================================  ==============================================  ======================================================================
1     a table cut inside its last value, or with    every CSV that a study writes ends with a line  tests/test_seal.py: test_table_cut_at_any_byte_refused,
      an exponent flipped, was read by leak and by  that counts the lines above and gives their     test_edited_table_refused, test_damaged_end_refused,
      playback (101 of 157 cut points accepted, 14  SHA-256; every reader takes a table only        test_cut_diffusion_table_refused; tests/test_playback.py:
      with a wrong value)                           through that line, the extracted diffusion      test_cut_or_edited_table_refused_by_leak_and_playback
                                                    tables included
2     playback read a table without its digest      leak and playback read the table through one    tests/test_playback.py: test_table_without_its_header_refused,
      line, a value abc printed a pandas warning,   reader, which refuses a table without its       test_value_not_a_number_refused_without_warning
      an empty table named no path                  first line, without rows or with a value that
                                                    is not a number, naming the path in one line
3     playback.draws = 1000000000 ran, and draws    playback.draws at most 1000, and at most 100    tests/test_table.py: test_draws_bounded,
      on a grid line were retried without limit     tries per drawn point in all, after which the   test_draws_on_grid_lines_bounded_by_count
                                                    bench fails
4     the bench took configs/default.toml whatever  the table names its configuration files and     tests/test_playback.py:
      configuration made the table                  overrides; the bench loads them again and       test_bench_takes_the_configuration_of_the_table,
                                                    refuses a table whose configuration no longer   test_table_of_a_changed_configuration_refused
                                                    gives the digest of its first line
5     cells took table.max_lines = 13, and          every command checks the table's starting grid  tests/test_plan.py: test_refused_before_any_deck_runs (the
      refusals of a deck cap, the line cap,         beside the other checks made before any deck    narrow_table cases and the file of every case)
      lib_corners or a flavour missing from a       runs; a refusal names the key and the file
      section named neither the file nor the key    that set it
6     SIGKILL of a study left its workers, ngspice  each worker watches its parent and exits when   tests/test_interrupt.py: test_killed_study_leaves_no_process
      and loky's resource trackers running          it dies, so its ngspice gets its parent-death
                                                    signal and the trackers end
7     SIGINT to a bench said no ngspice run was in  the bench and the extraction say which run      tests/test_interrupt.py: test_interrupted_bench_stops_its_ngspice_run,
      progress, -40.000001 C was printed as -40 C,  they stopped; a point off the grid is given to  test_interrupted_extraction_stops_its_magic_run; tests/test_table.py:
      and playback did not name $SIGNOFF_PROCESS    15 digits; playback lists $SIGNOFF_PROCESS      test_leak_command_below_resolution; tests/test_playback.py:
                                                                                                    test_outside_signoff_refused
8     Table 1 picked the first of states that the   an extreme is a tie of every resolved state     tests/test_states.py: test_extremes_within_resolution_tie,
      solver cannot tell apart                      whose current lies within the larger of 100 aA  test_extreme_ties_every_state_within_resolution
                                                    and 1% of the extreme's
9     survivors: the convergence sample one entry   tests added; the code was right                 tests/test_convergence.py:
      short, checked_points dropping its last                                                       test_sample_holds_every_tt_state_and_the_skewed_all_off_nand2;
      point, FARADS_PER_UNIT doubled, the table's                                                   tests/test_playback.py: test_points_on_the_grid_come_back_in_order;
      round counter stepping by 2                                                                   tests/test_liberty.py: test_pin_capacitance_in_the_written_load_unit;
                                                                                                    tests/test_table.py: test_table_rounds_numbered_one_by_one
10    the twin deck held 108 instances, all         the twin decks are held to deck.max_instances,  tests/test_twin.py: the cap, packing and exactly-once tests
      powered at once, above the cap of leakage     each instance powered for its own states
      decks                                         alone, and a deck above the cap is refused
                                                    before any run
11    doc/cells.rst cited a configuration that was  the page cites the run of commit 5570646 under  the default's digest computed at commit bbf55cf
      no longer the default                         the default's SHA-256 0ef8f40c, and the ties
                                                    of Table 1 from commit bbf55cf
====  ============================================  ==============================================  ======================================================================

With the tie rule, the run of ``pileguard lib`` at commit ``bbf55cf`` (configuration ``default``, SHA-256 ``0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1``) reports 34 of its Table 1 extremes as ties, and its every value in ``states.csv`` equals the run of commit ``5570646``. The review's example, nand4_1 at ss, 1.28 V and -40 C, is not judged at all, because the reference nfet draws 36.4 aA there.
