CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME, and must end within
60 minutes on a 2-core machine. The table gives the time of each step of
``.ci/run`` as measured on commit 4f5efe7, which added the Schmitt cells. The
last three steps were timed one by one on a fresh clone of that commit on this
machine, which has 8 cores, and then again pinned to 2 of the cores with
``taskset``. The two install steps were timed on the commit that added the
first four cells, and were not timed again, since no part since then has
added a package.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - ``apt-get update`` and ``apt-get install make``
     - 4.1
     - not measured
   * - ``make venvs`` (both venvs from PyPI)
     - 70.6
     - not measured
   * - ``make rebuilt`` (netlists, layouts, LEF, extraction, Liberty and
       Verilog into ``build/views/``)
     - 44.3
     - 99.2
   * - ``pytest`` (the project's tests)
     - 105.0
     - 105.2
   * - ``signoff run signoff/hush.toml``
     - 30.5
     - 81.1
   * - Total
     - 254.5
     - 359.6 with the install steps of the 8-core column

The whole of ``.ci/run`` on a fresh clone of that commit took 248 s on
8 cores. The characteriser takes most of ``make rebuilt``, 35.4 s of it when
run alone on 8 cores, since the grid reaches input transitions of 10 us and
the six cells run at two corners. The
slowest tests are those that load the models through ``.lib`` for a second
simulation (``tests/test_inv_figures.py`` and
``tests/test_schmitt_figures.py``), which take about 60 s of ``pytest``
together. The table is measured again whenever a part adds a step that takes
more than a minute.
