CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME, and must end within
60 minutes on a 2-core machine. The table gives the time of each step of
``.ci/run`` with the specification at ten corners, the sizes of the loop at
ten corners and the tests in two halves beside sign-off. Two fresh clones of
commit 2c45328 ran the whole of ``.ci/run`` at the same time on this
machine, which has 8 cores, one pinned to 2 cores with ``taskset`` and one
pinned to the remaining 6, each with a read-only copy of the shared folder
beside it. The times are read from time stamps put on each run's output as
it was written. Both runs exited with 0, with 622 tests passed and two
listed misses, and ``signoff run`` ended in SIGNOFF OPEN with the rows of
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Step
     - 6 cores (s)
     - 2 cores (s)
   * - ``make venvs`` (both venvs from PyPI), after ``apt-get`` and the check
       of the tools
     - 99
     - 98
   * - ``make rebuilt`` (netlists, layouts, LEF, extraction, Liberty,
       Verilog and the datasheets into ``build/views/``)
     - 548
     - 1032
   * - of which the characteriser (``python -m hush.characterise``)
     - 383
     - 585
   * - of which the datasheets (``python -m hush.datasheet``)
     - 154
     - 430
   * - ``make fallback`` (the gdstk GDS of every cell, and its round trip
       through Magic and XOR)
     - 4
     - 4
   * - ``make block`` (cell GDS from Magic, then OpenROAD-flow-scripts from
       RTL to the routed central and debounce blocks)
     - 133
     - 147
   * - ``make loop`` (the six CI points of the sizing loop at the ten
       corners)
     - 108
     - 293
   * - The two halves of the tests beside ``signoff run signoff/hush.toml``
       and the drawn checks of ``signoff/hush_gdstk.toml``, until the last
       of the three ends
     - 651
     - 1380
   * - of which the first half of the tests (``tests-first``)
     - 650
     - 1242
   * - of which the other half (``tests-other``)
     - 635
     - 1154
   * - of which both ``signoff run`` commands
     - 484
     - 1380
   * - Total
     - 1543
     - 2954

The 2-core run ended 646 s within the hour. A second fresh clone, of
commit 42d4c3e, which changes only this page, ran alone on 2 cores of the
otherwise idle machine and took 3016 s: 1361 s to the last step, where the
other half of the tests took 1423 s, the first half 1539 s and both
``signoff run`` commands 1655 s. The last step thus varies by a fifth
between runs, and the margin to the hour is about ten minutes. The logic, spec and faults
checks of ``signoff run`` and the CI points of the loop now run at twice as
many corners as on ec1a843. The CI run of the previous submission, at ten
corners, failed after 5254 s. Its logic check waited 30 minutes on the
retry of one stalled transient, as the section Sign-off settings of
``doc/characterisation.rst`` describes, and its faults check took 1909 s.

Three changes brought the run within the hour. ``signoff/hush.toml`` sets
the characteriser's gmin for every simulation of ``signoff``, which ends the
stall. The two loop faults run their test on schmitt_inv_1 alone, and the
test of schmitt_buf_1's chosen point reads the CI point ``library`` that
``make loop`` has just built, in place of building it again. The tests run
in two halves beside ``signoff run``, because one session of them ran on
alone for 464 s after sign-off had ended. A fresh clone of commit c5a19f7, with
one session of the tests beside sign-off, took 3367 s on 2 cores, of which
1674 s in the tests and 1211 s in ``signoff run``, and 2058 s on 6 cores.
Make prints the output of each half and of sign-off when it ends, so the
log is quiet for most of the last step.

The measurement after the datasheets and the debounce block, on commit
ec1a843 with five corners, gave 1809 s on 2 cores and 1144 s on 6 cores,
with 641 s for ``make rebuilt`` (225 s of them in the datasheets), 112 s for
``make loop``, 510 s for ``pytest`` and 365 s for ``signoff run`` on 2 cores.

