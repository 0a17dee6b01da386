CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME, and must end within
60 minutes on a 2-core machine. The table gives the time of each step of
``.ci/run`` as measured on commit 32bac0e, which added the gdstk fallback
writer and its comparison. Two fresh clones of that commit ran the whole of
``.ci/run`` at the same time on this machine, which has 8 cores, one pinned
to 2 cores with ``taskset`` and the other to the remaining 6. The times are
read from the time stamps of each run's output.

.. list-table::
   :header-rows: 1

   * - Step
     - 6 cores (s)
     - 2 cores (s)
   * - ``apt-get update``, ``apt-get install make time`` and the check of
       the tools
     - 5.0
     - 4.1
   * - ``make venvs`` (both venvs from PyPI)
     - 76.8
     - 71.9
   * - ``make rebuilt`` (netlists, layouts, LEF, extraction, Liberty and
       Verilog into ``build/views/``)
     - 39.0
     - 84.5
   * - ``make fallback`` (the gdstk GDS of every cell, and its round trip
       through Magic and XOR)
     - 2.3
     - 2.7
   * - ``make block`` (cell GDS from Magic, then OpenROAD-flow-scripts from
       RTL to the routed block)
     - 55.2
     - 55.4
   * - ``pytest`` (the project's tests)
     - 95.1
     - 95.4
   * - ``signoff run signoff/hush.toml``
     - 31.4
     - 72.2
   * - ``signoff run signoff/hush_gdstk.toml`` with the drawn checks
     - 11.7
     - 14.6
   * - Total
     - 316.5
     - 400.8

A run of ``.ci/run`` on a fresh clone of commit 686953a, which has the same
code and tests, took 324.4 s on all 8 cores with nothing else running.
The flow of ``make block`` runs mostly on one core, so it gains little from
more. The characteriser takes most of ``make rebuilt``, since its grid
reaches input transitions of 10 us and the six cells run at two corners. The
slowest tests are those that load the models through ``.lib`` for a second
simulation (``tests/test_inv_figures.py`` and
``tests/test_schmitt_figures.py``). The tests of the fallback writer and the
XOR (``tests/test_gds.py`` and ``tests/test_xor.py``) took 9.7 s when run
alone on commit 3120a4d, and the reference solver's tests
(``tests/test_solver.py``) took 7.9 s alone on commit 4e1dd3c. The faults check
of ``signoff run`` now also runs ``make fallback`` in a copy of the project.
The table is measured again whenever a part adds a step that takes more than
a minute.