The datasheets add about 4 minutes on 2 cores, most of it in the latch's
transient bench at five corners, whose pulse search runs ten transients of
up to 17 us at each of two slews. The debounce block adds its flow to
``make block`` and three test files to ``pytest``. Its logic bench runs in
Icarus Verilog in under a second. Its extraction and transistor-level runs
took 43 s on 8 cores in ``python -m hush.debounce``, and
``tests/test_debounce_extracted.py`` runs them once for its tests. Run alone
on commit ec1a843 and pinned to 2 cores with ``taskset``, the two debounce
test files took 60 s together.
``tests/test_datasheet.py`` took 99 s alone on 8 cores, about half of it
in the two ``signoff sim`` runs of the benches at five corners.

The measurement before the datasheets and the debounce block, on commit
30026cb, gave 1418 s on 2 cores and 953 s on 6 cores, with 443 s for
``make rebuilt``, 376 s for ``pytest`` and 351 s for ``signoff run`` on 2
cores.

In the measurement on commit 30026cb the sizing loop added about 4.5
minutes on 2 cores. ``make loop`` runs its six points two at a time. ``pytest`` rebuilds the chosen point of each cell and
runs the resume test on a small grid. The faults check of ``signoff run``
runs a loop test in a clean and in a patched copy of the project for each of
the three loop faults, and two of those tests rebuild both chosen points, so
the check took 206 s on 2 cores against 100 s on 6, and 226 s and 87 s in
the measurement on commit ec1a843.

The measurement before the loop, on commit 0a30a47, gave 1155 s on 2 cores
and 872 s on 6 cores, with 487 s for ``make rebuilt``, 307 s for ``pytest``
and 220 s for ``signoff run`` on 2 cores.

In that measurement, buf_2, schmitt_inv_2 and schmitt_nand2_1 added about
90 s to ``make rebuilt`` on 2 cores, where
their characterisation shares the two cores with the latch's, and the two
faults of schmitt_nand2_1 and the specification rows of the new cells add
about 95 s to ``signoff run`` there. ``tests/test_nand_inv2_figures.py``
took 26 s when run alone on commit 0a30a47 on this machine.

The measurement after the SR latch, on commits f1be560 (2 cores) and 0023a69
(6 cores), gave 907 s on 2 cores and 798 s on 6 cores, with 394 s for
``make rebuilt``, 263 s for ``pytest`` and 125 s for ``signoff run`` on 2
cores.

The characterisation of srlatch_n_1 takes most of ``make rebuilt``. Its grid
runs twice at each point, once with each output at ``max_capacitance``, and
the bisection of ``min_pulse_width`` adds eleven trials at each input
transition for each input. The two corners run side by side, so the step
takes about as long on 2 cores as on 6. The tests of the latch take about
three minutes of ``pytest``, most of it in the benches run through
``signoff sim`` and the separate decks of ``tests/test_latch_figures.py``
and ``tests/test_latch_characterise.py``, which extract the latch once for
both files.

The measurement before the latch, on commit 32bac0e, gave 316.5 s on 6 cores
and 400.8 s on 2 cores, with 84.5 s for ``make rebuilt`` and 95.4 s for
``pytest`` on 2 cores.

Before the latch, a run of ``.ci/run`` on a fresh clone of commit 686953a
took 324.4 s on all 8 cores with nothing else running. The flow of
``make block`` runs mostly on one core, so it gains little from more. The
characteriser's grid reaches input transitions of 10 us at both corners for
every cell. Besides the latch's, the slowest tests are those that load the models through ``.lib`` for a second
simulation (``tests/test_inv_figures.py`` and
``tests/test_schmitt_figures.py``). The tests of the fallback writer and the
XOR (``tests/test_gds.py`` and ``tests/test_xor.py``) took 9.7 s when run
alone on commit 3120a4d, and the reference solver's tests
(``tests/test_solver.py``) took 7.9 s alone on commit 4e1dd3c. The faults check
of ``signoff run`` now also runs ``make fallback`` in a copy of the project.
The table is measured again whenever a part adds a step that takes more than
a minute.
